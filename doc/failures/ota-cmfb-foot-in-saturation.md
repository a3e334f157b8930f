# OTA1 output common mode spread of 214 mV

The first mismatch run of OTA1 (30 fixed seeds, typical) gave an output common-mode sigma of
214 mV, with seven samples above 0.98 V.

Cause: the CMFB foot shares the starving NMOS gate, which sits near 0.30 V. At 8 um / 0.5 um it
carried 7.2 uA with 83 mV across it, close to saturation, so it acted as a current source and
left the CMFB pair almost no control. The common mode was then set by how well the PMOS and
NMOS starving currents matched.

Fix: the foot is now 32 um / 0.5 um (5 mV across it when on), the starving NMOS carries about a
tenth of the current and the CMFB pair is 1 um / 4 um, which puts the common mode at 0.545 V.
The same run now gives 22 mV sigma, still above the 20 mV row, and an offset of 2.3 mV at
3 sigma. OTA2 got the same change (8 um foot, 0.3 um / 10 um pair).
