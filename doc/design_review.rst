Design review
=============

The plan was reviewed before any block was built, a second review added five cases, a review of the first landing added six more, a review of the third landing added five, and the review of the plan to draw the whole macro added six. Each finding below is kept with the failing case it describes, how bad it would be, what we changed, and the test or run that watches it now. Where the covering test belongs to a part that is not built yet, the row says so, and the part is on the pending list in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - O1
     - The write-bitline precharge turns on while WWL is still falling, and drives a freshly written cell back through its pass gate.
     - high
     - The precharges and WEN are gated by the dummy wordline, so a precharge is on only once the wordlines are low.
     - Proof bench, every corner: ``errors_order`` counts any selected WWL above 0.1 V at 100 ps before WPRE_N falls.
   * - O2
     - WEN rises before the data register has settled, so the driver pulls the wrong write bitline for a few hundred picoseconds.
     - medium
     - D comes from rising-edge registers and WEN opens on CLKD, a replica of the registers' clock-to-output.
     - Proof bench, every corner: ``errors_order`` counts any write in which the undriven write bitline drops below VDD - 150 mV.
   * - O3
     - In 1 us of sleep the array leaks so little when cold that VVSS barely rises, so the proof never wakes from a lowered supply.
     - medium
     - Run 2 of the proof starts from the DC solution of the sleeping macro with VVSS at its clamp level.
     - Proof bench run 2 checks VVSS against its DC level at release. The planted fault tests/faults/footer_without_async.patch removes the asynchronous term of FOOTER_ON, and `make footer-fault` runs the wake bench at ss, released exactly t_WS before the edge, on the macro and on a patched copy. It is outside CI, because the fault is judged on a whole-macro transient. In runs/2026-12-26-footer-fault.md (commit 053b34c) wake_read_ns moved from 8.35 ns with no wrong bit to 12.96 ns with 8 wrong bits, and on the first form of the enable latches (runs/2026-12-26-footer-fault-enable-latches.md, commit 9efcc66) from 8.41 to 12.96 ns.
   * - O4
     - A checkerboard holds two distinct words, so address aliasing and crossed bits pass.
     - high
     - The proof first writes and reads a walking one (word k holds 1 << k).
     - Proof bench, counted in ``errors_bits``. The planted predecoder fault is not built yet and is listed.
   * - O5
     - A READY that never rises or never falls passes every row.
     - low
     - ``proof.errors`` counts READY levels after sleep entry and after wake.
     - Proof bench, ``errors_ready``.
   * - L1
     - SLEEP is sampled in two places, so READY and the clock gates can disagree, and an access can be served before the array is awake.
     - high
     - One flop, AWAKE, set by SLEEP low together with WAKE_DONE, decides READY and the clock gates.
     - ``make release-sweep`` moves SLEEP's fall over one clock period in 0.5 ns steps at ss, fs and sf with the wake bench, recorded in runs/2026-12-26-release-sweep.md on the wake latch (commit 4edb78d): every fall 4 ns or more before an edge was served at that edge and every later one at the next edge or, where WAKE_DONE was already high, at the first, with READY and Q right in all 60 runs (worst wake-to-read 17.41 ns, ss, a fall 3 ns before the edge). The same sweep on the first form of the enable latches (runs/2026-12-26-release-sweep-enable-latches.md) found a fall 3.5 ns before the edge at ss, and 3 ns at fs, that raised READY at an edge that served no read, which led to the wake latch (design notes). Proof run 2 also checks the state of the array when WAKE_DONE rises (case 4 below).
   * - L2
     - At DC nothing puts the sequencer to sleep, so the retention benches measure an awake macro.
     - high
     - RST_N clears AWAKE, so the macro resets into sleep. The hold bench holds RST_N low and the sleep bench gives one edge with SLEEP high before stopping the clock.
     - Hold and sleep benches fail unless FOOTER_ON is below 50 mV and READY is low, and they print VVSS.
   * - L3
     - The butterfly sweep pulls current into VVSS and lifts the level it is meant to measure at.
     - medium
     - The hold bench solves the macro's VVSS first and holds the swept halves' VVSS at that level.
     - Hold bench fails if the macro's VVSS moves by more than 5 mV.
   * - L4
     - The corner roles were swapped for this kit (sf has the fast NMOS and the slow PMOS).
     - medium
     - fs covers write margin and sf covers hold and read-1 leakage.
     - ``make crossings`` runs each block's shortest bench at fs and sf at -40 C, ff at 1.62 V and 100 C, and ss and ff with the passives skewed against the transistors, recorded in runs/2026-12-25-crossings.md on the logic before the clock root and the wake latch (not run again since): every block worked and no row missed there (column margin at least 335 mV with the write done, kick at most 19.3 mV, hold margin at least 524 mV, read access at most 4.00 ns, wake served at its edge with no error).
   * - L5
     - The read bench's first read has no known previous Q, so a sense amplifier that never resolves can pass.
     - medium
     - The read bench sets each SR latch to the complement of its first read.
     - Read bench fails if any Q does not switch on each read.
   * - L6
     - The promised wake setup time is never tested, because the proof releases SLEEP a full half period early.
     - low
     - Proof run 2 releases SLEEP exactly t_WS = 4 ns before the capturing edge.
     - Proof bench, every corner.
   * - L7
     - The read bench's order hides precharge recovery and the worst ground bump.
     - low
     - The read bench first reads a word that discharges every read bitline, then a word that discharges none.
     - Read bench, every corner.
   * - B1
     - CI time was underestimated two to three times.
     - medium
     - The proof's clock stops during sleep, every transient has a maximum step, and faults aim at short benches.
     - The first proof run at tt was timed, and the README gives the figure beside the CI estimate.
   * - B2
     - The sleep-ratio stretch cannot be met while the periphery stays powered.
     - low
     - A later mode with a periphery header and high-threshold PMOS in the cell and wordline drivers.
     - Sleep bench prints ``ratio_pct``; the stretch row stays unmet until that mode exists.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The routed clock tree delays the registers but not CLKD, so a clock gate can latch a stale enable or a write can land on the previous address.
     - high
     - The flow must take CLKD from a leaf of the routed clock tree, constrain it with the timer's simulated delay at each corner, and the transistor benches must then simulate the routed netlist.
     - The timer takes its clock from the logic's clock root (CLKT), one kit clkbuf_16 that clocks every register and latch, and the flow builds no tree on CLK. The constraints give CLKD the timer's delay behind that root at each corner, simulated by flow/delays.py (1.073 ns at ss, 0.611 ns at ff), and the transistor benches simulate the routed netlist (flow/flow.mk). The requests and the sleep handshake are held by latches, so no flop's clock-to-output lies between CLK and the clock gates. In the clean-clone CI run on eac17ef the flow found no violation, 0.000 ns of setup slack (the wake latch borrowing, 0.39 ns to spare, and 0.121 ns on the next path) and 0.046 ns of hold slack, and every binding transistor row passed on the routed logic.
   * - 2
     - A release of SLEEP inside the AWAKE flop's setup window makes WAKE_DONE change at the edge, and the flop can go metastable.
     - high
     - t_WS is a mandatory setup time. SLEEP may fall no later than 4 ns before the rising edge that is to serve the first access.
     - Proof run 2 releases SLEEP at exactly 4 ns. The README's port table states the rule.
   * - 3
     - ``wake_read_ns`` was taken at a favourable release phase.
     - medium
     - ``wake_read_ns`` is reported for the worst permitted release, a fall of SLEEP just too late for t_WS, which is served one period later. The bench takes each run's figure less that run's lead before its serving edge, adds t_WS and one period, and prints the worse of the two runs.
     - Proof bench, every corner.
   * - 4
     - A WAKE_DONE that rises far too early passes every row, because the proof releases SLEEP when the array is ready anyway.
     - high
     - Proof run 2 counts an error unless VVSS is within 50 mV of VSS, every read bitline within 20 mV of VDD and every write bitline within 50 mV of VDD when WAKE_DONE rises.
     - Proof bench, every corner, in ``errors_wake``.
   * - 5
     - The bitcell had no VSS port, so its NMOS bodies sat on VVSS, which a substrate tap on VSS would contradict.
     - high
     - The bitcell has a VSS port, every NMOS body is on it, and VVSS carries only sources.
     - Fixed in the schematic. The hold, sleep and proof benches simulate it, and the sizing scripts use the body bias.

