# Vcm pushed up by the integrator outputs during the wake

During the wake the integrators are held in reset with SUM and INN on Vcm, and OTA1's output
common mode climbs from about 0.30 V to 0.60 V between 5 and 9.5 us at typical. Cint1 turns that
into up to 1.8 uA pushed into Vcm through the reset switch (0.7 uA when RUN rises), and
integrator 2 adds up to 0.3 uA. Vcm's own output resistance is about 15 kohm (the replica's
60 uS), so Vcm stood 27 mV high at 7 us and 12 mV (2.7%) high when RUN rose after the 6 us wake.
The bias alone settles Vcm within 4 us of START at typical and fast and within 6 us at slow.

Before the top plates had their own reference, the sensor excitation, which keeps running
during the wake while the top plates sit in phase 1, kicked Vcm by about 1.4 pC on every edge
as well. VTOP now takes those kicks, and Vcm when RUN rises went from 4.79% to 2.66% off (6 us
wake) and from 1.66% to 1.39% (8 us wake) at typical. At slow it is 1.20% and 1.63% off, at fast
2.29% and 1.00%.

Tried: a flipped-follower sink on Vcm (an NMOS follower from VCMTAP with its drain on a
replica finger, driving a shunt NMOS, with and without a level shift to the shunt's gate). The
shunt's gate must sit above Vcm plus a saturation voltage, so the shunt is either too weak to
sink (11 mV for 1 uA at typical) or pulls Vcm 10 to 30 mV below the replica's own level. A
one-sided clamp, a differential pair comparing Vcm with VCMCOPY that drives a shunt NMOS, fared no
better: it fought the Vcm pull-up, whose gate also hangs on VCMCOPY, pulled Vcm 21 mV low at
typical and still moved 2 to 8 mV for 1 uA. Neither was kept.

Part of the climb was OTA1's own refresh level still settling (see the note on the split gates
refreshed off their running level). With that fixed, the output common modes of both OTAs
still settle with time constants near 2 us against their integrating capacitors, and Vcm was
1.36% (typical), 1.35% (slow) and 1.03% (fast) off when RUN rose after the 6 us wake
(wakeup bench, integrator 1 extracted). A pull-up follower on VCN for the wake made no
difference in schematic runs.

Fix, tried and reverted with the refresh-time tap copies of OTA1 (see the note on the split
gates refreshed off their running level, which gives the supply-current reason): a second copy of the replica, with its own flipped-follower foot and its own pull-up
follower, runs only while WAKE (the controller's reset) and EN are both high. It halves Vcm's
output resistance through the wake at the same level. The copy needs its pull-up too, because
the first pull-up's idle current holds Vcm a few mV above the replica's own level, and a copy
without it set Vcm 4 to 8 mV lower during the wake. An NMOS switch under its cascode cuts the
copy off while converting, because with only its supply cut, its floating foot let the input
device pull Vcm 7 mV low at fast for the rest of the conversion.
