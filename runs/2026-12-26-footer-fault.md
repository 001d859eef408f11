# SLEEP released t_WS before the edge at ss, with and without FOOTER_ON's asynchronous term, 2026-12-26

Written by `python3 -m benches.sweeps footer-fault` at commit 053b34c.

    signoff sim benches/sweeps.toml wake --corner ss --samples 0 -j 2 --out /work/main/build/footer_fault/base

signoff exited 0. Its last line: Not a sign-off. Schematic of sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__buf_2, timer, sleep_footer and 16 more; runs in build/footer_fault/base/spec

| Bench | Run | Figures | Status |
|---|---|---|---|
| wake | ss | lead_ns = 4, served_edge = 1, wake_read_ns = 8.35107, errors = 0 | ran |

    signoff sim benches/sweeps.toml wake --corner ss --samples 0 -j 2 --out /work/main/build/footer_fault/patched_runs

signoff exited 0. Its last line: Not a sign-off. Schematic of sky130_fd_sc_hd__dfxtp_1, sky130_fd_sc_hd__buf_8, sky130_fd_sc_hd__buf_2, timer, sleep_footer and 17 more; runs in /work/main/build/footer_fault/patched_runs/spec

In a copy of the project in build/footer_fault/patched with tests/faults/footer_without_async.patch applied and its logic rebuilt:

| Bench | Run | Figures | Status |
|---|---|---|---|
| wake | ss | lead_ns = 4, served_edge = 1, wake_read_ns = 12.961, errors = 8 | ran |
