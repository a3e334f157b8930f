# Drift bench missed the first cycles

The drift bench compared the mean summing-node level of cycles 5 to 20 with that of cycles 113
to 128. Drift in the first four cycles, right after the wake, was not counted, and for a linear
drift the two window centres were 108 cycles apart instead of 112.

Fix: the bench compares the first 16 cycles with the last 16. The deck writes every phase-2
sample and flocdc/drift.py computes the drift and the U1 tracking figures, with unit tests.