Findings of the review of the first landing
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Minimum-length pfet_01v8 in the periphery leak 50 to 130 nA per um at ff and 100 C, so the sleep current was 11.4 uA against 8 uA.
     - high
     - pfet_01v8_hvt for every periphery PMOS that holds the full supply off in sleep (widened 1.43 times where it times an edge), a long channel for the timer's slow and wake stages, and pfet_01v8_hvt for the bitcell's pull-up, chosen on hold at fs and sf, write at fs and array leakage (the reasons are in ``sizing/bitcell8t.py``). The gm/ID tables cover pfet_01v8_hvt, and every size was rerun against the access, wake and write budgets.
     - Sleep bench at every corner (``sleep_current`` at ff), and the table of sleep current by block at ff and tt in runs/2026-12-25-sleep-by-block.md, on the logic before the clock root (its rerun did not finish and is in the pending list).
   * - R2
     - The periphery's leakage, which the footer does not cut, made the sleep current 85 to 97% of the awake idle current at the hot corners.
     - medium
     - R1, after which the array's share sets the ratio, and the clamp resized for the low-leakage cell (0.42/2 um), so VVSS sits at 370 mV at ff and 472 mV at fs. The ratio meets the 25% stretch at tt and ss. At ff it stays near 57%, because the logic held in reset and the timer's low-threshold wordline detectors leak as much as the sleeping array.
     - Sleep bench prints ``ratio_pct`` at every corner (the stretch row ``sleep_ratio``).
   * - R3
     - Sixteen sense amplifiers kicked VREF by 59 mV at tt and 73 mV at ff against a budget of 30 mV.
     - medium
     - VREF is decoupled by four 20 um MIM squares (about 3.2 pF) in place of one, in its own block (``vref_decap``), which the macro and the sense bench share.
     - Sense bench, a bench of the macro's configuration, with its own row ``vref_kick`` (at most 30 mV) at every corner. It prints the effective read-1 threshold (``read1_threshold_mv``) beside it.
   * - R4
     - CI took 57 to 78 minutes against an aim of 30.
     - medium
     - The operating points skip plain Newton, and the proof's step cap is 1 ns (21.4 to 16.1 minutes at tt with the same figures). No row, corner or sample was dropped. A gmin factor of 100 halved nominal hold runs but left some mismatch samples stepping past their time limit, so it was taken out. The clean-clone run took 52.5 minutes, over the 45 minutes aimed at, and the remaining cost is listed in the design notes.
     - The README's CI section gives each bench's runs and time and the wall time of the clean-clone ``.ci/run``.
   * - R5
     - The 10 ns wake stretch cannot be met by the worst permitted release at 100 MHz.
     - low
     - None for the binding row. The README gives both the worst permitted release (``wake_read_ns``) and the release exactly t_WS before the serving edge (``wake_run2_ns``).
     - Proof bench, every corner, and the release sweep.
   * - R6
     - More than six whole-macro runs at once made the kernel kill a run.
     - low
     - At most six ngspice runs at once (``signoff run -j 6``), helpers' runs included while designing.
     - CI's own ``-j 6``.

