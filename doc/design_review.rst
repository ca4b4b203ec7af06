Design review
=============

The plan of the macro was reviewed before any circuit was drawn, by reviewers who saw only the specification and the plan. Each finding below names the case that failed, how badly, what was changed, and the bench, test or run that now covers it. Rows that point at a part not built yet say so, and the part stands in the pending list of the sign-off (``signoff/pending``).

The second table holds cases from a second reading of the plan and the specification, in which nothing was simulated, and cases met later on the circuits, at the crossings of the operating range and in the layout. The third table holds the findings of a reading of the plan and the first build against the work on the drawn core and the model. The fourth holds the findings of a reading of the plan's work beyond the specification (the drawn macro, the clock gate and the offset trim), with the cases met while the macro was drawn. The fifth holds the findings of a reading of the plan's second part beyond the specification (the excursion window and the ground-line pickup) that the work so far covers, with the cases met while the window was designed.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Stage 2 planned with A2 = 1.75 and D2 = 3 needs gm/Id of 18 or more at hot, low supply. That means input pairs of 150 to 490 um and 0.3 to 0.8 pF on the stage nodes, so the chain falls to 215 to 340 MHz.
     - breaks bandwidth
     - Gain split 2.4 × 1.55, D1 near 1 and D2 near 1.5, moderate inversion, and every node budgeted from the kit's capacitance per um.
     - Row bandwidth of the ``ac`` bench at every corner, ss_hot_low (ss, 1.08 V, 105 C) among them, on the extracted macro. ``make crossings`` runs it at the other crossings.
   * - DR-2
     - In power-down the clamp tied both outputs to vss while the follower gates sat at vdd through the stage-2 loads, so each follower conducted about 0.3 mA.
     - breaks pd_current
     - PMOS headers in the follower drains. The clamp ties the outputs to vss only while the amplifier is off.
     - Row pd_current of the ``pd`` bench at ff_hot.
   * - DR-3
     - Power-down switches at L of 0.3 um or more leak 20 to 50 nA/um in this kit at ff, 1.32 V, 105 C, which brings the tails alone to about 1.4 uA.
     - breaks pd_current
     - One low-leakage device in series on every path: an NMOS switch at L = 0.13 um or a PMOS header at L of 0.3 um or more.
     - Row pd_current of the ``pd`` bench at ff_hot.
   * - DR-4
     - A sequencer clocked at 100 MHz in power-down draws about 1 uA a flip-flop, and d_cosim draws no current, so the ``pd`` bench cannot see it.
     - breaks pd_current, hidden
     - Power-down current is stated with the clock stopped. The running-clock figure is a separate datasheet line.
     - Row pd_current of the ``pd`` bench at ff_hot, which holds the sequencer's synthesised netlist on the kit's extracted cells (0.67 uA of 1.19 uA). The running-clock case is now held by the project's row pd_current_clock_running of the ``pd_clock`` bench at ff_hot, with the sequencer's clock gated in power-down (WR2-2). That row reads 2.85 uA against 2 uA and stands in the pending list, because the kit's clock gate alone draws 1.66 uA with its clock running. Without the gate the macro drew 28.3 uA there.
   * - DR-5
     - A pd pulse shorter than a clock period, or one given with the clock stopped, cleared the outputs but not the slot counter, so ready could rise with the amplifier off.
     - latent
     - pd sets both synchroniser flops and holds the counter at zero asynchronously. Its release is synchronous, so every pd restarts the sequence.
     - ``seq_sim`` cases: a 5 ns pd pulse in the middle of a wake-up, and a pd pulse with the clock stopped.
   * - DR-6
     - With vdd_dig = 1.08 V and vdd = 1.32 V an active-high clamp input left a PMOS of the core's input buffer 0.24 V on, about 0.75 uA.
     - latent
     - Active-low clamp_n, so every control input of the core is low in power-down.
     - ``make crossings``: the ``pd`` bench at ff, 1.32 V, 105 C with vdd_dig at 1.188 V (row pd_current_low_dig, recorded in ``doc/crossings.md``), outside CI.
   * - DR-7
     - The noise budget left out the tail sources of each side, whose noise is differential. With them the output came to 0.75 to 0.8 mV against a 0.6 mV budget.
     - erodes margin of noise
     - Tails counted in the budget, D1 near 1 with more stage-1 current, tails sized for flicker.
     - Row noise of the ``noise`` bench at 105 C at every corner.
   * - DR-8
     - The gain formula left out the body effect of the pair. Loads sized from the plain formula give 2.63 instead of 3.0 mV/(mA/ns) at tt.
     - erodes margin of sensitivity
     - Gain taken as RL/((1+η)·Rdeg/2 + 1/gm) with η near 0.1.
     - Rows sensitivity and sensitivity_mismatch of the ``sens`` bench.
   * - DR-9
     - The input capacitance with Miller on Cgd is about 145 fF at the first sizes, so the coil resonates at 1.7 to 1.8 GHz, not above 2 GHz.
     - erodes margin of coil_resonance
     - Input capacitance budgeted from the kit's Cgd with Miller, ceiling 185 fF.
     - Row coil_resonance of the ``ac`` bench.
   * - DR-10
     - With a 1 us supply ramp the reference cannot settle within 300 ns of the ramp's start, because it needs 0.94 V, which the ramp reaches at 870 ns.
     - breaks bias_startup as benched
     - The ramp case is timed from vdd at 98% of its final value.
     - Row bias_startup of the ``bias_start`` bench.

