# Vcm replica could sink but not source

Each phase-1 bottom-plate return moves up to 1.1 pC between the integrator-1 top plates and
Vcm. The replica sinks well, because its foot is held by a flipped follower, but it sources only
its own 2 uA through the starving PMOS. At fast the Vcm sampled at the end of phase 1 therefore
alternated between 0.4101 and 0.4146 V with the bitstream. During wake the replica ran with
three times its width in wake fingers, and the first conversion cycle, whose bottom plates had
not stepped in wake, pulled Vcm 14 mV (3%) low at slow once the fingers dropped out.

Fix: an NMOS follower (XMVF) pulls Vcm up. Its gate sits one diode above VCMCOPY, a static copy
of Vcm made by a diode at the replica input's current density on the same foot, so it idles at
about 0.5 uA and sources tens of uA once Vcm dips. It also charges the reservoir at wake-up, so
the replica and cascode wake fingers (28 devices with their logic) were removed. Vcm now moves by
at most 0.19% of its settled value at the ends of phase 1 over the conversion at slow, and
0.05% at fast, first cycle included. The replica's own gm is 60 to 66 uS over the corners.

The follower alone leaked 18 nA in power-down at fast, so its drain is stacked under an EN
switch.

Vcm at fast is 0.43 V, against 0.46 V at typical and 0.48 V at slow. It sits one replica
input gate voltage above the held foot, and at ff and 85 C the NMOS threshold is about 0.1 V
lower, while the foot rises only 40 mV.
