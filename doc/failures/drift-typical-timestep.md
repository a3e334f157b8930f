# Drift bench stops at typical

With the new phase timing the drift bench at typical stopped with "timestep too small, trouble
with node clk" at a CLK rising edge: at 169 us with the first version of the phase generator
(commit 1d2c89a) and at 153 us with the one on commit 1e31040. A trial with a 20 fF wire estimate
on CLK, kept out of the project, stopped at 203 us in the same way. The slow and fast runs of the
same deck went to their end. An earlier typical run (commit d8badbc, older phase generator) had
stopped at 131 us too, so the stop is not new to this timing.

Cause: not found. ngspice fails to converge at a CLK rise somewhere after 130 us at typical. Fix:
none yet. No solver option was changed, because that needs a whole-conversion comparison first,
so the typical drift figure stays unmeasured and is listed in the pending file.
