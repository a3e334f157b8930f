# Wakeup bench found no operating point at slow

After the split-gate OTAs landed, the wakeup bench at slow stopped before its first time point:
gmin stepping, source stepping and the transient operating point all failed, with the clock
input node at NaN. The typical and fast corners ran.

Fix: the bench ramps VDDA, VDDD and DYN_PD from zero over the first 0.2 us, so the operating
point is the trivial one with every supply at ground and the circuit powers up in the
transient, well before RST_N rises at 0.5 us. The cause of the missing operating point was not
found.
