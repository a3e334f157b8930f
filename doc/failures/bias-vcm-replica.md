# Vcm replica: low gm and a step when WAKE falls

The first Vcm replica reached only 8 uS of gm at typical against 35 uS at slow, because its
bottom NMOS ran in strong inversion to hold its drain near 0.2 V. Unstarving it during wake
moved its balance point by 11 mV, and a cascode-gate string of 2 pF on about 300 kohm left a
2 us tail after WAKE fell, so Vcm settled in 7 to 8 us at typical instead of 5 us.

Fix: the replica's tail node is held near 0.2 V by a flipped voltage follower, so the replica
has the gm of its NMOS input (42 to 50 uS over the corners). WAKE now adds fingers at the same
current density instead of unstarving the replica, and VCP and VCN are diodes to the replica's
tail node instead of a string hanging on Vcm. On the bias bench an 80 mV kick is back within
0.3 mV after 0.9 us at every corner.

Still open: the first conversion cycle pulls Vcm down by 0.10 to 0.13 V, which the replica
recovers at its own 2 uA, so the whole-circuit wake-up is 11 us against 10 us. A pull-up that
follows a static copy of Vcm recovered this on the bias bench and is the next step.

The pull-up is now in place (see Vcm replica could sink but not source).
