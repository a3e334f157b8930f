# CI did not finish on two cores

The `.ci/run` of commit f377a33, the settled-start work, did not finish within CI's 7200 s on a
2-core machine. The same run had taken 1,079 CPU-minutes on 8 cores (commit 2f8541b), and each
whole conversion 68 to 78 of them, against about 27 on the tree that last landed.

## Where the time went

We profiled cut and whole copies of the 1.3 pF conversion deck of 2f8541b with ngspice's
`rusage all`, each in its own folder on one thread.

| finding | figure |
| --- | --- |
| ngspice lowers trtol to 1 as soon as XSPICE devices are in the circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the conversion, wakeup and power-down decks ran with a truncation tolerance seven times tighter than usual, while the drift deck, which has no XSPICE devices, ran at 7 | `.option trtol` has no effect there; `set xtrtol=7` restores it |
| the kit's resistors (r3_cmc OSDI instances) cost about 34 us each per Newton iteration, against 9.4 us for a PSP transistor | 50 of them: 26 segments of OTA1's four rhigh in the int1 layout, 16 rppd segments in the bias strings; ideal resistors in their place cut the load time by 39% (profiling only) |
| steps capped at 5 ns everywhere | 400 points a cycle before any edge, and 40,000 for the 200 us of power-down |
| the stability deck solved every operating point twice, expanded all 24 loop copies at every reset and searched the sweep's plot of about 3,300 vectors at every step | 424 to 600 CPU-s a corner |

## What did not work

- `reltol=1e-3` stopped with 'timestep too small' at typ (318 us, 20 ns cap) and at slow
  (340 us, 100 ns cap), as it had on earlier trees.
- A 100 ns cap with a single breakpoint 20 ns before each CLK edge stopped at slow (324 us, 48 ns
  after an edge). The drift deck with the same marks stopped at 13 us.
- Fewer, wider fingers in integrator 1: the wake sinks' 0.3 um fingers set their current ratio
  under the corner models, and the pairs would need fingers past the model's 10 um range. One
  trial (the NMOS cascodes in six fingers) cost 0.7 dB of OTA1 gain at fast and was not kept.
- Recompiling the kit's PSP source with OpenVAF at `-O 3`: no faster than the kit's library.
- `.option klu` left the iterations unchanged.

## Fix

- The conversion deck sets `xtrtol=7`, caps steps at 100 ns, and takes every CLK edge in steps of
  at most 5 ns through a mark source whose breakpoints fall every 5 ns from 10 ns before to 120 ns
  after each edge. The wakeup deck sets `xtrtol=7` and keeps its 5 ns cap, because its reset
  and wakes fall between clock edges.
- The stability deck keeps the sweep's operating point, parses six blocks instead of twelve and
  searches in a small plot, at 27 to 33% of its CPU with every figure within 0.022 deg.

## Tried and taken back

Both resistor strings in the bias as one serpentine each, and OTA1's resistors drawn as one bent
PCell each (DRC clean, LVS match, 14 resistors in a whole-circuit run instead of 50, each within
0.02% of its old value), were in commit f502a20. In the `.ci/run` of commit 8bbb6e0 the
stability deck then found no operating point for OTA1's hold case at slow, in both
configurations (dynamic gmin, true gmin and source stepping all failed), where the same deck on
the old resistors had met every case at every corner. There was no time left to find why, so
commit 0565a95 takes the resistors back.

## Checks

Whole 1.3 pF conversions of the deck of commit 2f8541b, on the cells that main still has,
each alone in its folder, with five to eight other runs on the 8 cores:

| steps | typ | slow | fast | CPU at typ |
| --- | --- | --- | --- | --- |
| 5 ns cap, trtol 1 (the `.ci/run` of 2f8541b) | 1901 | 1478 | 2370 | 4,085 to 4,667 s |
| 5 ns cap, `xtrtol=7` | 1901 |  |  | 3,001 s |
| 20 ns cap, `xtrtol=7` | 1901 |  |  | 2,366 s |
| 100 ns cap, 5 ns marks at the edges, `xtrtol=7` (the deck now) | 1901 | 1477 | 2371 | 2,499 s |
| 5 ns cap, trtol 1, reltol = 1e-5 (the tighter reference) | 1901 |  |  | 6,906 s |

The supply current at typ read 15.469 uA with the deck now, 15.468 uA with the old deck and
15.466 uA at reltol = 1e-5. The slow and fast references at reltol = 1e-5 were not run.

## Since

The project's CI ran commit 7389ef4, with the decks above and the old resistors, in 4,596 s, and
its `.ci/run` here on 8 cores took 4,166 s, with 1,858 to 2,148 s of CPU a conversion. Both
ended SIGNOFF FAIL only at the flow bench, which stopped at once under the parallel make (failure
note on the flow under a parallel make); every other row met or stood in `signoff/pending`.