Later cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The ``function`` bench wakes a perfectly matched core with no line signal, so outp − outn stays near 0 V through the wake-up whether or not the amplifier has settled. A slow bias node that left the stages at half current 1 us after enable would pass unseen.
     - hides a wake_settle failure
     - The wake-up is also run with fixed-seed mismatch in the whole core, and settle_mv is taken as the worst of the seeds at every corner.
     - Row wake_settle_mismatch of the project's configuration: the ``function`` bench with 10 mismatch samples at each of tt, ss_cold, ff_hot and ss_hot_low.
   * - LR-2
     - At ss, 1.08 V, 105 C the sensitivity was 2.39 mV/(mA/ns) on the schematic, against 2.25 at least, with mismatch samples down to 2.30. Against ff, 1.32 V, -40 C the spread was 1.42. Half of it came from the supply, because the drain of the beta multiplier's K device follows vdd minus the Vgs of the PMOS diode and its weak-inversion DIBL at L = 0.3u moved gm·XRS by 13% between 1.08 and 1.32 V. The rest came from the input pairs' output conductance at hot and from process.
     - erodes margin of sensitivity
     - XM1 and XM2 of the beta multiplier at L = 1u with the W/L of a stage-1 finger, and the stage-1 loads lengthened by 4%. The spread fell to 1.30. The crossing reads 2.53 on the schematic (scratch ``signoff sim`` runs) and 2.51 with the drawn leaves extracted, with mismatch samples from 2.44 (CI run of ``signoff run signoff/didt.toml``). The attempts are in the note on the gain at hot, slow, low supply.
     - Corner ss_hot_low of the sign-off configuration, for every row. Rows sensitivity_mismatch_extremes and nonlinearity_mismatch_extremes (10 samples at ss_cold, ff_hot and ss_hot_low). ``make crossings``.
   * - LR-3
     - In the first design runs the stage-2 tails had no headroom at full-scale swing at 1.08 V and 105 C (0 mV at ss, -6 mV at ff).
     - erodes margin of nonlinearity
     - None needed. A tail at the edge of triode only shunts Rdeg/2, and the nonlinearity at ss_hot_low is 0.52% of full scale with the leaves extracted (CI run of ``signoff run signoff/didt.toml``) against 2%.
     - Row nonlinearity at ss_hot_low in CI, and ``make crossings`` at ff, 1.08 V, 105 C.
   * - LF-1
     - A planted layout slip: one unit of the stage-2 input device XM1 has its drain via on the outp bus, the other side's load.
     - planted fault
     - Caught by the drawn checks of the stage-2 configuration. The patch moved with the stage-2 code to ``layout/didt_stage2.py`` (WR2-5) and is still caught (``signoff run signoff/didt_stage2.toml``, 2026-12-23).
     - ``[[fault]]`` of ``signoff/didt_stage2.toml``, fails = "lvs".

