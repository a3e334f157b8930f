# Stability reset case pulled Vcm down

With the power-down clamps in OTA2, OTA1's common-mode margin in the reset case read 0 deg at
every corner (stability bench, schematic). The operating point had Vcm at 0.17 V and both OTA1
outputs at 1.15 V.

Cause: in the integrator-1 cases the bench keeps integrator 2 as a load with OTA2 off and ties
OTA2's coupled gates to Vcm through 1e12 H. In the reset case REF is high with OTA2 off, which
is OTA2's power-down state, so its clamp pulls VGATE and, through the refresh switches, both
coupled gates to ground. The tie to Vcm then sank the clamp's current out of the Vcm replica.

Fix: the ties go through the same rhold resistor as OTA1's gate sources, which is 1e15 ohm in
the reset case. An operating point of that case at typ then gives Vcm at 0.457 V and both
outputs at 0.611 V.
