# Crossings of the supply, temperature and process ranges, 2026-12-26

Written by `python3 -m benches.sweeps crossings` at commit bd28bbb.

    signoff sim benches/sweeps_column.toml column_read --corner fs_cold,sf_cold,ff_low,ss_rc_low,ff_rc_high --samples 0 -j 5 --out build/crossings/column

signoff exited 0. Its last line: Not a sign-off. Extracted netlists; runs in build/crossings/column/spec

| Bench | Run | Figures | Status |
|---|---|---|---|
| column_read | ff_low | margin_mv = 336.772, margin_zero_mv = 1121.46, margin_one_mv = 336.772, write_ok = 1 | ran |
| column_read | ff_rc_high | margin_mv = 368.001, margin_zero_mv = 1559.37, margin_one_mv = 368.001, write_ok = 1 | ran |
| column_read | fs_cold | margin_mv = 350.407, margin_zero_mv = 868.521, margin_one_mv = 350.407, write_ok = 1 | ran |
| column_read | sf_cold | margin_mv = 347.705, margin_zero_mv = 1255.21, margin_one_mv = 347.705, write_ok = 1 | ran |
| column_read | ss_rc_low | margin_mv = 335.003, margin_zero_mv = 849.605, margin_one_mv = 335.003, write_ok = 1 | ran |

    signoff sim benches/sweeps.toml sense hold read sleep wake --corner fs_cold,sf_cold,ff_low,ss_rc_low,ff_rc_high --samples 0 -j 5 --out build/crossings/macro

signoff exited 0. Its last line: Not a sign-off. Schematic of sky130_fd_sc_hd__inv_2, sky130_fd_sc_hd__inv_8, sky130_fd_sc_hd__inv_1, sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__buf_8 and 16 more; runs in build/crossings/macro/spec

| Bench | Run | Figures | Status |
|---|---|---|---|
| sense | ff_low | kick_mv = 13.538, read1_threshold_mv = 71.9948 | ran |
| sense | ff_rc_high | kick_mv = 16.921, read1_threshold_mv = 92.3061 | ran |
| sense | fs_cold | kick_mv = 11.572, read1_threshold_mv = 64.9862 | ran |
| sense | sf_cold | kick_mv = 12.767, read1_threshold_mv = 72.5899 | ran |
| sense | ss_rc_low | kick_mv = 13.051, read1_threshold_mv = 65.8343 | ran |
| hold | ff_low | vvss_mv = 363.354, unheld_cells = 0, snm_mv = 523.78 | ran |
| hold | ff_rc_high | vvss_mv = 378.721, unheld_cells = 0, snm_mv = 635.52 | ran |
| hold | fs_cold | vvss_mv = 350.738, unheld_cells = 0, snm_mv = 426.94 | ran |
| hold | sf_cold | vvss_mv = 285.747, unheld_cells = 0, snm_mv = 546.6 | ran |
| hold | ss_rc_low | vvss_mv = 336.713, unheld_cells = 0, snm_mv = 499.18 | ran |
| read | ff_low_temp_-40 | access_ns = 3.26976, margin_mv = 344.082 | ran |
| read | ff_low_temp_100 | access_ns = 3.13171, margin_mv = 334.752 | ran |
| read | ff_rc_high_temp_-40 | access_ns = 2.11042, margin_mv = 344.435 | ran |
| read | ff_rc_high_temp_100 | access_ns = 2.30971, margin_mv = 329.548 | ran |
| read | fs_cold_temp_-40 | access_ns = 3.66309, margin_mv = 350.189 | ran |
| read | fs_cold_temp_100 | access_ns = 3.6145, margin_mv = 340.911 | ran |
| read | sf_cold_temp_-40 | access_ns = 4.18213, margin_mv = 332.19 | ran |
| read | sf_cold_temp_100 | access_ns = 3.67648, margin_mv = 329.071 | ran |
| read | ss_rc_low_temp_-40 | access_ns = 4.76391, margin_mv = 325.788 | ran |
| read | ss_rc_low_temp_100 | access_ns = 4.47746, margin_mv = 335.128 | ran |
| sleep | ff_low | current_ua = 0.0541183, idle_ua = 0.10093, ratio_pct = 53.6194, vvss_mv = 363.354 | ran |
| sleep | ff_rc_high | current_ua = 0.0820404, idle_ua = 0.163655, ratio_pct = 50.1302, vvss_mv = 378.721 | ran |
| sleep | fs_cold | current_ua = 0.000188878, idle_ua = 0.000350845, ratio_pct = 53.8351, vvss_mv = 350.698 | ran |
| sleep | sf_cold | current_ua = 0.000211739, idle_ua = 0.000361203, ratio_pct = 58.6204, vvss_mv = 285.768 | ran |
| sleep | ss_rc_low | current_ua = 0.000159208, idle_ua = 0.000333961, ratio_pct = 47.6727, vvss_mv = 336.711 | ran |
| wake | ff_low | lead_ns = 4, served_edge = 1, wake_read_ns = 7.20327, errors = 0 | ran |
| wake | ff_rc_high | lead_ns = 4, served_edge = 1, wake_read_ns = 6.37887, errors = 0 | ran |
| wake | fs_cold | lead_ns = 4, served_edge = 1, wake_read_ns = 7.70881, errors = 0 | ran |
| wake | sf_cold | lead_ns = 4, served_edge = 1, wake_read_ns = 8.35894, errors = 0 | ran |
| wake | ss_rc_low | lead_ns = 4, served_edge = 1, wake_read_ns = 9.01, errors = 0 | ran |
