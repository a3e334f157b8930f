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
