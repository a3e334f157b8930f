# OTA outputs drooped while the OTA was off

In the first integrator run (OTA1 with its switches and capacitors, ideal phase sources) both
outputs of OTA1 fell by about 250 mV during every phase in which the OTA was off, and the
summing node followed them through Cint1.

Cause: the linear-MOS CMFB transistors sat beside the starving NMOS with their gates on the
outputs. Pulling the starving gates to the rails cut the tail devices, but the CMFB devices
stayed on and drained the outputs through the cascode and input NMOS.

Fix: the CMFB pair now stands on a wide foot transistor whose gate is the starving NMOS gate,
so the same pull to the rail cuts the CMFB branch. When the OTA is on, the foot is a few
millivolts in triode. The outputs now hold within a millivolt through the off phase.
