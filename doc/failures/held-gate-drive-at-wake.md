# Held gate drive set by an unsettled Vcm

With VGATE and VCASP settled in the wake (schematic wake runs at typ, slow and fast, commit
20d84b9's cells), the voltage that each coupling capacitor keeps when REF falls, the PMOS gate
less the input it hangs on, was still 3.4 mV (typ) and 7.8 to 22 mV (slow) off the value that a
60 us wake leaves. VGATE itself was within 0.7 mV (typ) and 0.9 mV (slow) of it.

Cause: while the integrators sit in reset, SUM and INN are tied to Vcm, so the stored drive is
VGATE less Vcm. Vcm was still 2.7 mV (typ), 4.8 mV (slow) and 2.3 mV (fast) above its final
level when RUN rose, because the output common modes of both OTAs are still settling against
their integrating capacitors and push their current through the reset switches into Vcm
(see the note on the wake load on Vcm). At slow SUM also stood 13 mV above Vcm, since the current
that Cint1 carries drops across the input reset switch, whose halves are both near threshold at
mid-supply there.

Tried: the int1 and int2 reset switches at four times their width. SUM came within 2 mV of Vcm
at slow, but their charge kicked SUM down by 29 mV when reset ended, while the refresh switches
were still closing, and the held drive of OTA1 moved by about 20 mV from its design level. With
only the output short widened, SUM stayed 21 mV off at slow. Both were reverted.

Not fixed yet. The drive that the refresh stores follows Vcm at the moment REF falls, so Vcm must
settle within about 1 mV in the wake, or the refresh must end before the reset switches open.
