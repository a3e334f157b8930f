# The flow stopped at once under a parallel make

In the project's CI run of commit 7389ef4 (4,596 s, exit 2) and in its `.ci/run` here on 8 cores
(4,166 s), every row met or stood in `signoff/pending` except the three flow rows: the flow bench
stopped within a second with "No rule to make target .../2_1_floorplan.sdc, needed by
.../2_floorplan.sdc".

Cause: the stock flow's Makefile has no rule for `2_1_floorplan.sdc`; the floorplan step writes it
beside `2_1_floorplan.odb`. `make test` runs both signoff configurations under `make -j2`, and the
flow's make inherited the job server through signoff and the bench. With a free job slot it takes
up `2_floorplan.sdc` before the floorplan step has run, finds neither the file nor a rule, and
stops. Earlier runs passed, most likely because both slots stayed busy until the flow had passed
its floorplan (this was not shown); with the faster stability deck of commit 7fe90c5 integrator
1's configuration ends after about 7 minutes and frees its slot. `MAKEFLAGS=-j2
flow/run.sh` shows the same stop in a second.

Fix: `flow/run.sh` unsets MAKEFLAGS and MFLAGS, so the flow's steps run one after another whatever
the caller's make. With `MAKEFLAGS=-j2` it then ran to the end in 184 s and read 8.03 / 0.11 ns of
setup and hold slack and no routing violations, as before.
