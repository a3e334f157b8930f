# OTA gain of 54 dB with tied gates

The first OTA1 sizing gave 54 dB of differential gain at mid-range, falling to 44 dB at
+-170 mV per output, against 70 dB planned.

Cause: with tied N and P gates at 1.2 V, the input common mode fixes the span between the
starving nodes at about 0.72 V for four stacked devices, so the input devices sat at 0.10 V
(PMOS) and 0.12 V (NMOS) drain-source voltage, at the edge of saturation, and the 0.5 um
cascodes added little output resistance.

Fix, in part: 1 um cascodes and cascode gates at Vcm - 0.12 V and Vcm + 0.18 V give 56.6 dB
at mid-range and 54 dB at +-100 mV per output. The split-gate inputs of the plan are needed
for 70 dB and for the corners.
