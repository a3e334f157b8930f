# Mismatch bench without an operating point at slow

At the slow corner, four of the mismatch bench's 30 seeds (13, 17, 19 and 22) gave no figure.
ngspice's gmin and source stepping both failed in the bias (its constant-gm core came out as NaN),
the transient fallback stopped with "timestep too small", and the rows read "not measured".
On the cells with the NMOS starving gate made inside the OTA, five seeds fail in the same way
(10, 21, 22, 26 and 28).

## Cause

Not analysed in depth. The failing seeds stop in the bias, which the bench instantiates as the
macro does. The 1e12 ohm `rshunt` of the project options was not enough for them, while a shunt
conductance of 1e-11 S on every node is.

## Fix

The bench sets `gshunt=1e-11`, a 1e-11 S conductance from every node to ground. Every seed then
converges at all three corners. At 1e-11 and 1e-10 S the failing seeds gave the same offset and
common mode to 0.01 mV, and the typical sigma moved by less than that.
