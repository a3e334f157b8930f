# OTA1's split gates refreshed off their running level

A wake-up run that also saved OTA1's inner nodes (whole circuit at typical, integrator 1
extracted, cells of commit 76227df) showed VGATE, the level that the PMOS input gates are
refreshed to, still falling when the wake ended: 0.612 V at RUN against 0.524 V once
converting. The refresh ends with RUN, so GPA and GPB held 0.614 V, 90 mV above the design
level, for the whole conversion. At slow the gap was 200 mV (0.539 V against 0.336 V). VCASP,
the PMOS cascode gate, was still falling as well. The input pair's source then sits higher,
and the starving PMOS loses its headroom.

Cause: while REF is high, VGATE carries both 1.5 pF coupling capacitors as well as its own
0.2 pF, and VCASP carries the cascode gates. In power-down both float up towards VDDA, and at
wake-up two 0.2 uA sinks pull them down through rhigh taps of several hundred kohm.

Fix: three copies of the tap branch (the same rhigh, diodes and sinks) join VGATE and VCASP
through transmission gates while REF is high, and their sinks are gated off with it. Since they
are the same devices, the levels match at every corner. With the sinks off, they draw nothing
while converting. In schematic runs of the wake (commit 76227df cells with the copies added),
VGATE at RUN came within 1.3 mV of its running level at typical and 6 mV at fast. At slow it
was still 21 mV high, because the bias there settles only about 3 us after START.

Tried first: one branch at a fifth of the resistance (rhigh five times wider) and five times
the current. Its level differed from the main branch by 41 mV at slow and at fast, because a
wider rhigh does not scale exactly. With the sinks off, its diodes also stole the main sink's
current until a switch cut their supply.

This does not close the wake-up row. Vcm was still 1.2% (typical), 1.2% (slow) and 0.9%
(fast) off when RUN rose in those runs, because the output common modes of both OTAs settle
with time constants near 2 us against their integrating capacitors, and the charge runs
through the reset switches into Vcm. A pull-up follower on VCN, enabled during the wake only,
made no difference (1.15%, 1.17% and 0.67%) and was not kept.
