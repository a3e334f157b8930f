# int1's stability bench timed out beside the conversions

Since commit 2f8541b, `make test` runs int1's configuration beside flocdc's. In the `.ci/run` of 2f8541b on 8 cores, int1's spec check took 1,789 s, just under
signoff's 30-minute time-out for a run. The `.ci/run` of 8a33f9a on a clean clone, pinned to
cores 2 to 7 beside another run on cores 0 and 1, ended int1's configuration SIGNOFF FAIL: at typ
and slow the stability deck had not finished after 30 minutes, sharing six cores with the
other runs of both configurations.

Cause: int1's configuration had no `patience`. flocdc's has had `patience = 3` since its own
benches hit their time-outs, and int1's only started sharing the cores with the change to
`make test`.

Fix: `patience = 3` in `signoff/int1.toml`, as in `signoff/flocdc.toml`. No bench or limit changed.
