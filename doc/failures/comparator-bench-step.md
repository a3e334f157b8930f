# Comparator bench decided by the time step

The first comparator bench ran with a 1 ns maximum step. At typical it returned BIT = 0 for
+1 mV of U2 and BIT = 1 for -1 mV, while +-10 mV came out right and the U1 cases were right.
The same deck with a 0.2, 0.1 or 0.05 ns maximum step gave the right sign in all six cases and
decision times within 0.2 ns of each other (1.8 to 1.95 ns).

Cause: with 1 mV at the inputs the first nanosecond of evaluation sets the result, and a 1 ns
step leaves an integration error there that is larger than the input.

Fix: the bench steps at 0.2 ns at most (22 s a run). Note that the whole-circuit decks step at
up to 20 ns, so a decision on a residue of about a millivolt there can also be set by the solver.
