# Comparator hysteresis from its latch

The first comparator hung a NAND latch straight on the StrongARM outputs, so the side that had
decided last carried more gate capacitance. BIT stayed stuck for inputs within +-1 mV at a
0.4 V common mode and showed a 3.4 mV apparent offset at 0.55 V.

Fix: two matched inverters buffer the StrongARM outputs into a NOR latch. The hysteresis is now
0.1 mV, the resolution of the bench.
