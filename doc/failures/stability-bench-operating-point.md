# Stability bench: no operating point in the hold cases

With int1 and int2 instantiated from the cells, the operating point of the OTA1 hold case
(phase 1 with DYN_PD low) failed, also after the transient fallback, and later the integrating
case failed as well, so no group of the stability bench was measured.

Cause: nodes of the load that only leakage defines. With OTA2 off, its inputs and outputs
(the idle integrator 2 behind integrator 1) had 1e12 ohm to Vcm, and in phase 1 the shorted
left plates of Cs2 had the same. Against the nA-level leakage of the off devices that left
Newton with no usable starting point. The options `gminsteps=100 srcsteps=100` made it worse,
because they replace ngspice's dynamic gmin stepping with the older stepping, which failed in
every case.

Fix: the idle OTA2's inputs and outputs are held at Vcm through 1e12 H, and each left plate of
Cs2 follows its side of U1 through 1e12 H (from an ideal source in the OTA1 loop, so U1 is not
loaded). The stepping options are gone. All twelve cases now converge by dynamic gmin stepping
at typ, slow and fast, to the integrating point with both outputs balanced.
