# The comparator bench cannot count a wrong decision

A planted slip that swaps the gates of the comparator's U1 pair was meant to be caught by the
row comparator_sign. The comparator bench then printed no figure at all: a decision of the
wrong sign leaves BIT without the edge that the decision-time measures look for, so b3 to b6
found nothing and every figure resting on them, wrong_bits included, went unmeasured. The row
still fails, but as "not measured", which is no proper catch.

Fix: the planted circuit fault now aims at the phase generator (its first timing capacitor at
the third stage's size, 14.1 ns of non-overlap at fast against 20 ns), which the phases bench
reports as a measured miss. The comparator bench should read the levels and the edges apart,
so that a wrong level is counted even when its edge is missing; that is not done yet.
