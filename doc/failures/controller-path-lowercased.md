# Controller path lowercased by ngspice

A `.ci/run` of commit d35c71a on a clean clone in /tmp/ciA/flocdc (2026-12-25) made no progress in
its conversions: every convert3 and current run logged `/tmp/cia/flocdc/build/rtl/flocdc_ctrl.vvp:
Unable to open input file.`, and some ngspice processes then sat in a futex wait with no CPU
instead of ending.

## Cause

ngspice lowercases the deck, the d_cosim `sim_args` string of `benches/conversion.sp` with it, and
that string held the absolute path of the controller. Every earlier run had been in a folder
with no capitals (such as /tmp/ci1 and /work/main), so none showed it. The wakeup and powerdown
benches were not hit, because signoff copies the controller into each of their run folders.

## Fix

`flocdc.simulate` copies `build/rtl/flocdc_ctrl.vvp` into each conversion's folder, and the deck
names it `./flocdc_ctrl.vvp`. A missing controller now stops the bench with an error before any
ngspice starts (a test in `tests/test_convert3.py`). The same deck, cut to 4 us of simulated time,
ran in /tmp/UpCase/Run with no error and wrote its table.
