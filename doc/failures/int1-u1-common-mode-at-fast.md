# U1 does not follow the charge over Cint1 at fast

Integrator 1 keeps its asymmetric form: the summing node drives OTA1's INP, INN sits on Chold,
Cint1 feeds back OUTN only, and OUTP follows the linear-MOS CMFB, so U1 = OUTP - OUTN should be
twice the voltage over Cint1 plus a constant. At fast, the drift bench (integrator 1 with its bias,
phases, integrator 2 and the comparator) shows the output common mode stepping by about 10 mV
from cycle to cycle at the sampling instant. Over the first 16 conversion cycles U1 departs from
twice the voltage over Cint1 by a part in proportion to U1 (20%) and a remainder of up to 22 mV,
against a budget of 2 mV (1.5% of the +-130 mV range of U1 at fast).

Cause: not settled. The common-mode steps follow the cycle pattern more closely than U1 itself,
and INN, sampled from Vcm, moves 2 mV with the bit because of the Vcm kick of the bottom-plate
return. The linear-MOS loop gain at fast has not been measured, because the stability bench stops
at the hold-case operating point.

Not fixed.

Over the whole 128 cycles the drift bench gives a proportional part of 7.2% at typical and 16.3%
at fast, and a remainder of 23.0 mV at typical and 28.7 mV at fast.

With the NMOS starving gate made inside OTA1 and its common mode referred to VCN, the drift bench
gives a proportional part of -2.0% at typical, 9.3% at slow and -9.6% at fast, and a remainder of
5.7 mV at typical, 19.1 mV at slow and 15.0 mV at fast. That is closer, but still far from the 2 mV
budget, and the cause is still open.
