Design review
=============

The plan was reviewed before any block was built, and a second review added five cases. Each finding below is kept with the failing case it describes, how bad it would be, what we changed, and the test or run that watches it now. Where the covering test belongs to a part that is not built yet, the row says so, and the part is on the pending list in ``signoff/pending``.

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
     - Proof bench run 2 checks VVSS against its DC level at release. The planted fault that removes the asynchronous term of FOOTER_ON is not built yet and is listed.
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
     - The release sweep over one clock period at ss and fs is a later part and is not built yet (listed). Until then, proof run 2 checks the state of the array when WAKE_DONE rises (case 4 below).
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
     - The crossings (fs and sf at -40 C) are run once outside CI in a later part, not built yet (listed).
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
     - Not built yet. The flow is a later part, and this rule is part of its description in the pending list.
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
