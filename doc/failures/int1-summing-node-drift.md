# Summing-node drift of 0.44 mV at fast

With 10 mV of offset at OTA1's input, the summing node of integrator 1 moves over a conversion by
far more at fast than at the other corners (drift bench, the mean of the last 16 samples against
samples 5 to 20), against 0.1 mV:

| corner | first cut | NMOS starving gate inside the OTA |
| --- | --- | --- |
| typ | 0.089 mV | 0.058 mV |
| slow | not run | 0.025 mV |
| fast | 0.56 mV | 0.44 mV |

## Cause

The held PMOS gates leak far more than their refresh switches suggest. We took an operating
point of OTA1 alone at fast, with both inputs at Vcm (open loop, so the outputs sit near a rail)
and one PMOS gate held 10 mV above VGATE. With OTA1 on, 104 pA flows from that gate and 118 pA
from the other (30 and 37 pA at typical). With OTA1 off it is 2 to 4 pA. The model's gate current
of the PMOS input device accounts for it (63 pA on the source side and 42 pA on the drain side of
XMPIA), while the refresh switches leak under 1 fA. On 1.5 pF and 1 us of on-time a cycle, that
moves each gate by about 0.07 mV a cycle, or 9 mV over the 128 cycles at fast. Both gates move
nearly together, and the summing node takes up the part that differs between the two halves.

## What is left

The gate levels must either be refreshed every cycle, while each OTA input is tied to Vcm and
cut from its integrating capacitor, or sit on coupling capacitors large enough for the leakage.
Neither is built, and the fast figure stays listed.
