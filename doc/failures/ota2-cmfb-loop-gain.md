# OTA2 common-mode loop gain of 11 to 16 dB

The stability bench gave the OTA2 common-mode loop only 11 to 16 dB of loop gain in the
integrating and hold states, against the 30 dB that the common-mode group asks before its phase
margin counts. The margins themselves were large (100 to 105 degrees). In reset the same loop had
57 to 74 dB. Figures on the cells with the NMOS starving gate made inside the OTA:

| state     | typ     | slow    | fast    |
|-----------|---------|---------|---------|
| integrate | 11.2 dB | 12.1 dB | 16.0 dB |
| hold      | 11.0 dB | 12.0 dB | 13.2 dB |
| reset     | 67.4 dB | 74.2 dB | 57.2 dB |

## Cause

Outside reset the summing nodes of integrator 2 saw only Cint2, the OTA gates and the floating
plates of Cs2, so their common mode followed the output common mode through Cint2. The OTA then
closed a second common-mode loop through its own inputs. A rise of the input common mode lifts SP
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

The ratio is about 3.2 (10 dB), which is what the bench measured. A linear-MOS pair gives at most
the starving current over its overdrive (about 3.5 per volt), and the crossover of the loop
(1.4 to 2 MHz) cannot rise much more before it meets the OTA's own poles, so more
transconductance alone cannot supply the missing 20 dB.

## Fix

Integrator 2 now gives its summing nodes a DC level of their own. Each summing node has an rhigh
bleed of 2.5 MOhm (0.5 um by 845 um) to Vcm, XRBP and XRBN in the cell. Below a few kHz the bleed
holds the summing-node common mode at Vcm, the input pair no longer follows the outputs, and the
CMFB sees the same network as in reset. The bleeds carry no current when both summing nodes sit
at Vcm, so the differential charge only loses what the OTA's input error (offset plus U2 over the
gain) drives through them.

The stability bench on commit 63bb912:

| figure | typ | slow | fast |
| --- | --- | --- | --- |
| CM loop gain, integrate | 66.0 dB | 69.5 dB | 56.2 dB |
| CM loop gain, hold | 66.0 dB | 69.5 dB | 56.2 dB |
| CM loop gain, reset | 67.4 dB | 74.2 dB | 57.2 dB |
| CM phase margin, worst of the three (reset) | 92.7 deg | 101.3 deg | 92.3 deg |
| CM phase margin, integrate and hold | 119.2 deg | 109.1 deg | 131.2 deg |
| differential phase margin, worst (hold) | 66.8 deg | 67.1 deg | 66.7 deg |

The common-mode figure is the bench's, the peak of the loop gain below crossover, which now sits
under 100 Hz. Above the bleed's corner the summing nodes follow the outputs again, and the loop
gain falls back to the old plateau:

| integrating case | typ | slow | fast |
| --- | --- | --- | --- |
| loop gain at 100 Hz | 50.3 dB | 49.2 dB | 51.6 dB |
| loop gain at 1 kHz | 30.3 dB | 29.2 dB | 32.4 dB |
| loop gain at 10 kHz | 11.4 dB | 11.6 dB | 12.8 dB |

So the bleed fixes the DC level of the output common mode, but disturbances at the clock rate
still see only about 11 dB of CMFB. There the input pair holds the common mode through Cint2
together with the CMFB, so the output common mode is not loose, but more CMFB gain in that band
still needs starving devices with less drain conductance or a CMFB amplifier.

The bleed has two costs. The differential loop gain now falls below a few kHz (its peak is 34 to
41 dB, against 59 dB before), because the integrator leaks through the bleeds. U2 loses about
Ton / (A R Cint2) a cycle while OTA2 is on, 0.08% at fast (A = 260, R = 1.6 MOhm, Ton = 1 us)
and twice that with DYN_PD low, which is about as much as the finite gain alone costs
(Cs2 / (A Cint2), also 0.08%). The model should take this leak with the gain.

The gain bench reads OTA2 at 200 Hz, where Cint2 now loads the output through the bleed. At slow
it prints 58.12 dB against 58.37 dB without the bleed (54.20 and 48.35 dB at typical and fast, as
before). Read at 50 Hz on a copy of the bench, the slow corner gives 58.18 dB with and without the
bleed, so the OTA's gain is unchanged and the difference is the 200 Hz point. Power-down at fast
stays at 70.3 nA.

Vcm now reaches the summing nodes as well. Its excursion in the phase-1 bottom-plate return (up
to 189 mV at fast, for about 0.75 us) drives some tens of fC into each summing node a cycle. That
charge is common-mode, and only the mismatch of the two bleeds turns part of it differential.
No run here shows its effect on a code.

## What was tried

- Longer starving devices (4 and 8 um, driven from the bias lines) raised the loop gain to 21 and
  25 dB, but moved the common mode to 0.47 to 0.53 V, and most of the gain came from there.
  With the common mode held by the reference pair, 4 um devices gave 14 dB at 0.64 V.
- A slow trim of the reference pair's gate, integrated on a capacitor from a second linear-MOS
  pair against VCN, set the common mode to VCN at typical, but the stability bench's cases no longer
  found their operating points, and it was not kept.
- A bleed of four 0.15 um by 10 um NMOS in series a side, gated from VDDA, met the loop gain
  as well, but its gate current (about 1 nA per square micron at fast) took power-down at fast
  from 70.3 to 165.7 nA.
- A switched-capacitor reference, which samples Vcm against the summing nodes every cycle, was
  not built. It would need about 0.8 pF a side at 500 kHz to match the bleed, its switches would
  kick both summing nodes every cycle, and in each static state that the stability bench
  analyses it is only a capacitor, so no run here could show its loop gain.
