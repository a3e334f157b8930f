# OTA1 output common-mode spread of 37 to 59 mV sigma

With the linear-MOS CMFB (a triode pair under the starving NMOS), the mismatch bench gave
37 mV sigma of output common mode over 30 seeds at typical and 59 mV at fast, against 20 mV
(the first cut's own runs had given 49, 29 and 72 mV at typical, slow and fast).

## Cause

The common mode settles where the triode pair's conductance carries the starving current at the
degeneration drop, so it moved with the absolute starving current and with the ratio of the N
and P starving currents. A fit over the 30 typical seeds gave about 0.35 V per unit of
ln(Ip / VCF), with the PMOS current spread at 7.5% and the drop VCF at 7%. Both came from the
separate VBP and VBN line references in the bias, whose reference devices are small (0.6/1 and
0.42/1 um).

## Fix

Each OTA now makes its own NMOS starving gate. A copy of the starving PMOS (an eighth of XMPT in
OTA1, a quarter in OTA2) feeds a diode (XMND, the same fraction of XMNT), and the diode's source
sits on a reference triode pair (XMRA, XMRB) gated by VCN. The common mode settles where the CMFB
pair conducts as XMNT's share of the reference pair does, so it is referred to VCN and no longer to
the absolute current. XMSN1 and XMSN2, which tied GN to VBN, are gone. XMSN3 still pulls GN to
ground when the OTA is off, and the copy goes off with GP. XMSN4 holds the diode's source at
ground when the OTA is off, because nothing else reaches that node while VCN is down, and the drift
bench found no operating point at slow without it. GN now takes about 60 ns to settle at turn-on
at slow, against 17 ns from the VBN line.

| corner | first cut (ac38bf5) | after |
| --- | --- | --- |
| typ | 37.4 mV | 14.4 mV |
| slow | not measured (4 seeds without an operating point) | 12.6 mV |
| fast | 59.3 mV | 15.5 mV |

The nominal common mode of OTA1 now sits at 0.618 V at typical, 0.580 V at slow and 0.632 V at
fast, with VCN at 0.62 V at typical. A reference pair of four times the area did not reduce what is
left of the spread. Moving the reference to put the common mode at 0.55 V gave 10 mV sigma but
cost 5 dB of gain, so the cells keep the centred common mode.
