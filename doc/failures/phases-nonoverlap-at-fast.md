# Non-overlap short at fast

With the 42 fF first delay stage the phases bench gave 19.84 ns of non-overlap at typical and
15.63 ns at fast (23.17 ns at slow), against the 20 ns the switches need. At fast the rising
ramp crossed the short-channel receiver's threshold 3 ns sooner than the falling one, so the
CLK rising edge was the short one. An 82 fF first stage reached 20 ns, but whole conversions
then stopped with "timestep too small" (whether that stage was the cause was not shown).

Fix: the first stage's receiver PMOS goes from 0.45 to 0.7 um, which evens out the two edges at
fast, and its capacitor from 42 to 63 fF. The third stage's capacitor goes from 42 to 28 fF, so
STEP keeps its place against the bench's excitation edge. No device was added. On the phases
bench:

| corner | non-overlap | STEP after CLK falls | STEP after CLK rises | OTA1 off after P2 |
| --- | --- | --- | --- | --- |
| typical | 24.63 ns (19.84) | 63.7 ns (63.2) | 64.3 ns (61.1) | 47.6 ns (40.7) |
| slow | 28.34 ns (23.17) | 73.5 ns (72.7) | 84.5 ns (81.5) | 62.2 ns (54.3) |
| fast | 21.54 ns (15.63) | 57.3 ns (57.5) | 51.4 ns (48.2) | 37.9 ns (32.1) |

Figures of the 42 fF generator are in brackets. No whole conversion has run on the new
generator yet.
