# OTA gate levels creeping in power-down

With START 200 us after the supply ramp instead of 2 us, the three-point conversion at typical
read 780, 1757 and 2815, a midpoint error of 40.5 LSB against 4 (`signoff sim
signoff/flocdc.toml convert3 --corner typ` on commit f4bba48 with START moved, the clock running
through the power-down). With START 2 us after the ramp the same cells read 905, 1926 and 2946.

## Cause

In power-down RST is high, so OTA1's refresh switches stayed closed while the VGATE sink was
off (VBN at ground). VGATE, GPA and GPB, about 3.2 pF together, hung on a diode with no current
and crept up by leakage for as long as the macro slept. At START the wake kicked them up further,
the 0.3 uA sink slewed them down at about 0.1 V/us, and RUN froze the split gates far above their
running level. OTA1's PMOS half then stayed nearly off through the conversion, its gain fell and
integrator 1 leaked. VCASP of both OTAs floated up the same way. The benches missed it because
every conversion started 2 us after the supply ramp, before anything had crept.

## Fix

Each OTA now has a defined level for every node that it carries across the wake (commit
20d84b9 had the same circuit on a branch that did not fit in CI):

- REF high with ON low is power-down only. There VGATE, and GPA and GPB through the refresh
  switches, are held at ground and VCASP at VDDA, so no diode carries current.
- VGATE has a branch of its own that runs only while REF and ON are both high, which is the wake.
  In OTA1 it carries eight times the old sink current through an eighth of the rhigh, so it keeps
  the starving drop and settles the 3.2 pF within the wake. OTA2's runs at four times.
- OTA1's VCASP gets five more copies of its branch for the wake only.
- OTA1's refresh switches are 2 um wide, because at slow and cold both halves are near threshold
  at mid-supply.

The VGATE branches no longer run while converting. The supply current over a conversion reads
15.468 uA at typ (the `.ci/run` of commit 2f8541b), against 15.717 uA before the fix with START
2 us after the supply ramp (the `.ci/run` of commit 8e4ea61).

With START after 200 us of power-down the three-point conversion now reads (the `.ci/run` of
commit 2f8541b, and `signoff sim crossings/flocdc.toml convert3 --corner typ_cold_low` on the
same commit for typical devices at 1.08 V and -40 C):

| corner | codes at 1.0 / 1.3 / 1.6 pF | midpoint error (at most 4 LSB) |
| --- | --- | --- |
| typ | 880 / 1901 / 2921 | 0.5 LSB |
| slow | 554 / 1478 / 2408 | 3 LSB |
| fast | 1246 / 2370 / 3491 | 1.5 LSB |
| typ devices, 1.08 V, -40 C | 872 / 1891 / 2911 | 0.5 LSB |

With START after 20 us of power-down instead of 200 us, the current bench's 1.3 pF conversions at
typ read 1901 (DYN_PD high) and 1867 (low) and 15.468 uA, as after 200 us (`signoff sim
signoff/flocdc.toml current --corner typ` on commit 2f8541b with START, the excitation and the stop
time moved by 180 us). Before the fix the 1.3 pF code of convert3 moved by -169 LSB between 2 us
and 200 us of power-down.

A probe run of the whole macro (integrator 1 extracted, START after 200 us of power-down, the cells
as they are in commit 2f8541b, probed on 2026-12-25 before that commit was made) showed VGATE, GPA,
GPB and VCASP of both OTAs at exactly 0 V or VDDA from 50 us on. When RUN rose, VGATE had moved by
0.7 mV (typ), 4.1 mV (slow) and 0.4 mV (fast) over the last microsecond, so at slow it is still
settling, but from the same start every time.

## Benches that followed

The gain, mismatch and stability benches held each split gate at the live VGATE, which no longer
exists outside the wake. They now take it from a copy of the OTA in its wake state (REF and ON
high, inputs at Vcm, outputs joined). In the stability bench's reset case of OTA1 the held
sources are cut off, because there the refresh switches drive the gates, and so is the tie of
OTA2's gates to Vcm, because OTA2 is off there and its power-down clamp holds its gates at ground.
With that tie in place the operating point had Vcm at 0.17 V and OTA1's outputs at 1.15 V.

## A bench history that was not the chip's

A first cut of the conversion deck stopped the clock through the power-down to save CPU time.
The controller's RSTI is combinational on a register that RST_N clears, but through d_cosim it
reached the analog blocks only at the first clock edge, so RST stayed low for 195 us. The refresh
switches were open and every clamp was off, which is a state the chip never has. In that deck the
slow conversions stopped with 'timestep too small' at 274 us three times (1.3 pF with 2 ns clock
edges, 1.0 pF with 5 ns edges, and a probe run of the 1.0 pF deck), and the same 1.0 pF deck
with integrator 1 as a schematic ran to its end. Whether the floating history caused the stops
was not found. The clock now runs from 1 us, as it does on the chip, and with it every slow
conversion ran to its end.
