# Crossings of the supply, temperature and process ranges, 2026-12-25

Written by `python3 -m benches.sweeps crossings` at commit 135755e.

    signoff sim benches/sweeps_column.toml column_read --corner fs_cold,sf_cold,ff_low,ss_rc_low,ff_rc_high --samples 0 -j 6 --out build/crossings/column

signoff exited 0. Its last line: Not a sign-off. Extracted netlists; runs in build/crossings/column/spec

| Bench | Run | Figures | Status |
|---|---|---|---|
| column_read | ff_low | margin_mv = 336.799, margin_zero_mv = 1121.44, margin_one_mv = 336.799, write_ok = 1 | ran |
| column_read | ff_rc_high | margin_mv = 367.996, margin_zero_mv = 1559.35, margin_one_mv = 367.996, write_ok = 1 | ran |
| column_read | fs_cold | margin_mv = 350.405, margin_zero_mv = 868.507, margin_one_mv = 350.405, write_ok = 1 | ran |
| column_read | sf_cold | margin_mv = 347.705, margin_zero_mv = 1255.18, margin_one_mv = 347.705, write_ok = 1 | ran |
| column_read | ss_rc_low | margin_mv = 335.008, margin_zero_mv = 849.586, margin_one_mv = 335.008, write_ok = 1 | ran |

    signoff sim benches/sweeps.toml sense hold read sleep wake --corner fs_cold,sf_cold,ff_low,ss_rc_low,ff_rc_high --samples 0 -j 6 --out build/crossings/macro

signoff exited 0. Its last line: Not a sign-off. Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__buf_8 and 14 more; runs in build/crossings/macro/spec

| Bench | Run | Figures | Status |
|---|---|---|---|
| sense | ff_low | kick_mv = 15.464, read1_threshold_mv = 71.6676 | ran |
| sense | ff_rc_high | kick_mv = 19.274, read1_threshold_mv = 91.8838 | ran |
| sense | fs_cold | kick_mv = 13.232, read1_threshold_mv = 64.6891 | ran |
| sense | sf_cold | kick_mv = 14.632, read1_threshold_mv = 72.2852 | ran |
| sense | ss_rc_low | kick_mv = 15.016, read1_threshold_mv = 65.5323 | ran |
| hold | ff_low | vvss_mv = 360.983, unheld_cells = 0, snm_mv = 524.46 | ran |
| hold | ff_rc_high | vvss_mv = 377.314, unheld_cells = 0, snm_mv = 635.63 | ran |
| hold | fs_cold | vvss_mv = 240.552, unheld_cells = 0, snm_mv = 538.24 | ran |
| hold | sf_cold | vvss_mv = 233.343, unheld_cells = 0, snm_mv = 553.27 | ran |
| hold | ss_rc_low | vvss_mv = 241.694, unheld_cells = 0, snm_mv = 583.16 | ran |
| read | ff_low_temp_-40 | access_ns = 2.64804, margin_mv = 347.059 | ran |
| read | ff_low_temp_100 | access_ns = 2.63209, margin_mv = 337.036 | ran |
| read | ff_rc_high_temp_-40 | access_ns = 1.70981, margin_mv = 355.111 | ran |
| read | ff_rc_high_temp_100 | access_ns = 1.94738, margin_mv = 343.541 | ran |
| read | fs_cold_temp_-40 | access_ns = 3.07384, margin_mv = 346.516 | ran |
| read | fs_cold_temp_100 | access_ns = 3.07117, margin_mv = 337.929 | ran |
| read | sf_cold_temp_-40 | access_ns = 3.48013, margin_mv = 344.244 | ran |
| read | sf_cold_temp_100 | access_ns = 3.12071, margin_mv = 335.343 | ran |
| read | ss_rc_low_temp_-40 | access_ns = 4.00279, margin_mv = 348.086 | ran |
| read | ss_rc_low_temp_100 | access_ns = 3.80235, margin_mv = 340.931 | ran |
| sleep | ff_low | current_ua = 0.0567075, idle_ua = 0.136138, ratio_pct = 41.6543, vvss_mv = 360.983 | ran |
| sleep | ff_rc_high | current_ua = 0.0868925, idle_ua = 0.149033, ratio_pct = 58.3044, vvss_mv = 377.315 | ran |
| sleep | fs_cold | current_ua = 0.00524911, idle_ua = 0.030012, ratio_pct = 17.49, vvss_mv = 240.547 | ran |
| sleep | sf_cold | current_ua = 0.00337549, idle_ua = 0.0129392, ratio_pct = 26.0873, vvss_mv = 233.343 | ran |
| sleep | ss_rc_low | current_ua = 0.00314903, idle_ua = 0.0188787, ratio_pct = 16.6803, vvss_mv = 241.696 | ran |
| wake | ff_low | lead_ns = 4, served_edge = 1, wake_read_ns = 6.78868, errors = 0 | ran |
| wake | ff_rc_high | lead_ns = 4, served_edge = 1, wake_read_ns = 6.06254, errors = 0 | ran |
| wake | fs_cold | lead_ns = 4, served_edge = 1, wake_read_ns = 7.11209, errors = 0 | ran |
| wake | sf_cold | lead_ns = 4, served_edge = 1, wake_read_ns = 7.58724, errors = 0 | ran |
| wake | ss_rc_low | lead_ns = 4, served_edge = 1, wake_read_ns = 8.20686, errors = 0 | ran |
