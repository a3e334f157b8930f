# Vcm kicked by the phase-1 bottom-plate return

Each phase-1 bottom-plate return moves up to 1.1 pC between the integrator-1 top plates and the
node they sit on. With the top plates on Vcm, Vcm left its 1% band by up to 105 mV at slow,
111 mV at typical and 189 mV at fast, and was back inside it only 0.72 to 0.78 us after the CLK
edge. Holding 1.1 pC within 4.5 mV would take some 250 pF of reservoir.

Fix: the top plates now return to a reference of their own, VTOP, made in the bias. Two source
followers in push-pull drive it, an NMOS pull-up and an own-well PMOS pull-down, whose gates sit
one diode above and one diode below Vcm. The diodes run at the core current (from PGATE and
NBIAS), so Vcm only carries their small difference, and VTOP has no reservoir. Chold still
samples Vcm, so VTOP must be back at Vcm by the end of phase 1. On a bias testbench that kicks
3.6 pF on VTOP by 0.1 to 0.3 V of either sign, the residue 0.93 us after the kick was at most
14 uV at every corner, with a non-linear part under 3 uV.

Three traps on the way:

- The pull-up first shared the drain of the Vcm pull-up (VFDRAIN, fed through an NMOS switch
  and so a threshold below VDDA). The return surge collapsed that node, and through the Vcm
  pull-up Vcm still dipped 20 mV at slow. The VTOP pull-up now has its own PMOS-switched rail.
- With its drain at VDDA the pull-up carries about 1.6 times the current of its diode at the
  same gate voltage, and a longer channel did not change that. With matched fingers VTOP sat
  8 to 11 mV above Vcm, so the pull-up has four fingers against the pull-down's six.
- At slow the top plates themselves lagged. The excitation falls about 15 ns before the bottom
  plates step there, so the top plates swing from -275 mV to +290 mV around Vcm, and the whole
  charge must pass the top-plate switch, whose two devices are both weak near Vcm at ss, 1.08 V
  and -40 C. The top plates were still 4.2 mV above Vcm at the end of phase 1 after a positive
  swing and 0.3 mV below after a negative one. With the top plates on Vcm the same switch had
  only equalised the top plates with the 9 pF on Vcm, and left a constant 0.60 mV with a spread
  of 0.012 mV. The top-plate switch is now three times the Chold switch, which brings the spread
  at slow down to about 0.2 mV in a 16 us run. A reservoir on VTOP (2 or 4 pF) made it worse,
  and so did moving the Chold switch onto VTOP (both tried with the narrow switch).

The reference costs nine MOSFETs and about 1.0 uA at typical (the bias alone draws 6.9 uA
instead of 5.9 uA at its operating point).

On the wakeup bench the top plates sit 0.81 mV (typical) and 1.97 mV (fast) above Vcm at the
ends of phase 1, and that difference spreads by at most 0.010 mV (typical) and 0.027 mV (fast)
over a conversion (wake1_top_residue_mv and wake2_top_residue_mv). At slow they sit 0.13 mV
below Vcm with a spread of 0.21 mV, against 0.012 mV with the top plates on Vcm, which is still
open. Through phase 1 Vcm stays within 0.27% (typical), 0.32% (slow) and 0.43% (fast) of its
settled value from the third conversion cycle on (read from the bench's waveforms). The bench's
own figure, vcm_return_pct, takes every cycle and reads 2.77%, 1.76% and 2.39%, because Vcm is
still off after the wake (see Vcm pushed up by the integrator outputs during the wake).
