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
the replica and cascode wake fingers (28 devices with their logic) were removed. Over the conversion,
first cycle included, Vcm now stays within 0.42% of its settled value at the ends of the phases
at slow, 0.11% at typical and 0.09% at fast. During the return itself Vcm still leaves the
1% band, by up to 105 mV at slow, 111 mV at typical and 189 mV at fast, and is back inside it
0.72 to 0.78 us after the CLK edge, well before the top plates leave it. The replica's own gm is 60 to 66 uS over the corners.

Putting the replica wake fingers back beside the follower made things worse: at fast Vcm was
2.7% off its settled value when RUN rose, since the follower's idle current splits differently
once the fingers drop out (most likely), and the operating point at slow no longer converged. They stay out.

The follower alone leaked 18 nA in power-down at fast, so its drain is stacked under an EN
switch.

Vcm at fast is 0.43 V, against 0.46 V at typical and 0.48 V at slow. It sits one replica
input gate voltage above the held foot, and at ff and 85 C the NMOS threshold is about 0.1 V
lower, while the foot rises only 40 mV.

Still open: after a 6.0 us wake (START 10 ns before the sampling edge) Vcm is 1.3% (fast), 1.4%
(typical) and 1.8% (slow) above its settled value when RUN rises. Through the wake the integrator
outputs still climb from ground, and at slow Cint1 carries up to 1 uA through the reset switch
into Vcm (OUTN rose 47 mV/us between 2 and 4 us after START, and INP sat 52 mV above Vcm). With
START 1 ns after the edge (8.0 us) every line is within 0.8%.