Findings of the review of the third landing
-------------------------------------------

The landing of the model, the logic's testbench, reset test and flow, and the datasheet was reviewed with a clean-clone CI run, the netlists, the traces and single-device operating points. R7 to R11 are answered with the drawn leaves.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The sleep and idle currents at tt, ss and sf are mostly the simulator's gmin, so the sleep ratio is a fair figure only at ff.
     - medium
     - The sleep and hold decks run with gmin at 1e-15 S, and both currents come from DC solutions with the clock stopped and RST_N low. The 7.8 nA left at ss in the review's trial was the settling after the two clock edges that the bench gave in sleep, not a DC current: with no edge the sleeping macro draws 0.156 nA at ss. Both operating points converge by dynamic gmin stepping at every corner.
     - Sleep bench, every corner: ``sleep.current_ua``, ``sleep.idle_ua`` and the sleep_ratio stretch row. Hold bench, every corner: ``hold.vvss_mv`` and the hold margin. Before and after in runs/2026-12-26-small-currents.md.
   * - R8
     - ``make sleep-by-block`` stalls on the present logic, so the datasheet's split by block is from the earlier logic.
     - low
     - It stalled in the operating point, not in the transient. With the blocks' supplies hung from the bench's VDD through 0 V sources, dynamic gmin stepping failed and true gmin stepping took thousands of iterations. Each block now has its own source from ground, and a run takes 35 s.
     - runs/2026-12-26-sleep-by-block.md at ff and tt, from which the datasheet's split is taken.
   * - R9
     - The crossings of the ranges last ran before the clock root, the wake latch and the request latches.
     - low
     - ``make crossings`` was run again on the design with the drawn leaves.
     - runs/2026-12-26-crossings.md.
   * - R10
     - READY dips and rings in the wake trace, and CLK undershoots at each edge, which the trapezoidal rule can cause.
     - low
     - The ringing after READY's edge went with Gear and with a 5 ps step, so the wake deck now integrates by Gear and the datasheet's wake plot comes from it. The dip before the edge, CLK's undershoot and SLEEP's overshoot stayed in every run and are the output stages' feedthrough. The proof keeps the trapezoidal rule, which moved its wake figure by 0.06 ns.
     - runs/2026-12-26-wake-method.md, and ``make wake-trace`` for the plot.
   * - R11
     - CI took 45.1 and 45.8 minutes against 45 before any leaf is drawn.
     - low
     - The proof and read decks bypass devices whose terminals have not moved and the hold deck integrates by Gear (runs/2026-12-26-solver-options.md). With the leaves drawn the sleep bench takes half its CPU from DC solutions, and the leaves' sign-offs run one simulation at a time beside the column's. See D2.
     - The README's CI section, from the clean-clone run.

