# SLEEP release swept over one clock period, 2026-12-26

Written by `python3 -m benches.sweeps release-sweep` at commit 92b101e.

    signoff sim benches/sweeps.toml wake --corner ss,fs,sf --samples 0 -j 4 --out build/release_sweep --at lead=0.5n,1n,1.5n,2n,2.5n,3n,3.5n,4n,4.5n,5n,5.5n,6n,6.5n,7n,7.5n,8n,8.5n,9n,9.5n,10n

signoff exited 0. Its last line: Not a sign-off. Schematic of sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__buf_2, timer, sleep_footer and 14 more; runs in build/release_sweep/spec

| Bench | Run | Figures | Status |
|---|---|---|---|
| wake | fs_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 13.9364, errors = 0 | ran |
| wake | fs_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 14.9364, errors = 0 | ran |
| wake | fs_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 13.376, errors = 0 | ran |
| wake | fs_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 14.435, errors = 0 | ran |
| wake | fs_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 15.9369, errors = 0 | ran |
| wake | fs_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 15.4364, errors = 0 | ran |
| wake | fs_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 6.86295, errors = 0 | ran |
| wake | fs_lead_3n | lead_ns = 3, served_edge = 1, wake_read_ns = 11.836, errors = 8 | ran |
| wake | fs_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 7.86091, errors = 0 | ran |
| wake | fs_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 7.36143, errors = 0 | ran |
| wake | fs_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 8.91814, errors = 0 | ran |
| wake | fs_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 8.3596, errors = 0 | ran |
| wake | fs_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 9.86044, errors = 0 | ran |
| wake | fs_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 9.36063, errors = 0 | ran |
| wake | fs_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 10.864, errors = 0 | ran |
| wake | fs_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 10.3603, errors = 0 | ran |
| wake | fs_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 11.876, errors = 0 | ran |
| wake | fs_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 11.3758, errors = 0 | ran |
| wake | fs_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 12.876, errors = 0 | ran |
| wake | fs_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 12.376, errors = 0 | ran |
| wake | sf_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 13.9666, errors = 0 | ran |
| wake | sf_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 14.9668, errors = 0 | ran |
| wake | sf_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 13.3628, errors = 0 | ran |
| wake | sf_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 14.4668, errors = 0 | ran |
| wake | sf_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 15.9668, errors = 0 | ran |
| wake | sf_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 15.4668, errors = 0 | ran |
| wake | sf_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 7.04264, errors = 0 | ran |
| wake | sf_lead_3n | lead_ns = 3, served_edge = 2, wake_read_ns = 16.4668, errors = 0 | ran |
| wake | sf_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 7.87682, errors = 0 | ran |
| wake | sf_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 7.3621, errors = 0 | ran |
| wake | sf_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 8.86242, errors = 0 | ran |
| wake | sf_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 8.35994, errors = 0 | ran |
| wake | sf_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 9.86117, errors = 0 | ran |
| wake | sf_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 9.35909, errors = 0 | ran |
| wake | sf_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 10.8603, errors = 0 | ran |
| wake | sf_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 10.3589, errors = 0 | ran |
| wake | sf_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 11.8626, errors = 0 | ran |
| wake | sf_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 11.4676, errors = 0 | ran |
| wake | sf_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 12.8627, errors = 0 | ran |
| wake | sf_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 12.3627, errors = 0 | ran |
| wake | ss_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 14.8993, errors = 0 | ran |
| wake | ss_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 15.8993, errors = 0 | ran |
| wake | ss_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 14.3041, errors = 0 | ran |
| wake | ss_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 15.3993, errors = 0 | ran |
| wake | ss_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 16.8993, errors = 0 | ran |
| wake | ss_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 16.3994, errors = 0 | ran |
| wake | ss_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 12.398, errors = 8 | ran |
| wake | ss_lead_3n | lead_ns = 3, served_edge = 2, wake_read_ns = 17.3993, errors = 0 | ran |
| wake | ss_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 8.80243, errors = 0 | ran |
| wake | ss_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 8.4065, errors = 0 | ran |
| wake | ss_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 9.804, errors = 0 | ran |
| wake | ss_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 9.30302, errors = 0 | ran |
| wake | ss_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 10.8048, errors = 0 | ran |
| wake | ss_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 10.3043, errors = 0 | ran |
| wake | ss_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 11.8044, errors = 0 | ran |
| wake | ss_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 11.3043, errors = 0 | ran |
| wake | ss_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 12.8041, errors = 0 | ran |
| wake | ss_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 12.3016, errors = 0 | ran |
| wake | ss_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 13.8041, errors = 0 | ran |
| wake | ss_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 13.3041, errors = 0 | ran |
