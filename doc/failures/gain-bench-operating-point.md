# Gain bench: no operating point for integrator 2, a false one at fast

The gain bench found no operating point for integrator 2 in its integrating state (phase 1),
which voided the whole run. Once that was solved, two more faults showed up. At fast, two
OTA2 levels settled with both outputs near 30 mV. At slow, most OTA1 levels found no
operating point.

Causes:
- In phase 1 the summing nodes of integrator 2 and the shorted left plates of Cs2 meet only
  capacitors and off switches, and 1e12 ohm to Vcm did not define them well enough.
- Each held PMOS gate follows VGATE plus the move of its input. Above VDDA that level turns on
  the PMOS refresh switch, which lifts VGATE with it, so the bench itself had a second solution
  with VGATE at 2.1 V.
- In the OTA1 case, SUM1 and the top plates meet only capacitors and off switches.

Fix: the summing nodes of integrator 2 and SUM1 are held at Vcm, and the Cs2 left plates at U1,
each through 1e12 H. The refreshed level in the held-gate sources is clipped 0.3 V below VDDA,
far above where VGATE sits in operation. Every level now also checks its own operating point
(output difference within 10 mV of the servo's setting, common mode within 50 mV of rest, no
output under 0.2 V), and a level that fails sets the OTA's figure to 0.
