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

Review of the first landing
---------------------------

The landed whole circuit was then reviewed again: the netlists were read, block decks were run at
each corner, and the project was tried from a fresh clone. A second reading of the plan added the
cases A1 to A4. The table keeps the same columns.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 28 24 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - 11
     - OTA1 with tied gates, INN at Vcm: dOUTN/dINP is 45.7 dB at typical, 50.5 at slow and
       25.9 at fast (19 to 21 dB at +-60 mV), and at fast the output common mode sits at
       0.656 V with the PMOS stack in triode.
     - serious
     - Split PMOS gates on coupling capacitors, refreshed in reset, with each OTA making its own
       PMOS gate and cascode levels. The stack stays in saturation at every corner, but a plain
       cascode peaks near 54 dB, so the 70 dB rows are still missed (53.5 / 56.7 / 46.4 dB for
       OTA1) and listed.
     - ``gain`` (rows ota1_gain, ota2_gain)
     - yes
   * - 12
     - Only OUTN is fed back, so OUTP follows the common-mode loop (0.39 to 0.84 V in the whole
       circuit) and common-mode kicks reach U1 = OUTP - OUTN.
     - serious
     - Feedback on both outputs, or U1 read single-ended against a held reference. The split-gate
       cut kept the asymmetric integrator and missed a 2 mV budget by 23 mV at typical. The
       landed cells still do: the drift bench reads a U1 tracking error of 5.7 / 19.1 / 15.0 mV
       (typ / slow / fast) after the proportional part is fitted out. Listed.
     - ``drift`` (figures only, no row yet)
     - yes
   * - 13
     - The CMFB foot (gate on the starving line) carries about 90% of the NMOS current at 7 to
       11 mV, a switch in series with the OTA's current path.
     - serious
     - A triode pair in series under the starving NMOS, cut off with it. Each OTA derives its
       NMOS starving gate from a copy of its own starving PMOS, so the common mode no longer rests
       on the small line references in the bias (sigma 14.4 / 12.6 / 15.5 mV over 30 seeds).
     - ``mismatch`` (row ota1_output_cm); ``stability``
     - yes
   * - 14
     - OTA2's common-mode loop gain is 0.13 dB in its integrating network, and its margin row
       passed only because cases without a 0 dB crossing were dropped.
     - serious
     - A real common-mode loop, and a stability bench in which a case without a crossing or
       under 30 dB of loop gain fails its group. A 2.5 Mohm rhigh bleed from each summing node of
       integrator 2 to Vcm defines their common mode outside reset (56 to 70 dB of DC loop gain),
       though the loop still has only about 11 dB at 10 kHz.
     - ``stability`` (row ota2_cmfb_phase_margin)
     - yes
   * - 15
     - The stability bench re-types integrator 1 with a 3.5 pF dummy (the cell has 0.5 pF), so
       its margins are not the design's and the extracted core cannot reach it.
     - serious
     - The bench instantiates int1 and int2 and breaks the loops at their ports, and int1 is
       simulated from its extracted layout.
     - ``stability`` with cell int1 (configuration int1)
     - yes
   * - 16
     - Wake-up with START 10 ns before the sampling edge at slow read 9.0 us with Vcm 5.3% off
       when RUN rose, and at fast Vcm stepped 4.5 mV with each bit against a 4.1 mV band.
     - serious
     - Two wakes, START 10 ns before and 1 ns after the edge. Every bias line and Vcm must be
       within 1% of the mean over the bit ripple when RUN rises and at every phase end. A Vcm
       follower sources the bottom-plate return, and the top plates return to a reference of
       their own (VTOP). The 6 us wake still misses (OTA1's output common mode climbs through the
       wake and pulls Vcm up by 1.2 to 2.7%).
     - ``wakeup`` (row wake_up)
     - yes
   * - 17
     - Power-down at fast read 104.8 nA, 40.5 nA of it a buffer on VDDA that the running clock
       kept toggling.
     - serious
     - The clock is gated on VDDD (CLK or RSTI), so no edge reaches a VDDA gate in power-down.
     - ``powerdown`` (row power_down_current)
     - yes
   * - 18
     - CI took 62 minutes, because convert3 ran its three 20-minute conversions one after
       another, and a looser charge tolerance moved one code by 66 LSB.
     - serious
     - Independent conversions run as separate processes, the phase generator and bias have
       fewer devices, and no solver option changes without a whole-conversion comparison.
     - CI wall time in the README
     - yes
   * - 19
     - The code of the DYN_PD-low conversion was never read.
     - minor
     - The current bench decodes both conversions and holds them within 3 LSB of each other.
     - ``current`` (row dynpd_code_delta)
     - yes
   * - 20
     - The fast 1.3 pF conversion stopped with "timestep too small" at 243 us, with Vcm at
       0.414 V and a replica that could source only its own 2 uA.
     - serious
     - The Vcm follower sources the bottom-plate return; the fast conversions run to the end.
       The later stops (slow at 135 us, the DYN_PD-low run at 175 us) ended once the conversion
       deck capped its steps at 5 ns (see the failure note on the whole-conversion stops).
     - ``convert3`` at every corner
     - yes
   * - A1
     - Split gates refreshed while OTA1's input floats take up its offset every cycle (1.5 mV a
       cycle for 3 mV of offset) until the loop overloads.
     - serious
     - The gate levels are refreshed only in reset, where both inputs are tied to Vcm, and held
       through the conversion. With a 10 mV offset on OTA1 the summing node drifts 0.058 / 0.025 /
       0.44 mV over the conversion; at fast the PMOS gates' own gate current sets the drift, so a
       refresh every cycle is still needed there (listed).
     - ``drift`` (row sum_drift)
     - yes
   * - A2
     - With DYN_PD low a refresh in phase 1 would clamp a live OTA, and skipping it leaves the
       gate levels to leak for 256 us.
     - serious
     - The split-gate refresh goes in reset, where it works with the OTAs on. The current bench
       decodes both conversions and compares them; they still differ by 34 LSB, cause not found.
     - ``current`` (row dynpd_code_delta)
     - yes
   * - A3
     - START 1 ns after the sampling edge gives the bias the most time; START just before it
       leaves about 6 us.
     - serious
     - See item 16.
     - ``wakeup``
     - yes
   * - A4
     - Nothing read CODE, so a controller that took the bit one edge early would pass.
     - serious
     - Already handled: every conversion compares CODE, read while DONE is high, with the code
       decoded from BS, and the bench fails on a difference.
     - ``convert3``, ``current``
     - yes
   * - A5
     - Wake-up at typical: VGATE, the level OTA1's PMOS input gates are refreshed to, was still
       90 mV above its running level when RUN rose (200 mV at slow), so the gates held that
       level through the whole conversion.
     - serious
     - Tried: three copies of OTA1's tap branch joining VGATE and VCASP while the OTA is on in
       reset, with a wake-only copy of the Vcm replica. Wake-up was then met at every corner,
       but the supply current rose to 16.041 uA, so both were reverted until there is room.
     - ``wakeup`` judges Vcm and the bias lines at RUN; no bench prints VGATE at RUN, which was
       read from saved waveforms
     - partly
   * - A6
     - After 200 us of power-down the split gates floated up and froze high at RUN: midpoint
       error 40.5 LSB at typical.
     - serious
     - Power-down holds every OTA gate level at a rail; VGATE has a wake-only branch.
     - ``convert3``, START after 200 us of power-down
     - yes
