# Whole conversions stop with "timestep too small"

Whole conversions stopped now and then with "timestep too small", always within 50 ns after a
CLK rising edge and after a stretch of 20 ns steps through the quiet half-cycle. The 1.0 pF
conversion at slow stopped at 135 us, the DYN_PD-low conversion of the current bench at typical
at 175 us, and every typical conversion of the first split-gate cut between 79 and 165 us.

## What was seen

With `set ngdebug`, ngspice reports that the solution at node clk is NaN. clk is merely the
first node after the supplies in ngspice's node list: a NaN anywhere in the matrix solution
spreads to every node, and ngspice names the first. Every step size down to 2.5e-20 s fails
again, so the NaN does not come from a step that is too long. Where the stop falls moves with
any change, even one far from the clock, so a single run that passes proves little.

Runs of the 1.0 pF conversion at slow (each a whole deck of commit 38e3cce):

| change | result |
| --- | --- |
| none | stops at 135 us |
| `itl4=40` | stops at 135 us, on the same points |
| `reltol=1e-5` | stops at the initial timepoint |
| `method=trap` | stops at 73.05 us |
| `reltol=1e-3` | stops at 119.05 us |
| KLU instead of Sparse | the operating point fails |
| 0.5 pF on CLK | runs to the end (code 606) |
| 5 ns clock edges | runs to the end (code 605) |
| steps capped at 5 ns | runs to the end (code 606) |

The 0.5 pF on CLK then stopped the typical DYN_PD-high conversion at 63 us, and with it a typical
run at `reltol=1e-5` stopped at 107 us. A clock made by two standard-cell buffers from a sine,
which has no breakpoints at all, stopped at 91 us with the same NaN, so the breakpoints of the
pulse source are not the cause. `set xtrtol=7` (ngspice lowers trtol to 1 when XSPICE devices are
present) stopped at 69 us.

## Fix

The conversion deck caps the step at 5 ns (`tran 2n 272u 0 5n`). The quiet half-cycles then take
about 20% more points. The cause inside ngspice is not found; the stops are most likely a badly
conditioned solve after long steps, since every run with long quiet steps could stop and every
stop followed one.

## Since

The conversion deck now caps the step at 100 ns and takes every CLK edge in steps of at most
5 ns through a mark source with breakpoints every 5 ns from 10 ns before to 120 ns after each
edge, with ngspice's trtol back at 7 (see the note on CI time on two cores). A single mark 20 ns
before each edge was not enough: that run stopped at slow, 48 ns after an edge.

At typical devices, 1.08 V and -40 C, off the signoff corners, that deck stopped the 1.3 pF
conversion at 208.002 us, at the end of a CLK fall, with 'timestep too small' and no cause
recorded (`signoff sim crossings/flocdc.toml convert3 --corner typ_cold_low` on commit cf5be85).
The 5 ns deck at trtol 1 had converted there on commit 2f8541b with the same cells. Not mended
yet; it stands in `signoff/pending`.
