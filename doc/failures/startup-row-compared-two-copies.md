# Start-up row compared two copies of the bias

The start-up bench divided the current of a bias whose supply ramps over 1 ms by that of an
identical bias released from power-down, both read at 1.2 ms. Both copies are the same circuit,
so a fault in the start-up branch moves both alike and the ratio can stay near 1.00 whatever
the bias does.

With the start-up injector (XMSU3) left out of a copy of the cell, the bench showed how the bias
really fails. At 1.2 ms the core had started on its own at typ and fast (9.01 and 11.45 uA, the
same as with the injector), but 5 us after the release it carried 0.05 nA at typ and nothing at
slow, and at slow the 1 ms ramp left it in a second state at 15.5 uA.

Fix: a project row, bias_current, holds the current that VBP1 sets in a copy of OTA1's starving
PMOS within 30 % of its 9 uA design value. It is read 5 us after the release and after a new
10 us supply ramp (the time the wake gives the bias), and at 1.2 ms after the release and both
ramps. The planted fault tests/faults/bias-no-start-up.patch leaves the injector out and must
fail that row. At fast the core also starts without the injector within 5 us (11.38 uA), from
junction leakage at 85 C, so the fault is caught at typ and slow only.
