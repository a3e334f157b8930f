# Crossings

Each block's shortest bench is run once at the crossings of the specification's ranges, beside
the three corners that CI runs. The corners are named in `crossings/flocdc.toml`, and
`make crossings` runs them and writes this table. A status is signoff's own, for the rows that
apply at that corner; a bench with no row there shows its figures only.

| corner | devices, supply, temperature, passives |
| --- | --- |
| slow | ss, 1.08 V, -40 C, res and cap wcs |
| fast_low | ff, 1.08 V, 85 C, res and cap bcs |
| ss_bcs | ss, 1.08 V, -40 C, res and cap bcs |
| ff_wcs | ff, 1.32 V, 85 C, res and cap wcs |

| block | bench | corner | run | figures | rows |
| --- | --- | --- | --- | --- | --- |
| comparator | comparator | slow | ran | decision_ns = 17.56<br>decision_u2_ns = 17.56<br>decision_u1_ns = 17.38<br>wrong_bits = 0 | strobe to BIT, worst of 1 mV of U2 and of the weighted U1 through its hold, both signs: 17.563 ns against at most 30, met on the schematic<br>decisions of the comparator bench with the wrong sign: 0 against at most 0, met on the schematic |
| comparator | comparator | fast_low | failed (exit 1): Not a sign-off. Schematic of comparator, sg13g2_buf_1; runs in build/crossings/comparator-fast_low/spec | decision_ns missing<br>decision_u2_ns missing<br>decision_u1_ns missing<br>wrong_bits missing | no row at this corner |
| comparator | comparator | ss_bcs | ran | decision_ns = 17.54<br>decision_u2_ns = 17.54<br>decision_u1_ns = 17.35<br>wrong_bits = 0 | strobe to BIT, worst of 1 mV of U2 and of the weighted U1 through its hold, both signs: 17.538 ns against at most 30, met on the schematic<br>decisions of the comparator bench with the wrong sign: 0 against at most 0, met on the schematic |
| comparator | comparator | ff_wcs | ran | decision_ns = 1.109<br>decision_u2_ns = 1.109<br>decision_u1_ns = 1.106<br>wrong_bits = 0 | strobe to BIT, worst of 1 mV of U2 and of the weighted U1 through its hold, both signs: 1.109 ns against at most 30, met on the schematic<br>decisions of the comparator bench with the wrong sign: 0 against at most 0, met on the schematic |
| phase generator | phases | slow | ran | nonoverlap_ns = 22.2<br>stb_to_trk_ns = 22.52<br>step_rise_ns = 67.11<br>step_fall_ns = 66.93<br>refdn_skew_ns = 0.26<br>ota1_hold_ns = 44.75<br>ota2_hold_ns = 44.99<br>enable_errors = 0 | between one phase's switches going off and the other's coming on, both gates of each transmission gate, worst edge: 22.2 ns against at least 20, met on the schematic<br>OTA enables, reset and REFDN at a wrong level in power-down, wake, running, and with DYN_PD low: 0 against at most 0, met on the schematic |
| phase generator | phases | fast_low | failed (exit 1): Not a sign-off. Schematic of phases, comparator; runs in build/crossings/phases-fast_low/spec | nonoverlap_ns = 16.64<br>stb_to_trk_ns = 16.85<br>step_rise_ns = 50.23<br>step_fall_ns = 54.56<br>refdn_skew_ns = 0.21<br>ota1_hold_ns = 36.63<br>ota2_hold_ns = 33.68<br>enable_errors = 0 | between one phase's switches going off and the other's coming on, both gates of each transmission gate, worst edge: 16.64 ns against at least 20, missed on the schematic<br>OTA enables, reset and REFDN at a wrong level in power-down, wake, running, and with DYN_PD low: 0 against at most 0, met on the schematic |
| phase generator | phases | ss_bcs | failed (exit 1): Not a sign-off. Schematic of phases, comparator; runs in build/crossings/phases-ss_bcs/spec | nonoverlap_ns = 17.46<br>stb_to_trk_ns = 17.74<br>step_rise_ns = 52.88<br>step_fall_ns = 53.21<br>refdn_skew_ns = 0.26<br>ota1_hold_ns = 35.63<br>ota2_hold_ns = 35.33<br>enable_errors = 0 | between one phase's switches going off and the other's coming on, both gates of each transmission gate, worst edge: 17.46 ns against at least 20, missed on the schematic<br>OTA enables, reset and REFDN at a wrong level in power-down, wake, running, and with DYN_PD low: 0 against at most 0, met on the schematic |
| phase generator | phases | ff_wcs | failed (exit 1): Not a sign-off. Schematic of phases, comparator; runs in build/crossings/phases-ff_wcs/spec | nonoverlap_ns = 19.84<br>stb_to_trk_ns = 19.98<br>step_rise_ns = 59.59<br>step_fall_ns = 71.3<br>refdn_skew_ns = 0.15<br>ota1_hold_ns = 47.66<br>ota2_hold_ns = 39.93<br>enable_errors = 0 | between one phase's switches going off and the other's coming on, both gates of each transmission gate, worst edge: 19.84 ns against at least 20, missed on the schematic<br>OTA enables, reset and REFDN at a wrong level in power-down, wake, running, and with DYN_PD low: 0 against at most 0, met on the schematic |
| bias start-up | startup | slow | ran | ramp_ua = 6.536<br>release_ua = 6.536<br>ramp_ratio = 1 | bias current after a 1 ms supply ramp over its value after a power-down release: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | fast_low | ran | ramp_ua = 10.25<br>release_ua = 10.25<br>ramp_ratio = 1 | bias current after a 1 ms supply ramp over its value after a power-down release: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | ss_bcs | ran | ramp_ua = 8.027<br>release_ua = 8.027<br>ramp_ratio = 1 | bias current after a 1 ms supply ramp over its value after a power-down release: 1 against at least 0.9, at most 1.1, met on the schematic |
| bias start-up | startup | ff_wcs | ran | ramp_ua = 9.345<br>release_ua = 9.345<br>ramp_ratio = 1 | bias current after a 1 ms supply ramp over its value after a power-down release: 1 against at least 0.9, at most 1.1, met on the schematic |
| whole macro in power-down | powerdown | slow | ran | idd_na = 6.448 | analog supply current in full power-down: 6.4481 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | fast_low | ran | idd_na = 72.84 | analog supply current in full power-down: 72.838 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | ss_bcs | ran | idd_na = 6.448 | analog supply current in full power-down: 6.4481 nA against at most 100, met on the schematic |
| whole macro in power-down | powerdown | ff_wcs | failed (exit 1): Not a sign-off. Schematic of sg13g2_buf_1, sg13g2_buf_2, sg13g2_and2_1, bias, phases and 3 more; runs in build/crossings/powerdown-ff_wcs/spec | idd_na = 104.3 | analog supply current in full power-down: 104.3 nA against at most 100, missed on the schematic |

Not run, because the bench does not exist yet: gain (OTA1 and OTA2 in their integrators).
