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

Fix, tried and reverted: three copies of the tap branch (the same rhigh, diodes and sinks) join VGATE and VCASP
through transmission gates while the OTA is on in reset, which is the wake. Since they are the
same devices, the levels match at every corner. In schematic runs of the wake, VGATE at RUN
came within 0.9 mV of its running level at typical, 4.5 mV at fast and 12 mV at slow, where
the bias itself settles only about 3 us after START.

Tried on the way:
- One branch at a fifth of the resistance (rhigh five times wider) and five times the current.
  Its level differed from the main branch by 41 mV at slow and at fast, because a wider rhigh
  does not scale exactly. With its sinks off, its diodes also stole the main sink's current.
- A single copy. VGATE was still 127 mV high at slow when RUN rose.
- Copies enabled by REF alone. REF is also high in power-down, and the six extra sink fingers,
  off but at 85 C, raised the power-down current at fast from 68 to 94 nA. The copies now
  switch on with REF and ON together, and a PMOS switch cuts their supply otherwise.

The copies, together with the wake replica of the bias (see the note on the wake load on Vcm),
met the wake-up row at every corner in the .ci/run of commit d8badbc (8.002 us, every line
within 0.6% of its settled value at RUN). The same run read the supply current at 16.041 uA
against 16 uA: the wake now draws about 4.6 uA more for its 6 us (about 0.10 uA of the
average), and with the gates refreshed at their right level OTA1 draws a little more while
converting (15.997 against 15.925 uA averaged over the conversion cycles). Both changes were
reverted on main until the supply current has room for them; commit d8badbc holds them.
