# The flow starved beside the conversions in CI

`flow/run.sh` first started the flow's make under `nice -n 10`, so that the flow would not slow
other work on a shared machine. In CI the flow bench starts together with fifteen ngspice runs at
normal priority, and a niced flow then gets a few percent of a core: on a clean clone of commit
6cc5acc it was still placing after about 25 minutes, where it takes about 5 alone, and would
have run into its 30-minute time-out.

Fix: the script runs the flow at the caller's priority (commit 4c3d0ce). In the `.ci/run` of
that commit the flow bench took 578 s of wall time beside the conversions.
