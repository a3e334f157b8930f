# Crossings

Each block's shortest bench is run once at the crossings of the specification's ranges, beside
the three corners that CI runs. The corners are named in `crossings/flocdc.toml`, and
`make crossings` runs them and writes this table. `signoff sim` judges every row of a bench at
the corner it is given, so a row that CI holds at one corner (power-down current at fast) is
judged at each crossing too. The statuses are signoff's own.

This table was made on 2026-12-23 from commit d8badbc. Its refresh-time tap copies in OTA1 and
its wake replica in the bias were reverted since. They are off in every bench here, and in
powerdown their devices can only add leakage.

| corner | devices, supply, temperature, passives |
| --- | --- |
| slow | ss, 1.08 V, -40 C, res and cap wcs |
| fast_low | ff, 1.08 V, 85 C, res and cap bcs |
| ss_bcs | ss, 1.08 V, -40 C, res and cap bcs |
| ff_wcs | ff, 1.32 V, 85 C, res and cap wcs |

| block | bench | corner | run | figures | rows |
| --- | --- | --- | --- | --- | --- |
| comparator | comparator | slow | ran, rows met | decision_ns = 17.62<br>decision_u2_ns = 17.62<br>decision_u1_ns = 17.45<br>wrong_bits = 0 | comparator_decision: 17.617 ns against at most 30, met on the schematic<br>comparator_sign: 0 against at most 0, met on the schematic |
| comparator | comparator | fast_low | ran, rows met | decision_ns = 1.617<br>decision_u2_ns = 1.617<br>decision_u1_ns = 1.605<br>wrong_bits = 0 | comparator_decision: 1.617 ns against at most 30, met on the schematic<br>comparator_sign: 0 against at most 0, met on the schematic |
| comparator | comparator | ss_bcs | ran, rows met | decision_ns = 17.59<br>decision_u2_ns = 17.59<br>decision_u1_ns = 17.4<br>wrong_bits = 0 | comparator_decision: 17.587 ns against at most 30, met on the schematic<br>comparator_sign: 0 against at most 0, met on the schematic |
| comparator | comparator | ff_wcs | ran, rows met | decision_ns = 1.138<br>decision_u2_ns = 1.138<br>decision_u1_ns = 1.131<br>wrong_bits = 0 | comparator_decision: 1.138 ns against at most 30, met on the schematic<br>comparator_sign: 0 against at most 0, met on the schematic |
| phase generator | phases | slow | ran, rows met | nonoverlap_ns = 28.08<br>stb_to_trk_ns = 30.37<br>step_rise_ns = 73.47<br>step_fall_ns = 84.59<br>refdn_skew_ns = 1.09<br>ota1_hold_ns = 62.3<br>ota2_hold_ns = 54.08<br>enable_errors = 0 | phases_nonoverlap: 28.08 ns against at least 20, met on the schematic<br>phases_enables: 0 against at most 0, met on the schematic |
| phase generator | phases | fast_low | ran, rows met | nonoverlap_ns = 21.52<br>stb_to_trk_ns = 23.07<br>step_rise_ns = 57.06<br>step_fall_ns = 53.59<br>refdn_skew_ns = 0.6<br>ota1_hold_ns = 39.53<br>ota2_hold_ns = 41.79<br>enable_errors = 0 | phases_nonoverlap: 21.52 ns against at least 20, met on the schematic<br>phases_enables: 0 against at most 0, met on the schematic |
| phase generator | phases | ss_bcs | ran, rows met | nonoverlap_ns = 20.46<br>stb_to_trk_ns = 22.72<br>step_rise_ns = 55.43<br>step_fall_ns = 63.54<br>refdn_skew_ns = 0.97<br>ota1_hold_ns = 46.35<br>ota2_hold_ns = 40.49<br>enable_errors = 0 | phases_nonoverlap: 20.46 ns against at least 20, met on the schematic<br>phases_enables: 0 against at most 0, met on the schematic |
| phase generator | phases | ff_wcs | ran, rows met | nonoverlap_ns = 29.8<br>stb_to_trk_ns = 31.24<br>step_rise_ns = 77.39<br>step_fall_ns = 69.27<br>refdn_skew_ns = 0.55<br>ota1_hold_ns = 51.66<br>ota2_hold_ns = 56.87<br>enable_errors = 0 | phases_nonoverlap: 29.8 ns against at least 20, met on the schematic<br>phases_enables: 0 against at most 0, met on the schematic |
| OTA1 and OTA2 in their integrators | gain | slow | ran, a row missed or not measured | ota1_gain_db = 55.86<br>ota2_gain_db = 58.11 | ota1_gain: 55.863 dB against at least 70, missed on the schematic<br>ota2_gain: 58.108 dB against at least 70, missed on the schematic |
| OTA1 and OTA2 in their integrators | gain | fast_low | ran, a row missed or not measured | ota1_gain_db = 32.78<br>ota2_gain_db = 31.53 | ota1_gain: 32.785 dB against at least 70, missed on the schematic<br>ota2_gain: 31.528 dB against at least 70, missed on the schematic |
| OTA1 and OTA2 in their integrators | gain | ss_bcs | ran, a row missed or not measured | ota1_gain_db = 54.54<br>ota2_gain_db = 57.51 | ota1_gain:  dB against at least 70, not measured<br>ota2_gain:  dB against at least 70, not measured |
| OTA1 and OTA2 in their integrators | gain | ff_wcs | ran, a row missed or not measured | ota1_gain_db = 44.34<br>ota2_gain_db = 44.01 | ota1_gain: 44.34 dB against at least 70, missed on the schematic<br>ota2_gain: 44.014 dB against at least 70, missed on the schematic |
| bias start-up | startup | slow | ran, rows met | ramp_ua = 6.536<br>release_ua = 6.536<br>ramp_ratio = 1 | bias_start_up: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | fast_low | ran, rows met | ramp_ua = 10.25<br>release_ua = 10.25<br>ramp_ratio = 1 | bias_start_up: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | ss_bcs | ran, rows met | ramp_ua = 8.027<br>release_ua = 8.027<br>ramp_ratio = 1 | bias_start_up: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | ff_wcs | ran, rows met | ramp_ua = 9.344<br>release_ua = 9.344<br>ramp_ratio = 1 | bias_start_up: 1 against at least 0.9, at most 1.1, met on the schematic |
| whole macro in power-down | powerdown | slow | ran, rows met | idd_na = 8.149 | power_down_current: 8.1491 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | fast_low | ran, rows met | idd_na = 66.29 | power_down_current: 66.285 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | ss_bcs | ran, rows met | idd_na = 5.26 | power_down_current: 5.2596 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | ff_wcs | ran, rows met | idd_na = 78.96 | power_down_current: 78.96 nA against at most 100, met on the schematic |
