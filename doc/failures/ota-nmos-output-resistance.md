# OTA gain of 53 dB against 70 dB

OTA1 with split PMOS gates gives 53 to 54 dB from each output to the input at typical over
+-80 mV per output (gain bench), against the 70 dB of the architecture. OTA2 is the same design
scaled by current.

Cause: the NMOS half. At the drain-source voltages the 1.08 to 1.32 V stack allows (0.15 to
0.2 V on the input and on the cascode), lv_nmos reaches gm/gds of only 26 at l = 2 um and 33 at
l = 4 um. The NMOS side gives about 10 MOhm against 110 MOhm for the PMOS side, so the output
resistance is set by the NMOS cascode. Longer NMOS devices (4 um input, 4 um cascode) gained
only 2 dB.

Not fixed. A higher gain needs more output resistance on the NMOS side than a plain cascode of
lv_nmos gives at these voltages, for example a gain-boosted NMOS cascode.
