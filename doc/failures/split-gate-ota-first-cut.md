# Split-gate OTAs: a first cut that did not land

We tried the repair of the OTAs that the corners need, and kept the tied-gate OTAs in the
macro because the new cut stopped the typical whole conversion.

## What was built

- NMOS input gates stay on the input. Each PMOS input gate sits on a 1.5 pF cap_cmim (0.3 pF in
  OTA2) and is tied to a level VGATE only while RST is high, when both inputs are at Vcm. The
  coupling capacitors then hold through the 128 cycles, with DYN_PD high or low.
- Each OTA makes its own PMOS gate and cascode levels: two sinks on VBN pull about 0.5 uA
  through rhigh taps into PMOS diodes at the input and cascode densities. With the cascode still
  on VCP (0.1 V under Vcm) the range did not widen at all, since the cascode levels follow Vcm.
- The linear-MOS CMFB is a triode pair in series under the starving NMOS, cut off with it.
- int1 and int2 got loop-break ports (summing node to OTA input, CMFB sense to the outputs),
  tied in the top level, so the stability bench instantiates the cells.

## What it gave

Figures from `signoff sim signoff/flocdc.toml BENCH --corner C` on that cut:

| figure | typ | slow | fast | limit |
| --- | --- | --- | --- | --- |
| OTA1 gain over +-80 mV per output | 53.2 dB | 56.4 dB | 46.1 dB | 70 dB (plan) |
| OTA2 gain | 53.6 dB | 58.3 dB | 47.2 dB | 70 dB (plan) |
| OTA1 phase margin, worst case | 67.7 deg | 68.9 deg | 67.7 deg | 60 deg |
| OTA1 CMFB phase margin | 81.0 deg | 78.6 deg | 82.4 deg | 45 deg |
| OTA2 phase margin | 63.2 deg | 63.5 deg | 63.3 deg | 60 deg |
| OTA2 CM loop gain, integrating and hold | 10 dB | 14 dB | 9 dB | 30 dB |
| OTA1 output common mode, sigma of 30 seeds | 48.9 mV | 28.9 mV | 72.5 mV | 20 mV |
| OTA1 offset, 3 sigma of 30 seeds | 0.92 mV | 0.92 mV | 0.93 mV | 10 mV |
| convert3 | stopped | not run | 1285 / 2424 / 3560, midpoint 1.5 LSB | |

At typical the whole conversion stopped with "timestep too small" at 79 to 165 us (ngspice
named node CLK twice), in each of four runs, with and without a 20 fF wire load on CLK. The same
OTAs converted at typical with the earlier phase generator and bias (1963 at 1.3 pF), and the
present phase generator and bias convert at typical with the tied-gate OTAs, so the fault lies in
the combination and was not found.

## What is left to solve

- Gain: lv_nmos reaches gm/gds of only 26 to 33 at the 0.15 to 0.2 V that the stack leaves
  it, so the NMOS cascode sets the output resistance (10 MOhm against 110 MOhm for the PMOS
  side). A gain-boosted NMOS cascode, or more stack voltage for the NMOS side, is needed.
- Common-mode spread: the triode pair turns any error in the ratio of the N and P starving
  currents into common mode, about 40 mV per 10%. The VBP and VBN line references in the bias
  (0.6/1 and 0.42/1 um) set most of that ratio, so they must grow, or each OTA must derive its
  NMOS starving gate from a large copy of its own starving PMOS.
- OTA2's common-mode loop: outside reset nothing sets the common mode of integrator 2's
  summing nodes, so its input pair closes a second common-mode loop through Cint2.
- U1: with the asymmetric integrator, U1 departed from twice the voltage over Cint1 by 7 to
  16% of U1 plus a remainder of 23 to 29 mV, against a 2 mV budget.
- Benches: floating nodes that only capacitors and off switches reach need a 1e12 H path to the
  level they hold, and the held PMOS gate levels must be clipped below VDDA, or the operating
  point finds a false solution with VGATE above the supply. ngspice's `gminsteps` and
  `srcsteps` options replace its dynamic gmin stepping and made every case fail.
