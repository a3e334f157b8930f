# OTA1 output common-mode spread of 49 mV sigma

With the linear-MOS CMFB (a triode pair under the starving NMOS), the mismatch bench gives
49 mV sigma of output common mode over 30 seeds at typical, 29 mV at slow and 72 mV at fast,
against 20 mV.

Cause: the common mode settles where the degenerated NMOS current equals the PMOS current. A
change in the ratio of the two starving currents is taken up by the triode conductance, so the
common mode moves by about Vov (1 + n UT / VCF) per unit of ln(In / Ip), with Vov near 0.27 V
(the common mode must sit 0.25 to 0.3 V above the NMOS threshold) and VCF near 50 mV. A 10%
error in the current ratio moves the common mode by about 40 mV. The two ratios come from the
separate VBP and VBN line references in the bias, whose reference devices are small (0.6/1 and
0.42/1 um), and from the starving devices themselves.

Not fixed. Either the NMOS starving gate is made inside each OTA from a copy of its own starving
PMOS with large devices, or the bias line references are made large enough for about 2% sigma
of current ratio.
