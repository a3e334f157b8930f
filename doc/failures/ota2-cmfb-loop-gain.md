# OTA2 common-mode loop gain of 11 to 16 dB

The stability bench gives the OTA2 common-mode loop only 11 to 16 dB of loop gain in the
integrating and hold states, against the 30 dB that the common-mode group asks before its phase
margin counts. The margins themselves are large (100 to 105 degrees). In reset the same loop has
57 to 74 dB. Figures on the cells with the NMOS starving gate made inside the OTA:

| state     | typ     | slow    | fast    |
|-----------|---------|---------|---------|
| integrate | 11.2 dB | 12.1 dB | 16.0 dB |
| hold      | 11.0 dB | 12.0 dB | 13.2 dB |
| reset     | 67.4 dB | 74.2 dB | 57.2 dB |

## Cause

Outside reset the summing nodes of integrator 2 see only Cint2, the OTA gates and the floating
plates of Cs2, so their common mode follows the output common mode through Cint2. The OTA then
closes a second common-mode loop through its own inputs. A rise of the input common mode lifts SP
and SN, because the input devices follow as sources against the starving devices. That cuts the
PMOS current through the drain conductance of XMPT and raises the NMOS current through that of
XMNT. The CMFB loop gain is then the ratio of the CMFB transconductance to these conductances.

At typical, on the operating point of the integrating case, OTA2 has:

| quantity | value |
| --- | --- |
| starving current | 1.62 uA |
| gds of XMPT | 0.45 uS |
| gds of XMNT, and with the triode degeneration | 1.75 uS, about 0.68 uS |
| CMFB transconductance (change of NMOS current per volt of output common mode) | about 3.6 uS |

The ratio is about 3.2 (10 dB), which is what the bench measures. A linear-MOS pair gives at most
the starving current over its overdrive (about 3.5 per volt), and the crossover of the loop
(1.4 to 2 MHz now) cannot rise much more before it meets the OTA's own poles, so more
transconductance alone cannot supply the missing 20 dB.

## What was tried

- Longer starving devices (4 and 8 um, driven from the bias lines) raised the loop gain to 21 and
  25 dB, but moved the common mode to 0.47 to 0.53 V, and most of the gain came from there.
  With the common mode held by the reference pair, 4 um devices gave 14 dB at 0.64 V.
- A slow trim of the reference pair's gate, integrated on a capacitor from a second linear-MOS
  pair against VCN, set the common mode to VCN at typical, but the stability bench's cases no longer
  found their operating points, and it was not kept.

## What is left

The loop needs either a common-mode reference for the summing nodes of integrator 2 outside reset
(a transconductor that holds their mean at Vcm with matched currents into both), or starving
devices whose output conductance is about ten times lower, which the 1.08 V stack does not leave
room to cascode. Not fixed.
