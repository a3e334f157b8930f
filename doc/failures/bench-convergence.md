# Whole-circuit runs stopped on convergence

Two whole-circuit transients stopped early under signoff. At typical, a conversion stopped at
103 us with "timestep too small" at the excitation node, which had only the 100 ohm source and
the sensor on it. At slow, neither the operating point nor its transient fallback converged,
because in power-down a few nets (the held integrator outputs, the Cs2 plates) are reached only
through capacitors and off switches.

Fix: the bench's excitation driver now has its 1 pF pin capacitance, and the simulations run
with rshunt = 1e12 ohm, a path to ground on every node that adds about 0.2 nA in all.
