# Slow whole conversion stops with "timestep too small"

With the leaner phase generator, the Vcm follower in the bias and the clock gated on VDDD, the
1.0 pF conversion at slow stops with "timestep too small" at 135 us, at a CLK rise; ngspice names
node clk. The typical and fast conversions run to the end (convert3 on commit 1d48968).

What was tried, each a whole convert3 run at slow:

| change | result |
| --- | --- |
| first delay stage of the phase generator at 82 fF (longer non-overlap) | stops at 233 us (and at 243 us at typ, 213 us at fast) |
| none (42 fF first stage) | stops at 135 us |
| gated clock fed from the buffered pin (CLKI) instead of the pin | stops at 131 us |
| 20 fF wire load on CLK and CLKA (with the split-gate OTA cut) | stops at typ at 165 us |

Cause: not found. The stops move with every change, always at a clock edge, so the likely cause is
a node that only a gate and a fast edge define at that edge. Solver options stay as they are until
a whole conversion at every corner matches a run at reltol=1e-5 within 1 LSB.
