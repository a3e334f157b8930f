# Power-down bench finds no operating point at ss_bcs

At the ss_bcs crossing (ss devices, 1.08 V, -40 C, res and cap bcs) the powerdown bench stops
with "Transient op failed, timestep too small" and gives no power-down current (make crossings on
commit 57114ca). The same bench with the phase generator of commit 4ed1b56 fails in the same way,
and the crossings run on commit d8badbc, whose bias and OTA1 carried the wake additions, read
5.26 nA there.

Cause: not found. Fix: none yet. The case stays in the crossings run as a listed miss.
