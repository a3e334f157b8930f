# OTA2 common-mode loop gain of 9 to 14 dB

The stability bench gives the OTA2 common-mode loop only 9 to 14 dB of loop gain in the
integrating and hold states, against the 30 dB that the common-mode group asks before its phase
margin counts. The margins themselves are large (92 to 119 degrees). In reset the same loop has
51 to 76 dB.

| state     | typ     | slow    | fast    |
|-----------|---------|---------|---------|
| integrate | 10.6 dB | 14.1 dB | 12.3 dB |
| hold      | 10.3 dB | 14.0 dB | 9.4 dB  |
| reset     | 66.6 dB | 76.1 dB | 50.6 dB |

Cause, as far as found: outside reset, the common mode of the OTA2 summing nodes has no
reference of its own. In phase 2 the summing nodes see only Cint2 and the OTA gates, and in
phase 1 they reach Cs2, whose left plates float. So the input common mode follows the output
common mode through Cint2, and the input pair (and the PMOS gates behind their coupling
capacitors) closes a second common-mode loop that takes most of the gain from the CMFB. OTA1
is not affected in the same way, because its negative input sits on Chold.

Not fixed. A common-mode reference for the summing nodes of integrator 2 outside reset, or a
CMFB that senses the outputs against Vcm with more gain, would be needed.
