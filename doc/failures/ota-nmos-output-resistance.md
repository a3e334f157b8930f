# OTA gain of 53 dB against 70 dB

OTA1 with split PMOS gates gives 53 to 54 dB from each output to the input at typical over
+-80 mV per output (gain bench), against the 70 dB of the architecture. OTA2 is the same design
scaled by current. With the NMOS starving gate made inside each OTA and the common mode on VCN,
the gain bench gives:

| OTA | typ | slow | fast |
| --- | --- | --- | --- |
| OTA1 | 53.5 dB | 56.7 dB | 46.4 dB |
| OTA2 | 54.2 dB | 58.4 dB | 48.3 dB |

The gain at rest is about 54 dB at typical and falls off towards both ends of the window. Moving
the common mode down by 50 mV (to 0.55 V) cost about 5 dB, and moving it up by 40 mV or
90 mV cost 1 and 8 dB, so 0.61 V is close to the best that a plain cascode gives.

Cause: the NMOS half. At the drain-source voltages the 1.08 to 1.32 V stack allows (0.15 to
0.2 V on the input and on the cascode), lv_nmos reaches gm/gds of only 26 at l = 2 um and 33 at
l = 4 um. The NMOS side gives about 10 MOhm against 110 MOhm for the PMOS side, so the output
resistance is set by the NMOS cascode. Longer NMOS devices (4 um input, 4 um cascode) gained
only 2 dB.

Not fixed. A higher gain needs more output resistance on the NMOS side than a plain cascode of
lv_nmos gives at these voltages, for example a gain-boosted NMOS cascode.
