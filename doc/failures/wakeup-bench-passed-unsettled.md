# Wake-up bench passed with Vcm unsettled

With START 10 ns before the sampling CLK edge at slow, the wakeup bench read 9.0 us, yet Vcm was
26 mV (5.3%) off when RUN rose and settled only at 11.99 us. At fast the bench gave no figure,
because Vcm alternated by 4.5 mV with the bitstream against a 4.1 mV band.

Cause: the bench ran only START 1 ns after the edge, and its measure took the later of RUN and
the settling instants as the wake-up, with the median of the last samples as the settled value.
A line that was still moving at RUN therefore gave a longer time instead of a failure, and a
stationary ripple read as motion.

Fix: the bench now wakes twice in one run, START 10 ns before the edge at 3 us and, after a
reset into full power-down, 1 ns after the edge at 51 us. Each line is sampled 10 ns before
every CLK edge, and its settled value is the mean over the last 8 conversion cycles at that
phase end. The wake-up is START to RUN rising, and the bench prints wake_us only if every line
is within 1% of its settled value at the last phase end before RUN and at every phase end while
converting.
