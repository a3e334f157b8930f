# Comparator bench decided by the time step

The first comparator bench ran with a 1 ns maximum step. At typical it returned BIT = 0 for
+1 mV of U2 and BIT = 1 for -1 mV, while +-10 mV came out right and the U1 cases were right.
With a 0.2 ns step typical was right, but at the crossing of ff devices, 1.08 V and 85 C every
1 mV-equivalent decision came out with the wrong sign, although the U1 hold kept its 3.37 mV
over the whole phase and +-10 mV of U2 decided right.

Cause: with 1 mV at the inputs the first nanosecond of evaluation sets the result, and a coarse
step leaves an integration error there that is larger than the input.

Fix: the bench steps at 0.05 ns at most. At typical, 0.2, 0.1 and 0.05 ns gave the same six
signs and decision times within 0.2 ns (1.8 to 1.95 ns); at ff, 1.08 V and 85 C, 0.05 ns gave
the right six signs and 1.6 ns, and 0.025 ns matched its first three signs before stopping
with 'timestep too small' at 10.5 us. Note that the whole-circuit decks step at up to 20 ns, so a
decision on a residue of about a millivolt there can also be set by the solver.
