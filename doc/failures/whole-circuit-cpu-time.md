# A conversion costs 17 to 20 CPU-minutes

The plan estimated 5 CPU-minutes a conversion. The whole circuit, about 400 MOSFETs, needs about
1070 timepoints a cycle, 90% of them in the 100 ns after each clock edge, and a conversion took
17 to 20 CPU-minutes at typical. convert3 therefore takes about an hour a corner, twice the
30-minute aim for the whole of CI.

Not fixed. A larger maximum step (100 ns) did not help, and reltol = 1e-3 stopped with
"timestep too small". Fewer devices in the phase generator and the bias, and softer internal
edges, are the candidates.
