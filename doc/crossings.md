# Crossings

Each block's shortest bench is run once at the crossings of the specification's ranges, beside
the three corners that CI runs. The corners are named in `crossings/flocdc.toml`, and
`make crossings` runs them and writes this table. `signoff sim` judges every row of a bench at
the corner it is given, so a row that CI holds at one corner (power-down current at fast) is
judged at each crossing too. The statuses are signoff's own.

This table was made on 2026-12-23 from commit efd97d7 (with the files changed since, if any).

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
| phase generator | phases | slow | ran, rows met | nonoverlap_ns = 22.2<br>stb_to_trk_ns = 22.52<br>step_rise_ns = 67.11<br>step_fall_ns = 66.93<br>refdn_skew_ns = 0.26<br>ota1_hold_ns = 44.75<br>ota2_hold_ns = 44.99<br>enable_errors = 0 | phases_nonoverlap: 22.2 ns against at least 20, met on the schematic<br>phases_enables: 0 against at most 0, met on the schematic |
| phase generator | phases | fast_low | ran, a row missed or not measured | nonoverlap_ns = 16.64<br>stb_to_trk_ns = 16.85<br>step_rise_ns = 50.23<br>step_fall_ns = 54.56<br>refdn_skew_ns = 0.21<br>ota1_hold_ns = 36.63<br>ota2_hold_ns = 33.68<br>enable_errors = 0 | phases_nonoverlap: 16.64 ns against at least 20, missed on the schematic<br>phases_enables: 0 against at most 0, met on the schematic |
| phase generator | phases | ss_bcs | ran, a row missed or not measured | nonoverlap_ns = 17.46<br>stb_to_trk_ns = 17.74<br>step_rise_ns = 52.88<br>step_fall_ns = 53.21<br>refdn_skew_ns = 0.26<br>ota1_hold_ns = 35.63<br>ota2_hold_ns = 35.33<br>enable_errors = 0 | phases_nonoverlap: 17.46 ns against at least 20, missed on the schematic<br>phases_enables: 0 against at most 0, met on the schematic |
| phase generator | phases | ff_wcs | ran, a row missed or not measured | nonoverlap_ns = 19.84<br>stb_to_trk_ns = 19.98<br>step_rise_ns = 59.59<br>step_fall_ns = 71.3<br>refdn_skew_ns = 0.15<br>ota1_hold_ns = 47.66<br>ota2_hold_ns = 39.93<br>enable_errors = 0 | phases_nonoverlap: 19.84 ns against at least 20, missed on the schematic<br>phases_enables: 0 against at most 0, met on the schematic |
| bias start-up | startup | slow | ran, rows met | ramp_ua = 6.536<br>release_ua = 6.536<br>ramp_ratio = 1 | bias_start_up: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | fast_low | ran, rows met | ramp_ua = 10.25<br>release_ua = 10.25<br>ramp_ratio = 1 | bias_start_up: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | ss_bcs | ran, rows met | ramp_ua = 8.027<br>release_ua = 8.027<br>ramp_ratio = 1 | bias_start_up: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | ff_wcs | ran, rows met | ramp_ua = 9.345<br>release_ua = 9.345<br>ramp_ratio = 1 | bias_start_up: 1 against at least 0.9, at most 1.1, met on the schematic |
| whole macro in power-down | powerdown | slow | ran, rows met | idd_na = 6.448 | power_down_current: 6.4481 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | fast_low | ran, rows met | idd_na = 72.84 | power_down_current: 72.838 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | ss_bcs | ran, rows met | idd_na = 6.448 | power_down_current: 6.4481 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | ff_wcs | ran, a row missed or not measured | idd_na = 104.3 | power_down_current: 104.3 nA against at most 100, missed on the schematic |

Not run, because the bench does not exist yet: gain (OTA1 and OTA2 in their integrators).
