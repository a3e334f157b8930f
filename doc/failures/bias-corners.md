# Bias at the corners: low starving current at slow, leakage at fast

In the first bias cut the PTAT core current fell to about 0.6 of typical at -40 C with wcs
resistance, so OTA1's starving PMOS got 5.1 uA at slow against the 6 uA planned, and the bias
cell alone leaked 109 nA in power-down at fast through its short clamps and wide followers.

Fix: a CTAT current, made by holding a gate voltage across a copy of the core resistor, now
feeds the OTA1 line reference and the replica (6.5 uA at slow, 9.0 uA at typical). Every NMOS
whose drain sits at VDDA in power-down is stacked under a minimum-length EN switch, and the line
followers run from switched rails. The bias cell leaks 16 nA at fast.

Note that in this kit long-channel NMOS leak more per micron than 0.13 um ones, so NMOS
switches stay at minimum length and PMOS switches are made long.
