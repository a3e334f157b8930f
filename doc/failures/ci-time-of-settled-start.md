# The settled-start work did not fit in CI

Commits 20d84b9 to eb2b86d defined every power-down level, added wake-only refresh branches to
both OTAs, started every conversion after 40 us of power-down, redrew integrator 1 by hand, gave
the wakeup bench two histories and ran the stability cases at the wake level and 1 mV either
side. None of that had been through CI when it reached main.

Its `.ci/run` on a clean clone of eb2b86d (8 cores, empty HOME, 2026-12-24) ended SIGNOFF FAIL
for flocdc after 96 minutes, and int1's configuration was never reached:

| bench | what happened |
| --- | --- |
| convert3, every corner, and current | killed at the 90-minute time-out, each conversion at about 38 CPU-minutes and unfinished |
| stability, every corner | killed at the 30-minute time-out; slow had gone to source stepping |
| wakeup, every corner | killed at the 60-minute time-out after about 23 CPU-minutes |
| drift, typical and slow | stopped with 'timestep too small' (the row was already pending) |

Fifteen ngspice runs shared the 8 cores, and for the first 40 minutes two runs of a design
branch shared them too, so the CPU figures are loaded ones. Counting the benches' CPU from that
run (eleven conversions of more than 38 CPU-minutes, three 470 us wakes, 36 operating points and
AC runs of a deck holding 24 copies of the loop at each corner, three drift runs, and int1's stability again),
the whole run needs well over 120 minutes on 8 cores, and far more on 2.

Fix: main went back to the tree of commit 4ed1b56, the last one whose `.ci/run` passed (66
minutes). The faults that the settled-start work repairs are listed in `signoff/pending` again,
with the review's figures. The work stays in the history up to eb2b86d and returns once its
benches fit: the stability cases as separate runs that only solve their own circuit, fewer edges
a cycle, and a solver option checked against reltol = 1e-5 on whole conversions at every corner.

One solver candidate was tried on the 1.3 pF conversion deck of eb2b86d as CI writes it, with
`.option method=gear reltol=1e-3 klu` in place of reltol = 1e-4. It stopped with 'timestep too
small' at every corner (161 us at typical, 98 us at slow, 156 us at fast), so it cannot serve.
The reltol = 1e-5 references had not finished when this was written.

## Since

Commit 2f8541b brought back the power-down levels and wake-only branches of both OTAs with fewer
fingers, on the automatic floorplan, with conversions started after 200 us of power-down and the
benches side by side. Its `.ci/run` on a clean clone (8 cores, empty HOME, 2026-12-25) took
8,886 s (148 minutes) and ended SIGNOFF OPEN for both configurations with no bench at its
time-out, which `patience = 3` had raised; five niced conversions of the same work ran beside it.
A conversion took 68 to 78 CPU-minutes there. The run is still longer than CI's 120 minutes, which
`signoff/pending` keeps under ci-time.
