# SLEEP release swept over one clock period, 2026-12-25

Written by `python3 -m benches.sweeps release-sweep` at commit 135755e.

    signoff sim benches/sweeps.toml wake --corner ss,fs,sf --samples 0 -j 6 --out build/release_sweep --at lead=0.5n,1n,1.5n,2n,2.5n,3n,3.5n,4n,4.5n,5n,5.5n,6n,6.5n,7n,7.5n,8n,8.5n,9n,9.5n,10n

signoff exited 0. Its last line: Not a sign-off. Schematic of sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__buf_2, timer, sleep_footer and 11 more; runs in build/release_sweep/spec

| Bench | Run | Figures | Status |
|---|---|---|---|
| wake | fs_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 13.768, errors = 0 | ran |
| wake | fs_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 14.7684, errors = 0 | ran |
| wake | fs_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 13.2834, errors = 0 | ran |
| wake | fs_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 14.2684, errors = 0 | ran |
| wake | fs_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 15.7684, errors = 0 | ran |
| wake | fs_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 15.2684, errors = 0 | ran |
| wake | fs_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 6.78297, errors = 0 | ran |
| wake | fs_lead_3n | lead_ns = 3, served_edge = 1, wake_read_ns = 6.24091, errors = 0 | ran |
| wake | fs_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 7.783, errors = 0 | ran |
| wake | fs_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 7.24063, errors = 0 | ran |
| wake | fs_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 8.78641, errors = 0 | ran |
| wake | fs_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 8.28486, errors = 0 | ran |
| wake | fs_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 9.78323, errors = 0 | ran |
| wake | fs_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 9.28324, errors = 0 | ran |
| wake | fs_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 10.7833, errors = 0 | ran |
| wake | fs_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 10.2833, errors = 0 | ran |
| wake | fs_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 11.7833, errors = 0 | ran |
| wake | fs_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 11.2833, errors = 0 | ran |
| wake | fs_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 12.7834, errors = 0 | ran |
| wake | fs_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 12.2834, errors = 0 | ran |
| wake | sf_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 13.6649, errors = 0 | ran |
| wake | sf_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 14.6647, errors = 0 | ran |
| wake | sf_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 13.3603, errors = 0 | ran |
| wake | sf_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 14.1647, errors = 0 | ran |
| wake | sf_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 15.6647, errors = 0 | ran |
| wake | sf_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 15.1647, errors = 0 | ran |
| wake | sf_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 6.85998, errors = 0 | ran |
| wake | sf_lead_3n | lead_ns = 3, served_edge = 2, wake_read_ns = 16.1672, errors = 0 | ran |
| wake | sf_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 7.86013, errors = 0 | ran |
| wake | sf_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 7.36011, errors = 0 | ran |
| wake | sf_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 8.86061, errors = 0 | ran |
| wake | sf_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 8.36185, errors = 0 | ran |
| wake | sf_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 9.86029, errors = 0 | ran |
| wake | sf_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 9.36027, errors = 0 | ran |
| wake | sf_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 10.8605, errors = 0 | ran |
| wake | sf_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 10.3603, errors = 0 | ran |
| wake | sf_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 11.8603, errors = 0 | ran |
| wake | sf_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 11.3619, errors = 0 | ran |
| wake | sf_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 12.8603, errors = 0 | ran |
| wake | sf_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 12.3603, errors = 0 | ran |
| wake | ss_lead_0.5n | lead_ns = 0.5, served_edge = 2, wake_read_ns = 14.6243, errors = 0 | ran |
| wake | ss_lead_1.5n | lead_ns = 1.5, served_edge = 2, wake_read_ns = 15.6242, errors = 0 | ran |
| wake | ss_lead_10n | lead_ns = 10, served_edge = 1, wake_read_ns = 14.1351, errors = 0 | ran |
| wake | ss_lead_1n | lead_ns = 1, served_edge = 2, wake_read_ns = 15.1242, errors = 0 | ran |
| wake | ss_lead_2.5n | lead_ns = 2.5, served_edge = 2, wake_read_ns = 16.6242, errors = 0 | ran |
| wake | ss_lead_2n | lead_ns = 2, served_edge = 2, wake_read_ns = 16.1242, errors = 0 | ran |
| wake | ss_lead_3.5n | lead_ns = 3.5, served_edge = 1, wake_read_ns = 7.63483, errors = 0 | ran |
| wake | ss_lead_3n | lead_ns = 3, served_edge = 2, wake_read_ns = 17.1243, errors = 0 | ran |
| wake | ss_lead_4.5n | lead_ns = 4.5, served_edge = 1, wake_read_ns = 8.63496, errors = 0 | ran |
| wake | ss_lead_4n | lead_ns = 4, served_edge = 1, wake_read_ns = 8.20685, errors = 0 | ran |
| wake | ss_lead_5.5n | lead_ns = 5.5, served_edge = 1, wake_read_ns = 9.63223, errors = 0 | ran |
| wake | ss_lead_5n | lead_ns = 5, served_edge = 1, wake_read_ns = 9.13491, errors = 0 | ran |
| wake | ss_lead_6.5n | lead_ns = 6.5, served_edge = 1, wake_read_ns = 10.635, errors = 0 | ran |
| wake | ss_lead_6n | lead_ns = 6, served_edge = 1, wake_read_ns = 10.135, errors = 0 | ran |
| wake | ss_lead_7.5n | lead_ns = 7.5, served_edge = 1, wake_read_ns = 11.635, errors = 0 | ran |
| wake | ss_lead_7n | lead_ns = 7, served_edge = 1, wake_read_ns = 11.135, errors = 0 | ran |
| wake | ss_lead_8.5n | lead_ns = 8.5, served_edge = 1, wake_read_ns = 12.635, errors = 0 | ran |
| wake | ss_lead_8n | lead_ns = 8, served_edge = 1, wake_read_ns = 12.135, errors = 0 | ran |
| wake | ss_lead_9.5n | lead_ns = 9.5, served_edge = 1, wake_read_ns = 13.6351, errors = 0 | ran |
| wake | ss_lead_9n | lead_ns = 9, served_edge = 1, wake_read_ns = 13.1351, errors = 0 | ran |
