# Long-channel NMOS leak more in this kit

The phase generator's delay stages first used long-channel NMOS receivers. At fast (ff, 85 C)
a 0.15 um / 2 um NMOS leaks 4.7 nA when off, against 0.5 nA at 0.13 um, and 2.5 nA through its
gate when on, so the cell draws 29.7 nA in power-down at fast.

Fix: the clock is gated on VDDD and held high in power-down, so the cell is static there, and
the generator was rebuilt with 70 devices instead of 122. Every NMOS is 0.13 um long, PMOS that
stay off in power-down are 0.2 to 0.3 um long, and the delay receivers are short-channel
inverters (their crowbar current on the 20 ns ramp is a few fC an edge). The cell draws 20.5 nA
in power-down at fast.