Review of the work on the drawn core and the model
--------------------------------------------------

These cases come from a reading of the specification, the plan and the first build, in which nothing was simulated but single sens runs at two crossings. MF-1 and MR-1 were met later, while the model was built.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WR-1
     - Once a leaf is drawn, its extracted layout is what every bench simulates, and LVS does not compare resistor bodies. A planted fault that patches a drawn leaf's schematic then changes nothing that is simulated, and the fault check fails.
     - breaks the fault check
     - The circuit fault that must move a figure of the model patches a netlist that stays schematic (didt_core or didt_clamp), with a large effect.
     - Until didt_core was drawn, fault ``tests/faults/core_stage2_bias_from_vcm.patch`` (stage 2's tails on vcm in didt_core) was caught by row model_agreement. Once didt_core was drawn that patch changed nothing simulated (WR2-6), and it was replaced by MF-2.
   * - WR-2
     - A pd bench that reads the sequencer's netlist from the flow bench's run finds nothing in a clean clone, because benches share no results. The kit's cell SPICE also ends in VDD and VSS pins that Liberty does not list.
     - breaks pd_current in CI
     - make builds the sequencer's gate netlist in SPICE, with its supply pins, from the RTL before the sign-off runs, as it now builds the layout.
     - ``make seq-netlist``, a prerequisite of ``make test`` like ``make layout``, runs the flow's synthesis step and writes ``build/seq/didt_seq.spice`` with VDD and VSS on every instance, which the ``pd`` bench includes. The clean-clone ``.ci/run`` of the sign-off covers it.
   * - WR-3
     - The crossings need each block's shortest bench, but only the reference had one.
     - blocks the crossings
     - Block benches ``stage1``, ``stage2``, ``follower`` and ``reference``, each loading its leaf with the rest of the macro.
     - ``make crossings`` (``doc/crossings.md``), and the one row of each leaf's analog configuration.
   * - WR-4
     - A signed model error prints negative when the model reads low, and a negative figure never meets a lone max.
     - breaks model_agreement
     - The error is printed as a magnitude.
     - The ``model`` bench (row model_agreement), and the tests of ``tests/test_model.py`` with the model above and below the transistors.
   * - MF-1
     - A planted slip in didt_core: stage 2's tails take their gate from vcm instead of nbias. The macro's sensitivity falls to 0.003 mV/(mA/ns) on the extracted leaves with the core from its schematic, while the model, whose block decks wire the leaves themselves, still predicts 2.93 (fault check of the clean-clone CI run).
     - planted fault
     - Caught by the model's agreement with the transistors (error 95075% against 5%, same run).
     - ``[[fault]]`` of ``signoff/didt.toml``, fails = "spec:model_agreement", until didt_core was drawn. Retired with WR2-6 and replaced by MF-2.
   * - MR-1
     - The plan's gain formula RL/((1+η)·Rdeg/2 + 1/gm) leaves out three terms that the model needs. The pair's gds shunts RL (the plain form read 16% and 12% high on the schematic), the rppd's small-signal resistance in the kit's model (r_ac) leaves out its contacts, 70 ohm at w = 1u, and the tail's impedance, about 20 kohm a side in stage 2 against 0.7 kohm of Rdeg/2, is worth 2% of gain (model bench at tt on the extracted leaves).
     - erodes margin of model_agreement
     - The model's stage gain includes gds, takes each resistor's r_dc, which includes the contacts, and puts the tail with its enable switch in parallel with Rdeg/2 (note on the terms of the stage gain).
     - Row model_agreement at tt, and ``make model-sweep`` (``doc/model.md``) at the three corners.
   * - WR-5
     - At ss, 1.08 V, 105 C the sens bench gave 2.39 mV/(mA/ns), with mismatch down to 2.30, and ff at 1.32 V, -40 C gave 3.40.
     - erodes margin of sensitivity
     - As LR-2.
     - As LR-2.

Review of the work beyond the specification
-------------------------------------------

WR2-1 to WR2-6 come from a reading of the specification, the plan with its section on the work beyond the specification, and the project with four leaves drawn. WR2-4 to WR2-6 were met while the whole macro was drawn, and WR2-1 to WR2-3 with the clock gate and the offset trim. Every run named below is a run of ``signoff run`` on the configuration that it names unless another command is given.

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WR2-1
     - A trim unit mirrored from nbias moves the output by about twice as much at ff_hot as at ss_cold, while the threshold offset that it trims does not, so five bits cannot give both the range at ss_cold and the residual at ff_hot.
     - breaks trim_range or trimmed_offset
     - Six magnitude bits of 0.5u/5u units, sized for the range at ss_cold. The search ends on the nearer of the two codes about zero, and the code is found at the operating temperature.
     - Rows trimmed_offset (worst 0.53 mV over 10 samples at each of tt, ss_cold, ff_hot and ss_hot_low), trim_range (least 69.3 mV, at ss_cold), sensitivity_trimmed and noise_trimmed of ``signoff/didt.toml``. The drift of a code found at 27 C is recorded by ``make trim-drift``.
   * - WR2-2
     - A plain AND of the clock with the inverted sleep makes a rising edge of its own when sleep falls while the clock is high.
     - breaks seq_bench
     - The kit's latch-based clock gate sg13g2_lgcp_1, instantiated in the RTL and kept by synthesis and routing. seq_sim releases and enters pd at 20 phases of the clock, each followed by a full wake-up against the reference model, and counts any gated clock edge in power-down.
     - Rows seq_bench and seq_reset (0 failures, 0 unknown outputs), and the seq_flow rows with the gate in the routed clock path. The same testbench counted 276 failures with a plain AND in place of the gate. The planted slip that ties the gate's enable high is caught by seq_bench (fault seq_clock_ungated_in_pd_logic). Aimed at pd_current_clock_running, it stays in the pending list while that row is unmet.
   * - WR2-3
     - Trim pins held high from a vdd_dig below vdd draw current through any gate on vdd that they drive, and an unswitched long-L mirror leaks too, which would take the power-down current at the crossings over 2 uA.
     - breaks pd_current at the crossings
     - Each trim pin enters through a NAND2 with the buffered en_amp, whose en PMOS holds its output at vdd in power-down, and every DAC path has an NMOS switch at L = 0.13 um that is off in power-down.
     - Rows pd_current (1.19 uA at ff_hot) and pd_current_clock_running with every trim pin held high, and the ff, 1.32 V, 105 C crossing with vdd_dig 10% low in ``make crossings`` (1.12 uA, ``doc/crossings.md``).
   * - WR2-4
     - The budgets of the drawn top level (coil pins 5 fF, pairs 6 fF, outputs 10 fF, nbias 30 fF) cannot be read from the macro's extraction alone, because the leaves' own extractions already hold 14.6 fF on coilp and 85 fF on nbias.
     - budgets unmeasurable as written
     - Each budget is the top level's share, the macro's net capacitance less the leaves' own on the ports that the net joins, and both numbers are printed.
     - ``scripts/wire_budget.py`` (``make wire-budget``, a step of ``make test`` that fails on a budget exceeded) with its tests in ``tests/test_wire_budget.py``. The README gives both numbers for every net.
   * - WR2-5
     - Splitting the layout script moves the code that the stage-2 layout fault patches, so the patch no longer applies. A resistor slip drawn inside a leaf reaches both the model's block decks and the macro, so model_agreement cannot see it.
     - breaks the fault check
     - The stage-2 patch moved with its code to ``layout/didt_stage2.py``. The model fault became stage 1's degeneration at a quarter length, in schematic and layout alike (MF-2).
     - LF-1 above and MF-2 below.
   * - WR2-6
     - Once didt_core is drawn, the faults that patch only ``circuit/didt_core.spice`` change nothing that is simulated, so neither is caught and the fault check fails.
     - breaks the fault check
     - A circuit fault is a slip made in the schematic and the layout alike, so LVS still matches and a row must catch it. A slip in the top-level layout alone is caught by the macro's LVS.
     - CF-1, MF-2 and LF-2 below.
   * - CF-1
     - A planted slip made in ``circuit/didt_core.spice`` and ``layout/didt_core.py`` alike: stage 2's inputs are crossed, so the sensitivity changes sign.
     - planted fault
     - Caught by row sensitivity: -2.92 mV/(mA/ns) at tt, and outside the window at all four corners (fault check of ``signoff run signoff/didt.toml --only faults``, 2026-12-23).
     - ``[[fault]]`` of ``signoff/didt.toml``, fails = "spec:sensitivity".
   * - MF-2
     - A planted slip made in ``circuit/didt_stage1.spice`` and ``layout/didt_stage1.py`` alike: stage 1's degeneration resistor at a quarter of its length. The model, whose block decks read the same extracted leaf, predicts 3.95 mV/(mA/ns) (``signoff sim signoff/didt.toml model --corner tt`` on a patched copy).
     - planted fault
     - Caught by row model_sensitivity (at most 3.75): 3.95 in the same fault check.
     - ``[[fault]]`` of ``signoff/didt.toml``, fails = "spec:model_sensitivity".
   * - LF-2
     - A planted slip in the top-level layout alone: stage 2's nbias tap is left off the trunk, so its tail gates float.
     - planted fault
     - Caught by the macro's LVS, which finds 46 nets in the layout against 45 in the schematic (``signoff run signoff/didt_core.toml``, 2026-12-23).
     - ``[[fault]]`` of ``signoff/didt_core.toml``, fails = "lvs".
   * - TL-1
     - The clamp as first drawn, with the schematic's 4u short, measured 1280 ohm from outp to outn at ss_cold against 600 ohm allowed, because the outputs sit near 0.4 V while clamped and the switches have little gate drive there.
     - breaks clamp_short
     - XMSN widened to 12u (note on the clamp short at ss_cold). It reads 326 ohm at ss_cold.
     - Row clamp_short of ``signoff/didt_clamp.toml`` at every corner.
   * - TL-2
     - The sequencer's final hold slack, 0.095 ns, was below the flow's own repair margin of 0.1 ns.
     - erodes margin of seq_hold_slack
     - The flow's hold repair margin raised to 0.15 ns. The final hold slack is 0.142 ns (``signoff sim signoff/didt.toml seq_flow``).
     - Row seq_hold_slack of ``signoff/didt.toml``.
   * - TL-3
     - The trim DAC as first drawn had PMOS switches with their bodies on vdd. At ss_hot_low the stage-1 outputs sit near 0.71 V, the switches barely turned on, and the range was 44.2 mV against 60 mV (schematic core, trim bench).
     - breaks trim_range
     - NMOS switches, driven to vdd by an inverter after each NAND2 (note on the trim DAC's range at ss, 1.08 V, 105 C).
     - Row trim_range of ``signoff/didt.toml`` at every corner.
   * - TL-4
     - The first drawn trim DAC, one row of 63 units 48 um long, could not be placed near the stage-1 pair, which had 1.2 fF of its 6 fF top-level budget left.
     - breaks the s1 wire budget
     - The pair's long run moved to Metal4 at 2 um pitch, and the DAC was redrawn 20.2 um wide to stand between stage 1 and stage 2 with its outputs under the pair's tracks (note on the trim DAC's placement). s1p holds 5.43 fF.
     - ``make wire-budget``, which also holds the DAC's load on each stage-1 output to 10 fF.
   * - TL-5
     - With the clock running in power-down, the kit's clock gate draws 1.66 uA through its own clock inverters, and the core leaks 0.51 uA, so the project's 2 uA cannot be met with this gate. Three recorded attempts on the sequencer brought the figure from 3.10 to 2.79 uA before the trim was added (note on the power-down current with the clock running).
     - misses pd_current_clock_running
     - None found within the plan. The row is printed as unmet with 2.85 uA.
     - Row pd_current_clock_running of ``signoff/didt.toml``, listed in ``signoff/pending``.
   * - LF-3
     - A planted slip in the trim DAC's layout alone: the sign switch XSN drawn onto outp, the other stage-1 output.
     - planted fault
     - Caught by the DAC's LVS, which finds an extra device terminal on outp and one missing on outn (``signoff run signoff/didt_trim.toml``).
     - ``[[fault]]`` of ``signoff/didt_trim.toml``, fails = "lvs".

Review of the excursion window and the routed sequencer
-------------------------------------------------------

WR3-2 to WR3-4 come from a reading of the specification, the plan with its second part beyond the specification, and the drawn and trimmed macro. WN-1 and WN-2 were met while the window was designed. The window is designed on its schematic and is not drawn yet, so every row that covers it on the macro stands in ``signoff/pending`` (note on the excursion window on the schematic core). No fresh review was held of the window as designed, whose input and threshold devices are split in halves rather than at their drains (WN-1).

.. list-table::
   :header-rows: 1
   :widths: 6 38 10 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - WR3-2
     - Comparator pairs sized to hold 8 fF on each s2 node give about 11 mV of offset for a comparator, and pairs sized for 2 mV put about 94 fF on s2, which takes the chain below 300 MHz at ss_cold.
     - breaks window_trip or bandwidth
     - One input pair on s2, cascoded, serving both comparators, and a threshold pair on the ladder side. The input devices put about 35 fF on each s2 node, and the chain kept 625 MHz at ss_cold with the window on the schematic core. The comparator's sigma is 7.6 to 9.9 mV at s2, not the 3 mV planned (WN-1).
     - Row window_trip_block of ``signoff/didt_window.toml`` on the schematic. Rows window_trip and window_trip_mismatch of the macro, in ``signoff/pending`` until the window is placed.
   * - WR3-3
     - Kickback judged as code 1 against code 0 would compare two different loads on s2, 3 to 5 fF apart, and read 2.5 to 4 mV on a good design.
     - breaks window_kickback on a good design
     - Code 1 against code 15 over a ramp train of ±40 mA/ns (``benches/window_kickback.sp``). It read 0.43 to 0.59 mV on the schematic core.
     - Row window_kickback, in ``signoff/pending`` until the window is placed.
   * - WR3-4
     - The routed sequencer held 64 cells and leaked 1.15 uA at ff_hot against 0.68 uA for the synthesised netlist that the power-down benches simulated, because 13 hold cells were added to meet a 0.15 ns repair margin.
     - breaks pd_current once the window is added
     - The flow repairs hold to 0.05 ns, leaves the ports unbuffered and places no CTS dummy load, and ``make`` builds the routed netlist, which the pd and pd_clock benches simulate. It holds 45 cells and draws 0.75 uA at ff_hot (note on the power-down current with the clock running).
     - Rows pd_current, pd_current_clock_running, seq_setup_slack and seq_hold_slack of ``signoff/didt.toml``.
   * - TL-5
     - Closed. The kit's latch clock gate drew 1.66 uA with the clock running in power-down.
     - missed pd_current_clock_running
     - The gate is the kit's AND of clk with run. Its shortened first pulse moves the release by at most one edge, which seq_sim's model now accepts at each of its 20 release and 20 entry phases (note on the power-down current with the clock running).
     - Row pd_current_clock_running and fault seq_clock_ungated_in_pd of ``signoff/didt.toml``, and row seq_bench.
   * - WN-1
     - With each input and threshold drain split into two cascodes, one a comparator, the cascodes' own mismatch divided the current, and the trip's sigma was 11.6 and 17.3 mV at s2 at tt.
     - breaks window_trip_mismatch
     - Each device is two halves with drains and cascodes of their own (note on the trip spread from cascodes splitting a shared drain).
     - Row window_trip_block on the schematic, and ``signoff sim signoff/didt_window.toml window --samples``.
   * - WN-2
     - The first decision stage set a flag 3.1 ns after a held step of 55 mV over the threshold at tt and 4 ns at ss_cold, so a 2 ns pulse at 1.5 times the threshold set nothing. A faster, smaller PMOS mirror then lacked headroom at ss_hot_low and tripped 50 mV early.
     - breaks window_catch and window_trip
     - A 2/0.5 um pair on 30 uA into a 3/0.2 um mirror (note on the window's decision stage). The catch read 0 wrong outcomes at every corner on the schematic core.
     - Row window_catch, in ``signoff/pending`` until the window is placed.
   * - WF-1, WF-2
     - The planted slips of the window: its threshold pair's inputs crossed in the schematic and the layout alike, and a tree switch drawn onto the wrong tap in the layout alone.
     - planted faults
     - Not built yet, because both need the window's layout.
     - ``signoff/pending`` (window_faults).

