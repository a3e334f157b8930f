# Vcm dips in phase 2 through the Cs2 bottom plates

With the top plates off Vcm, the largest kick left on Vcm comes in phase 2. Cs2 samples U1
against Vcm there, and at the phase-2 bottom-plate step integrator 2 draws up to 7 uA from Vcm
for about 50 ns (typical). Vcm dips by 4.5% at typical and 9.9% at fast, 70 to 130 ns into
phase 2, and is back within 0.13% by the end of the phase, where Cs2 samples.

Open: only a common-mode move of U1 draws net charge through both Cs2 bottom plates, so the
likely cause is U1's common mode following the positive output, which only the common-mode
loop drives. That was not checked. The wakeup bench reports the dip as wake1_vcm_phase2_pct
and wake2_vcm_phase2_pct.
