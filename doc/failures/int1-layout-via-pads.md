# Via stacks under the minimum metal area

The first DRC run of the integrator 1 layout gave 147 M2.d, 104 M3.d and 112 M4.d errors and a
few M1.d ones. The kit's via_stack PCell draws each inner level as a 0.29 um x 0.2 um pad
(0.058 um²), under the 0.144 um² minimum area of Metal2 to Metal4, and the drains of the 0.3 um
wide switches had the same problem on Metal1 and Metal2.

Fix: the script adds a 0.42 um square on every inner level of each stack, and widens the drain
pads of narrow devices. The dummy capacitors' TopMetal1 tabs were also drawn 0.82 um wide at first,
under the 1.64 um TM1.a minimum; they now use the full width.
