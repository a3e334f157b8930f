# Comparator U1 weight too low

Single-finger input pairs of 0.6 um (U1) and 2 um (U2) gave a U1 weight of 0.26 at typical
and 0.23 at slow instead of 0.30, because the narrow-width threshold shift differs between the
two widths.

Fix: both pairs are built from 0.4 um fingers (three for U1, ten for U2). The weight is now
0.33 at typical and slow; 0.2 um fingers would have pushed the slow 1 mV decision to 33 ns.