Findings of the review of the drawn-macro plan
----------------------------------------------

The plan to draw the rest of the macro was reviewed before any leaf was drawn. D2 and D3 are answered with the drawn leaves, D1, D4 and D5 with the assembled macro, and D6 belongs to the 32-word bank.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The whole macro's LVS would read the typed dummy-row capacitors, and a drawn dummy row without them would run ahead of the wordlines it stands for.
     - high
     - The dummy wordlines are drawn across the sixteen columns on metal 1 with one cell's read and write gates at every pitch (layout/dummy_row.py), and the decoder lost its own copies of those gates. blocks/make_top.py writes a device-only top for LVS (smidge8t.spice) and a bench top (smidge8t_wired.spice) that adds each top-level wire's capacitance from layout/wires.csv, which layout/macro.py writes from the drawn wires.
     - signoff/macro.toml: the whole macro's LVS against the device-only top (passes) and macro_read_access on the whole extraction, 4.88 ns at ss, -40 C.
   * - D2
     - Four extracted leaves and their checks push CI past 45 minutes.
     - high
     - One proof run and one read run with every leaf extracted were timed before landing (the README's CI section). The leaves' sign-offs start while the logic is routed, the flow bench reads the build's flow run, the read stops once its last read is latched, and the sleep bench's CPU was halved by DC solutions. No row, corner or sample was dropped. With the whole macro assembled, its own sign-off runs on the sixth slot beside the leaves' while the tests run. CI still takes 59.9 minutes on 65db516 (48.8 minutes on 7620d2b before the assembly), because the macro's benches hold about 313 CPU minutes for six slots on this machine, and the miss is listed in signoff/pending.
     - The README's CI section, from the clean-clone run on 65db516, and runs/2026-12-26-ci-time.md.
   * - D3
     - The timer's row would leave out the clock root that the constraint includes.
     - high
     - The timer's row measures CLK to CLKD through the kit's clkbuf_16 root with its register and latch loads and the assembly's CLKT and CLKD wire from layout/wires.csv, both edges, against flow/constraint.sdc. The constraint is now simulated on the drawn timer and decoder.
     - The timer's configuration, ``timer.clkd_error_pct`` at ss and ff, within 5 %.
   * - D4
     - The stock flow places the logic's pins anywhere, so straight wires cannot reach them.
     - high
     - layout/macro.py plans every logic pin's x from the drawn leaves and writes flow/floorplan.tcl, which the flow's IO constraint (flow/io.tcl) places exactly. The macro script reads the pins from the routed DEF and stops with an error where a pin is off its straight wire. DIN, WEN and WPRE_N drop onto the write row, D reaches only the logic, and the timer takes SLEEP from the logic (SLEEPT).
     - layout/macro.py on every flow run in CI (make macro-layout), tests/flow/test_floorplan.py on the routed DEF, and the whole macro's LVS in signoff/macro.toml (passes).
   * - D5
     - An integrator could not power the macro from the stock grid.
     - high
     - The logic's grid (flow/pdn.tcl) and routing stop at metal 4. VDD and VSS are six metal-4 straps each, 1.6 um wide over the macro's whole height, and metal 5 is empty. The first trial found 0.48 um straps too narrow for the stock via4 and pins without directions, and both were mended.
     - The LEF check of signoff/macro.toml (passes), the test that the assembled GDS has nothing on metal 5, and the trial placement in the stock flow (runs/2026-12-26-placement-trial.md, commit 40f5dce: every strap reached, check_power_grid passes).
   * - D6
     - A 32-word proof pattern of 1 << k would alias words k and k + 16.
     - low
     - The upper sixteen words of the 32-word bank will hold ~(1 << (k - 16)).
     - The 32-word bank's proof, when it is built.

Findings of the datasheet review
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The datasheet left out three conditions: CLK stopped in sleep, Q's load, and the active power's view.
     - medium
     - Each condition is stated beside its rows.
     - The sleep, read and power benches, which run under them.
