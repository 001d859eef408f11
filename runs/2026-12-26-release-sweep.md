# SLEEP release swept over one clock period, 2026-12-26

Written by `python3 -m benches.sweeps release-sweep` at commit 4edb78d.

    signoff sim benches/sweeps.toml wake --corner ss,fs,sf --samples 0 -j 4 --out build/release_sweep --at lead=0.5n,1n,1.5n,2n,2.5n,3n,3.5n,4n,4.5n,5n,5.5n,6n,6.5n,7n,7.5n,8n,8.5n,9n,9.5n,10n

signoff exited 0. Its last line: Not a sign-off. Schematic of sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__buf_2, timer, sleep_footer and 16 more; runs in build/release_sweep/spec

| Bench | Run | Figures | Status |
|---|---|---|---|
| wake | fs_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 13.9445, errors = 0 | ran |
| wake | fs_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 14.9452, errors = 0 | ran |
| wake | fs_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 13.2958, errors = 0 | ran |
| wake | fs_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 14.4452, errors = 0 | ran |
| wake | fs_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 15.9451, errors = 0 | ran |
| wake | fs_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 15.4452, errors = 0 | ran |
| wake | fs_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 6.99061, errors = 0 | ran |
| wake | fs_lead_3n | lead_ns = 3, served_edge = 1, wake_read_ns = 6.46208, errors = 0 | ran |
| wake | fs_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 7.79444, errors = 0 | ran |
| wake | fs_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 7.29372, errors = 0 | ran |
| wake | fs_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 8.79407, errors = 0 | ran |
| wake | fs_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 8.29449, errors = 0 | ran |
| wake | fs_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 9.79509, errors = 0 | ran |
| wake | fs_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 9.29484, errors = 0 | ran |
| wake | fs_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 10.7944, errors = 0 | ran |
| wake | fs_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 10.2953, errors = 0 | ran |
| wake | fs_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 11.7958, errors = 0 | ran |
| wake | fs_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 11.2966, errors = 0 | ran |
| wake | fs_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 12.7958, errors = 0 | ran |
| wake | fs_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 12.2958, errors = 0 | ran |
| wake | sf_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 13.8753, errors = 0 | ran |
| wake | sf_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 14.9891, errors = 0 | ran |
| wake | sf_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 13.5224, errors = 0 | ran |
| wake | sf_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 14.4891, errors = 0 | ran |
| wake | sf_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 15.9891, errors = 0 | ran |
| wake | sf_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 15.4891, errors = 0 | ran |
| wake | sf_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 6.98934, errors = 0 | ran |
| wake | sf_lead_3n | lead_ns = 3, served_edge = 2, wake_read_ns = 16.489, errors = 0 | ran |
| wake | sf_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 7.85799, errors = 0 | ran |
| wake | sf_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 7.52197, errors = 0 | ran |
| wake | sf_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 9.02127, errors = 0 | ran |
| wake | sf_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 8.52447, errors = 0 | ran |
| wake | sf_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 10.0107, errors = 0 | ran |
| wake | sf_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 9.52214, errors = 0 | ran |
| wake | sf_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 11.022, errors = 0 | ran |
| wake | sf_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 10.522, errors = 0 | ran |
| wake | sf_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 12.0224, errors = 0 | ran |
| wake | sf_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 11.4145, errors = 0 | ran |
| wake | sf_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 13.0224, errors = 0 | ran |
| wake | sf_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 12.5224, errors = 0 | ran |
| wake | ss_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 14.9056, errors = 0 | ran |
| wake | ss_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 15.9054, errors = 0 | ran |
| wake | ss_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 14.3202, errors = 0 | ran |
| wake | ss_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 15.4054, errors = 0 | ran |
| wake | ss_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 16.9054, errors = 0 | ran |
| wake | ss_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 16.4054, errors = 0 | ran |
| wake | ss_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 7.81539, errors = 0 | ran |
| wake | ss_lead_3n | lead_ns = 3, served_edge = 2, wake_read_ns = 17.4054, errors = 0 | ran |
| wake | ss_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 8.81809, errors = 0 | ran |
| wake | ss_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 8.35107, errors = 0 | ran |
| wake | ss_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 9.81989, errors = 0 | ran |
| wake | ss_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 9.3193, errors = 0 | ran |
| wake | ss_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 10.8205, errors = 0 | ran |
| wake | ss_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 10.32, errors = 0 | ran |
| wake | ss_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 11.8199, errors = 0 | ran |
| wake | ss_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 11.32, errors = 0 | ran |
| wake | ss_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 12.8179, errors = 0 | ran |
| wake | ss_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 12.318, errors = 0 | ran |
| wake | ss_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 13.8202, errors = 0 | ran |
| wake | ss_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 13.3189, errors = 0 | ran |
