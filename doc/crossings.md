# Crossings

Each block's shortest bench is run once at the crossings of the specification's ranges, beside
the three corners that CI runs. The corners are named in `crossings/flocdc.toml`. `make crossings`
calls `signoff sim` on that configuration for the comparator, phases, gain, startup and powerdown
benches at the four corners below, and signoff writes its table to `build/crossings/spec/table.md`.
The table here is a copy of that file, and the row lines under it are copied from signoff's own
console output. Each row is judged at every corner of the run, so a row that CI holds at one
corner (power-down current at fast) is judged at each crossing too.

| corner | devices, supply, temperature, passives |
| --- | --- |
| slow | ss, 1.08 V, -40 C, res and cap wcs |
| fast_low | ff, 1.08 V, 85 C, res and cap bcs |
| ss_bcs | ss, 1.08 V, -40 C, res and cap bcs |
| ff_wcs | ff, 1.32 V, 85 C, res and cap wcs |

## Run on commit 57114ca

`make crossings CROSSINGS_JOBS=1` on commit 57114ca. signoff's table:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| analog supply current in full power-down | at most 100 |  | nA |  |  |  | not measured |
| bias current after a 1 ms supply ramp over its value after a power-down release | at least 0.9, at most 1.1 | 1 |  | ff_wcs | 1 | 1 | met on the schematic |
| OTA1 in integrator 1, DC gain of each output against the input, worst within +-80 mV of rest on both outputs, split gates held at their refresh level and 1 mV either side; the architecture's 70 dB | at least 70 | 32.371 | dB | fast_low | 32.371 | 55.624 | missed on the schematic |
| OTA2 in integrator 2, DC gain of each output against the input difference, worst within +-80 mV of rest on both outputs, split gates held at their refresh level and 1 mV either side; the architecture's 70 dB | at least 70 | 31.367 | dB | fast_low | 31.367 | 58.099 | missed on the schematic |
| strobe to BIT, worst of 1 mV of U2 and of the weighted U1 through its hold, both signs | at most 30 | 17.617 | ns | slow | 1.138 | 17.617 | met on the schematic |
| decisions of the comparator bench with the wrong sign | at most 0 | 0 |  | slow | 0 | 0 | met on the schematic |
| between one phase's switches going off and the other's coming on, both gates of each transmission gate, worst edge | at least 20 | 20.16 | ns | ss_bcs | 20.16 | 29.82 | met on the schematic |
| OTA enables, reset and REFDN at a wrong level in power-down, wake, running, and with DYN_PD low | at most 0 | 0 |  | slow | 0 | 0 | met on the schematic |
| VBP1's current in a copy of OTA1's 20 um starving PMOS, 5 us after a release and after a 10 us supply ramp, and at 1.2 ms after the release and after 10 us and 1 ms ramps; within 30 % of 9 uA, the typical current that OTA1's starving PMOS is sized for and the bias's PMOS line reference sets | at least 6.3, at most 11.7 | 6.5356 | uA | slow | 6.5356 | 10.255 | met on the schematic |

signoff's row lines:

```
row power_down_current, not measured: 1 of 4 runs gave no value: at ss_bcs, ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 4 more; see build/crossings/spec/powerdown/ss_bcs/run.log
row bias_start_up, met on the schematic: 1 (at least 0.9, at most 1.1) at ff_wcs; 4 values from 1 to 1
row ota1_gain, missed on the schematic: 32.371 dB (at least 70) at fast_low; 4 values from 32.371 to 55.624, 4 outside
row ota2_gain, missed on the schematic: 31.367 dB (at least 70) at fast_low; 4 values from 31.367 to 58.099, 4 outside
row comparator_decision, met on the schematic: 17.617 ns (at most 30) at slow; 4 values from 1.138 to 17.617
row comparator_sign, met on the schematic: 0 (at most 0) at slow; 4 values from 0 to 0
row phases_nonoverlap, met on the schematic: 20.16 ns (at least 20) at ss_bcs; 4 values from 20.16 to 29.82
row phases_enables, met on the schematic: 0 (at most 0) at slow; 4 values from 0 to 0
row bias_current, met on the schematic: 6.535629 uA (at least 6.3, at most 11.7) at slow; 13 values from 6.5356 to 10.255
```

The power-down current has no figure because the powerdown bench found no operating point at
ss_bcs. The phase generator as it was on commit 4ed1b56 fails there the same way, so the new
phase timing is not the cause. The OTA gains miss at every crossing, as they do at the three CI
corners.
