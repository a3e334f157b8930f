# A conversion costs 17 to 20 CPU-minutes

The plan estimated 5 CPU-minutes a conversion. The whole circuit, about 400 MOSFETs, needs about
1070 timepoints a cycle, 90% of them in the 100 ns after each clock edge, and a conversion took
17 to 20 CPU-minutes at typical. convert3 therefore takes about an hour a corner, twice the
30-minute aim for the whole of CI.

A larger maximum step (100 ns) did not help, and reltol = 1e-3 stopped with "timestep too
small". The phase generator then went from 122 to 70 devices (one gated clock, one gate and one
driver for each output pair, no separate clock gate or enable logic) and the bias from 101 to 79
(no wake fingers or wake logic), so the circuit has about 300 MOSFETs.

| run (1.3 pF, schematic) | before | after |
| --- | --- | --- |
| 24 us deck at typical, both run side by side | 91 CPU-s, 45,672 iterations | 65 CPU-s, 42,553 iterations |
| whole conversion at typical | 17 to 21 CPU-min, about 676k iterations, code 1808 | 18.1 CPU-min, 610,335 iterations, code 1822 |
| whole conversion at fast | stopped at 243 us | 15.8 CPU-min, 619,567 iterations, code 2237 |

The two whole conversions ran beside five other simulations on a shared 8-core machine, which
inflates their CPU time. The side-by-side deck gives the fair ratio, 0.72, which puts a whole
conversion near 13 CPU-minutes at typical on an idle machine.

Still open: the 8-minute aim. Accepted timepoints fell only from 10,328 to 9,968 over the 24 us
deck. Turning the OTAs off 20 ns after the clock edge instead of 40 ns, which merges two edge
clusters, saved another 2.5% of the iterations only, so the timing was left as it was. Most
points now sit in the 2 ns after the clock edges, where the pin buffers, the controller's bridges
and the phase outputs switch, and in the edges of the bench's excitation.
