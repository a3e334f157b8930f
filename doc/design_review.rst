Design review
=============

The plan of flocdc was reviewed before any circuit was drawn. The reviewers had only the
specification and the plan, and worked concrete cases through it by hand. Each finding below
is kept with the case that failed, the fix that went into the design, and the bench or run
that covers it. "Exists" tells whether that bench or run is in the project today.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 1
     - Slow corner, Cx = 1.6 pF, b = 0: a constant-gm current in rhigh falls to 0.53 of
       typical, and with Coff and Cped stepped 180 ns before the excitation the first OTA
       slews the wrong way and leaves about 1.2 pC unsettled; estimated code errors of
       10 to 170 LSB.
     - serious
     - All bottom plates and the bench excitation step together 60 ns into phase 2, so
       OTA1 slews only the net charge. The bias resistor is rppd. OTA1 is sized for 8.4 uA
       on at typical.
     - ``convert3`` at slow (row midpoint_error); the model's settling run at slow; a
       crossing run at slow transistors with low capacitors
     - convert3: yes. Model and crossing run: not yet.
   * - 2
     - Wake-up at slow: START taken on a CLK edge (up to 2 us) plus a fixed 4-cycle wait
       and a 20 pF Vcm reservoir charged by a starved replica need 13 to 20 us.
     - serious
     - The bias and the replica start from START itself, the replica runs unstarved during
       wake, the Vcm reservoir is 5 pF and wake lasts 3 cycles.
     - ``wakeup`` at every corner, START 1 ns after a CLK rising edge (row wake_up)
     - yes
   * - 3
     - Typical, Cx = 1.6 pF: a cascoded inverter with tied gates swings only about 0.23 V,
       so +-150 mV per output puts the NMOS cascode in triode (gain near 40 dB).
     - serious
     - Cint1 = 20 pF keeps each output within 70 mV of its common mode. Split-gate inputs
       for the corners. CMFB devices beside the starving NMOS, not in series. Output common
       mode at the centre of the range.
     - The OTA's output swing and gain against output at typical and fast, run by the model
       bench; ``stability``
     - Gain against output: not yet (model). Stability: yes.
   * - 4
     - Ideal loop with OTA1 offset within +-10 mV: quantization and 12-bit rounding alone
       reach 1.2 to 1.7 LSB of 33-step INL at slow and fast.
     - serious
     - 1.5 LSB of the INL budget goes to quantization and 0.4 LSB to the circuit; the model
       picks c1 by the worst case over an offset sweep and carries the extracted offset.
     - The model's INL over an offset sweep (row inl)
     - not yet
   * - 5
     - Fast corner, mu = 0.86: with Cint1 = 10 pF the positive output reaches about
       256 mV from mid-range once the output common-mode spread is added.
     - serious
     - Cint1 = 20 pF; output common-mode spread designed for 7 mV sigma.
     - ``mismatch`` (row ota1_output_cm); the model's swing check
     - mismatch: yes. Swing check: not yet.
   * - 6
     - OTA1 is also on with the top plates off (reset, and phase 1 with DYN_PD low), where
       the feedback factor rises to near 1 and the margin falls from 60 to about 25 degrees.
     - minor
     - The stability bench measures every network each OTA sees while on and prints the
       worst.
     - ``stability`` (rows ota1_phase_margin and the others)
     - yes
   * - 7
     - Each reconnection of a starving gate takes Cg Vb from its bias line; a 0.25 uA branch
       sags 7 to 13%, which cuts a weak-inversion current to about 55%.
     - minor
     - Every switched gate line is driven by a source follower. DYN_PD is registered at START.
     - ``current``; ``convert3``
     - yes
   * - 8
     - The phase-1 kick on Vcm is 42 to 57 mV, and a 0.3 to 0.5 uA replica leaves a residue
       that follows the bitstream.
     - minor
     - Steps aligned (item 1); replica gm of at least 35 uS at slow; Vcm back within 10 mV
       by the end of phase 1. Chold samples Vcm at the instant the top plates leave it, so
       the charge stays exact whatever the residue.
     - ``convert3``
     - yes
   * - 9
     - Capacitor ratios such as 0.5 / 2.5 pF were not whole numbers of the 150 fF unit.
     - minor
     - Cs2 = 4 units, Cint2 = 20 units, Cref, Coff and Cped 8, 6 and 1 units; Cint1 and Chold
       plain cap_cmim.
     - Layout LVS of the drawn core
     - not yet
   * - 10
     - CPU time: about 240 MOSFETs at 500 timepoints a cycle give about 5 minutes a
       conversion and 16 CPU-minutes a corner.
     - minor
     - The three-point bench also runs the model, so no second transistor run is needed.
       A 10-cycle run is timed and recorded in the README.
     - CI wall time, recorded in the README
     - yes

Not shown by the review: any fault in the 100 nA power-down leakage, which needs a
simulation, and any fault in the controller's sequence beyond items 2 and 7.
