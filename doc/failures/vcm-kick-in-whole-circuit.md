# Vcm wanders with the bitstream in the whole circuit

In the whole-circuit conversion at typical, Vcm sampled 10 ns before each CLK falling edge
moved between 0.40 and 0.50 V from cycle to cycle. Each half cycle the bottom plates return
while the top plates sit on Vcm, so up to 0.8 pC lands on the 5 pF reservoir, and the replica
(8 uS of gm) recovers only partly within the phase. The OTA1 input common mode follows, the
outputs move with it (OUTP between 0.39 and 0.84 V), and the summing node was up to 10.6 mV off
at the end of phase 2. The three-point conversion still met its typical rows (midpoint error
1 LSB), because Chold and the top plates sample the same Vcm.

Open: the replica needs about 35 uS of gm at slow, as the plan asked.
