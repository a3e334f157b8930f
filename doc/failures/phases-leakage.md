# Long-channel NMOS leak more in this kit

The phase generator's delay stages first used long-channel NMOS receivers. At fast (ff, 85 C)
a 0.15 um / 2 um NMOS leaks 4.7 nA when off, against 0.5 nA at 0.13 um, and 2.5 nA through its
gate when on, so the cell draws 29.7 nA in power-down at fast.

Fix: the clock is gated on VDDD and held high in power-down, so the cell is static there, and
the generator was rebuilt with 70 devices instead of 122. Every NMOS is 0.13 um long, PMOS that
stay off in power-down are 0.2 to 0.3 um long, and the delay receivers are short-channel
inverters (their crowbar current on the 20 ns ramp is a few fC an edge). The cell draws 20.5 nA
in power-down at fast.

The short-channel receivers cost symmetry over the corners. A run of the cell alone, with
50 fF on each phase, gives these delays from the CLK edges (the 122-device generator in
brackets):

| corner | P1 after rise | P2 after fall | non-overlap | OTA1 off after rise | STEP after fall |
| --- | --- | --- | --- | --- | --- |
| typical | 21.3 (21.1) ns | 21.7 (20.1) ns | 20.4 (18.8) ns | 41.4 (41.3) ns | 63.5 (56.7) ns |
| slow | 28.6 (24.1) ns | 24.9 (24.2) ns | 23.1 (22.2) ns | 55.3 (46.6) ns | 73.1 (67.2) ns |
| fast | 16.8 (19.3) ns | 19.7 (16.5) ns | 16.2 (15.5) ns | 32.6 (38.1) ns | 57.6 (46.5) ns |

Long-channel receivers (0.15 um / 2 um NMOS, 0.6 um / 1 um PMOS, 24 fF) gave the old delays
within 1 ns at every corner, but a whole conversion at typical with them stopped with "timestep
too small" at 233 us, at a CLK rise, as the old generator had at fast. With the short-channel
receivers whole conversions ran to the end at typical and at fast, so they stay. At slow STEP then
rises 3 ns after the end of the bench's excitation edge (60 to 70 ns).
