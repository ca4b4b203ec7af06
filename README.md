# di/dt monitor for IHP SG13G2

This is a hard analog macro that measures the slew of a supply current on chip, for the readout of a CMOS image sensor. The monitored supply line runs straight over a spiral pickup coil. The coil's voltage M·di/dt is amplified differentially to 3 mV per mA/ns with a bandwidth above 300 MHz, so the row-start current surge behind row-wise banding is captured with its phase intact. A small sequencer wakes the macro from power-down in a fixed order and reports ready.

The amplifier uses sg13_lv devices and rppd resistors only. A constant-gm reference biases every stage, so gm·R, and with it the gain, tracks over process, supply and temperature. A 7-bit sign-magnitude DAC on the stage-1 outputs trims the output offset, and the sequencer stops its own clock in power-down with the kit's AND gate. The whole macro, didt_core, is drawn as one cell: the six analog leaves from the kit's PCells and three kit buffers on the control pins, placed and wired by one top-level script. Every bench that instantiates the macro simulates the extraction of that cell. An excursion window, didt_window, which latches a flag when the di/dt passes a coded threshold of either sign, is designed on its schematic with its own block bench, but is not drawn yet, so it is not placed in the drawn macro and its rows stand in `signoff/pending` (note on the excursion window on the schematic core).

```
  vsup --R1--L1--> rows of the image sensor
            :  K = 0.25, M = 0.92 nH
  coilp --R2--L2-- coiln
    |                |
    Rb              Rb              to vcm, open in power-down
    |                |
  [didt_stage1 x2.45] -> [didt_stage2 x1.54] -> [didt_follower x0.85] -> outp, outn (300 fF each)
        ^          |        ^                      ^                         |
        |   [didt_trim] <- trim[6:0], sinks 0 to 63 units from s1p or s1n    [didt_clamp]
        +-------- didt_bias: constant gm, start-up, nbias, vcm ---------+
  clk, rst_n, pd -> didt_seq (AND clock gate, off in power-down) -> en_bias, en_amp, clamp_n, ready
```

## Results

The figures below come from the sign-off run of `signoff/didt.toml` that `make test` made in a clean clone on 2026-12-23 (`.ci/run`), which ran every row at every corner and then the planted faults. It ended in SIGNOFF PASS, and signoff labels every row "met", with no block left on the schematic. The benches that instantiate the macro simulate the extraction of the whole drawn didt_core (capacitance only), with its leaves, kit buffers and top-level wires. The kit cells around it (the benches' control drivers and the routed sequencer in the power-down benches) are their kit layouts extracted. The model's figures at the other corners are in `doc/model.md`. ss_hot_low is ss, 1.08 V, 105 C with wcs passives, a crossing of the operating range that the sign-off holds besides the locked corners. Mismatch rows take 10 fixed-seed samples at each corner that they name. Every row of the specification is built and met.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_low | Mismatch samples | State |
|---|---|---|---|---|---|---|---|
| function_tt, sensitivity of the macro woken by its sequencer | 2.25 to 3.75 mV/(mA/ns) | 2.92 | | | | | met |
| function | 2.25 to 3.75 mV/(mA/ns) | 2.92 | 2.76 | 2.90 | 2.51 | | met |
| wake_settle, 1 us after enable | at most 5 mV | 0.00 | 0.00 | 0.00 | 0.00 | | met |
| wake_settle_mismatch (project row) | at most 5 mV | | | | | 0.00 at every corner | met |
| ready after enable | at most 1000 ns | 692 | 692 | 692 | 692 | | met |
| sensitivity | 2.25 to 3.75 mV/(mA/ns) | 2.92 | 2.76 | 2.90 | 2.51 | | met |
| sensitivity_mismatch | 2.25 to 3.75 mV/(mA/ns) | | | | | 2.84 to 3.00 at tt | met |
| sensitivity_mismatch_extremes (project row) | 2.25 to 3.75 mV/(mA/ns) | | | | | 2.64 to 2.86 at ss_cold, 2.85 to 2.95 at ff_hot, 2.45 to 2.56 at ss_hot_low | met |
| sensitivity_trimmed (project row), trim code +63 and −63 | 2.25 to 3.75 mV/(mA/ns) | 2.91 | 2.75 | 2.88 | 2.50 | | met |
| bandwidth | at least 300 MHz | 833 | 701 | 948 | 705 | | met |
| coil_resonance | at least 1.5 GHz | 2.43 | 2.56 | 2.29 | 2.49 | | met |
| nonlinearity over ±60 mA/ns | at most 2% of full scale | 0.39 | 1.00 | 0.35 | 0.55 | | met |
| nonlinearity_mismatch | at most 2% of full scale | | | | | 0.38 to 0.51 at tt | met |
| nonlinearity_mismatch_extremes (project row) | at most 2% of full scale | | | | | 0.91 to 1.34 at ss_cold, 0.33 to 0.46 at ff_hot, 0.49 to 0.63 at ss_hot_low | met |
| noise, 1 to 300 MHz at 105 C | at most 1 mV rms | 0.36 | 0.36 | 0.36 | 0.36 | | met |
| noise_trimmed (project row), trim code +63 and −63, 105 C | at most 1 mV rms | 0.37 | 0.36 | 0.37 | 0.36 | | met |
| trimmed_offset (project row), output offset at the code found | at most 1 mV | | | | | worst 0.39 at tt, 0.25 at ss_cold, 0.53 at ff_hot, 0.35 at ss_hot_low | met |
| trim_range (project row), code +63 less code −63 | at least 60 mV | 104.0 | 69.3 | 141.0 | 96.0 | | met |
| active_power at 1.2 V, 27 C | at most 4 mW | 1.95 | 1.63 | 2.33 | 1.63 | | met |
| pd_current, clock stopped, core and routed sequencer, every trim pin high | at most 2 uA | | | 1.26 | | | met |
| pd_current_clock_running (project row), 100 MHz clock running | at most 2 uA | | | 1.26 | | | met |
| bias_stability, loop-gain margin | at least 2 dB | 6.7 | 6.4 | 6.8 | 6.5 | | met |
| bias_startup | at most 300 ns | 115 | 205 | 93 | 188 | | met |
| seq_bench, failures | 0 | 0 | | | | | met, Icarus |
| seq_reset, unknown outputs | 0 | 0 | | | | | met, Icarus |
| model_agreement, model against the transistors | at most 5% | 0.26 | | | | | met, model against the extracted macro |
| model_sensitivity, predicted from block runs | 2.25 to 3.75 mV/(mA/ns) | 2.93 | | | | | met, model from extracted block runs |
| seq_setup_slack, seq_hold_slack, slow and fast libraries, 5% derate | at least 0 ns | 3.88, 0.094 | | | | | met, OpenROAD flow |
| seq_route, detailed-route violations | 0 | 0 | | | | | met, OpenROAD flow |
| supply_rejection at 10 MHz (stretch) | at least 20 dB | | | | | 43.2 to 58.4 at tt | met |
| current_rebuild (stretch) | at most 5 mA rms | 3.80 | | | | | met, model from extracted block runs |

The same sign-off run caught the five planted faults of the configuration: stage 2's inputs crossed in the schematic and the layout alike (sensitivity -2.92 at tt), stage 1's degeneration resistor at a quarter length in both (model_sensitivity 3.95), the slot counter not cleared by pd (seq_bench, 241 failures), and the clock gate's run input tied high, once aimed at pd_current_clock_running (37.0 uA at ff_hot on the routed netlist of the patched RTL) and once at seq_bench (79 failures).

The settling figures are 0.00 mV because the differential output has stopped moving, to within about 1 uV, well before 1 us. In the first cut's schematic, one ff_hot mismatch sample of the function bench rerun with extra probes settled about 10 ns after clamp_n rose, 592 ns after enable. That probe was not repeated on the drawn macro. With mismatch the output has an offset of its own, so the bench does see the wake-up (note on wake-up settling read on a matched core, in `doc/notes/`).

Nonlinearity is given against one side of the fitted range (the fitted output at ±60 mA/ns), not against the peak-to-peak swing. The power-down figure holds the core (0.51 uA) and the routed sequencer (0.75 uA, 45 cells), with the clock stopped and every trim pin held high. The sequencer gates its own clock in power-down with the kit's AND of clk and run, so only the gate's input sees the clock, and with the 100 MHz clock left running the macro draws 1.26 uA at ff_hot. The kit's latch clock gate used before drew 1.66 uA by itself, and the macro 2.85 uA (note on the power-down current with the clock running, in `doc/notes/`).

The trim search finds a code in eight operating points of the macro and ends on the nearer of the two codes about zero. The step a code, trim_range of the run above over 126 codes, is 0.55 mV at ss_cold and 1.12 mV at ff_hot, so the residual stays within half a step, and the largest codes move the sensitivity by under 1%.

### Drawn cells

Every drawn cell has a configuration of kind analog of its own, with one row on that block alone. A leaf's block bench loads the leaf with the rest of the macro, from the core's schematic with the other leaves as schematics, and the macro's bench loads didt_core with 300 fF on each output. The trim DAC's bench drives two loads like stage 1's from the real reference. The benches' control drivers are the kit's buffer layout extracted in every configuration. `signoff run` of each of the seven configurations of drawn cells, whole, ended in SIGNOFF PASS in the same CI run, with zero DRC errors and an LVS match. `signoff/didt_window.toml` holds the window's block row, its trip at code 8 from a source of stage 2's output resistance, which was met on the schematic at 111 to 120 mV against 78 to 136 mV. It ends in SIGNOFF OPEN, because the cell has no layout yet and its DRC, LVS and extraction stand in `signoff/pending`.

| Cell | Area (um2) | Wiring (fF) | Row | Limit | Range over tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| didt_core | 9500 | 770 | core_gain, coil pins to outputs at 10 MHz | 2.44 to 4.07 | 3.01 to 3.18 |
| didt_bias | 2068 | 169 | reference_unit, current of one tail unit | 10 to 50 uA | 15.5 to 40.4 uA |
| didt_stage1 | 1624 | 184 | stage1_gain, loaded by stage 2 | 2.0 to 2.9 | 2.37 to 2.46 |
| didt_trim | 601 | 118 | trim_full_scale, current at code ±63 into stage-1 loads | 22.4 to 110 uA | 24.2 to 62.2 uA |
| didt_stage2 | 710 | 75 | stage2_gain, loaded by the followers | 1.3 to 1.8 | 1.50 to 1.54 |
| didt_follower | 733 | 65 | follower_gain into 300 fF | 0.78 to 0.95 | 0.84 to 0.85 |
| didt_clamp | 97 | 14 | clamp_short, outp to outn with clamp_n low | at most 600 ohm | 98 to 326 ohm |

The limits of core_gain are the specification's sensitivity window over the coil's M of 0.922 nH. The limit of clamp_short is the two followers' output resistance in series (2 × 300 ohm), so the clamp takes at least half of a differential drive. The limits of trim_full_scale are ±33 mV at ss_cold and 2 mV a code at ff_hot, both at the stage-1 node's transfer to the output. didt_core's configuration also checks its LEF, and catches a planted slip in the top-level layout alone, stage 2's nbias tap left off the trunk (`tests/faults/core_layout_stage2_nbias_open.patch`), by LVS. The stage-2 layout slip of `signoff/didt_stage2.toml` and the trim DAC's sign switch drawn onto the other stage-1 output (`tests/faults/layout_trim_sign_to_outp.patch`, `signoff/didt_trim.toml`) are caught there in the same way.

### Top-level wiring

Each wire budget is the top level's own share of a net, its capacitance in the macro's extraction less the leaves' own extracted capacitance on the ports that it joins. `make wire-budget`, a step of `make test`, extracts didt_core and the six leaves with `signoff extract` and prints both numbers (work tree, 2026-12-23):

| Net | Macro (fF) | Leaves' own (fF) | Top level (fF) | Budget (fF) |
|---|---|---|---|---|
| coilp | 19.06 | 14.65 | 4.41 | 5 |
| coiln | 18.49 | 15.54 | 2.95 | 5 |
| s1p | 21.23 | 15.75 | 5.48 | 6 |
| s1n | 22.90 | 17.42 | 5.48 | 6 |
| s2p | 10.94 | 8.42 | 2.52 | 6 |
| s2n | 10.72 | 8.10 | 2.62 | 6 |
| outp | 19.08 | 16.65 | 2.43 | 10 |
| outn | 19.59 | 17.11 | 2.47 | 10 |
| nbias | 145.01 | 129.24 | 15.77 | 30 |

The trim DAC's load on each stage-1 output is its own capacitance on the port plus the net's whole top-level share, because the extraction does not tell the DAC's via stacks from the pair's own wires:

| Stage-1 output | DAC's own (fF) | Top level (fF) | DAC load (fF) | Budget (fF) |
|---|---|---|---|---|
| s1p | 0.47 | 5.48 | 5.95 | 10 |
| s1n | 0.51 | 5.48 | 5.99 | 10 |

The top-level wiring costs about 5% of bandwidth and under 1% of coil resonance against the extracted leaves in the core's schematic, and moves sensitivity, noise and nonlinearity by 0.3% or less (`doc/extraction.md`).

### Other records

Each is made by its own make target outside CI and names its runs:
- `doc/crossings.md`: the block benches and the whole-macro sens, ac, linearity, noise, bias_start and pd benches at the crossings of the operating range (`make crossings`), the pd bench with every trim pin held high from a vdd_dig 10% below vdd among them, which reads 1.12 uA. No entry missed.
- `doc/extraction.md`: bandwidth, coil resonance, sensitivity, noise and nonlinearity at each corner, on the schematic, with the leaves extracted in the core's schematic, and with the whole macro extracted (`make extraction-table`). Against the schematic, the drawn macro loses about 20% of bandwidth and 4 to 7% of coil resonance, and the other figures move by 2.1% or less but nonlinearity at ss_hot_low (-4.7%).
- `doc/img/didt_core_layout.png`: the drawn macro with its pins named (`make layout-png`).
- `doc/model.md`: the model against the transistors at tt, ss_cold and ff_hot (`make model-sweep`, about 7 minutes).
- `doc/mismatch.md`: sens, linearity, the wake-up's final offset and the trim search over 100 fixed-seed samples at tt (`make mismatch`, about an hour on 3 cores). Every sample meets its row. The untrimmed output offset has a sigma of 5.9 mV, and the trim leaves at most 0.43 mV.
- `doc/trim_drift.md`: the output's move when a trim code found at 27 C is held at −40 C and 105 C, over 10 fixed-seed samples at tt on the extracted macro (`make trim-drift`). A code found at 27 C no longer cancels the offset at another temperature, because both the untrimmed offset and the step move with temperature: over these 10 samples a held code moved the output by up to 1.42 mV, and a larger population moves further.

The datasheet, `doc/datasheet.md`, holds the ports and pins, the wake-up timing, every row with its run, the power-down currents and the model, with curves that `make plots` remakes on the drawn macro.

## Model

`model/didt_model.py` holds the model as equations. The coil gives M·di/dt with M = K·√(L1·L2), read from `benches/coil.spice`, and is loaded by the input resistance and capacitance of stage 1. Each gain stage is gm·RL / (1 + (gm + gmb)·Rs + (RL + Rs)·gds), with Rs half the degeneration resistor in parallel with the tail, and the followers are gm / (gm + gmb + gds + gds of the load). Each stage has one pole at the bandwidth of its block response. The untrimmed offset of each stage is summed in power through the gains, and the output noise is the chain's input-referred noise times the model's transfer.

The `model` bench (`scripts/model_bench.py`) takes every parameter at its corner from block runs. Its decks (`model/`) wire the leaves directly, each loaded by the next, and not through didt_core. They read gm, gmb, gds and the rppd resistances at the operating point, the AC response of each stage, the input admittance, .noise at 105 C with the sparse solver, and eight fixed-seed DC samples with the kit's mismatch sections for the offset. The same command runs the sens deck through the drawn didt_core and prints the model's error against it. A slip drawn inside a leaf reaches the block decks and the macro alike, so it moves the model's own figure: the planted slip `tests/faults/core_stage1_degeneration_quarter.patch`, stage 1's degeneration resistor at a quarter length in the schematic and the layout, gives 3.95 mV/(mA/ns) and is caught by model_sensitivity (run above). The block decks add the top level's own capacitance on each net of the chain, read from the drawn macro's extraction in the same netlist as in `make wire-budget`. The model also predicts the trim step from the DAC's unit current at full code, the stage-1 output node's resistance and the gains after it, and with it the range and the residual bound of half a step. At tt it gives a range of 104.3 mV against 104.0 mV from the trim bench. The current is rebuilt in Python by integrating the model's output, with noise at 105 C and a drawn offset, untrimmed or at the trimmed residual. The offset is averaged over the 200 ns before each step and subtracted, so the trim leaves the rebuild's error unchanged. Most of the 3.8 mA rms error at tt (`doc/model.md`) is the model chain's delay of about 0.4 ns through the 2 ns edges, not noise.

## Sequencer

didt_seq (`rtl/didt_seq.sv`) runs in the function bench through ngspice's d_cosim with Icarus, and its own self-checking testbench runs in Icarus (`seq_sim` bench). It stops its own clock at the root in power-down with the kit's AND gate sg13g2_and2_1 of clk and run, instantiated in the RTL, so both Icarus builds compile the kit's Verilog cell models from `$PDK_ROOT` and fail if they are missing. The `seq_flow` bench (`scripts/seq_flow.py`) takes it through the kit's stock OpenROAD flow (`flow/`) with the slow and fast libraries and a 5% derate, and reads the worst slack at each corner and the detailed router's violations from the flow's reports. `make seq-netlist` runs the same flow from the RTL to the routed netlist in `build/seq` and writes it as a SPICE subcircuit on the kit's standard cells, each instance with its VDD and VSS pins and fill left out (`scripts/seq_netlist.py`), so that the pd and pd_clock benches simulate the routed sequencer on transistors. The seq_flow bench also requires the routed netlist to hold exactly one AND gate with one input on the clock port, the other on run and its output driving the flops' clock tree. A release while clk is high lets the AND pass a shortened first pulse, so the testbench's reference model takes the release on either of two clock edges and is exact from there on (note on the power-down current with the clock running). A planted slip in the RTL, the slot counter not cleared by pd (`tests/faults/seq_counter_kept_on_pd.patch`), is caught by seq_bench. A second, the gate's enable tied high (`tests/faults/seq_clock_ungated_in_pd.patch`), is caught by pd_current_clock_running on the routed netlist rebuilt from the patched RTL and also shows in the testbench as edges of the gated clock in power-down.

## Layout

![The drawn macro](doc/img/didt_core_layout.png)

One KLayout script a block under `layout/` draws each leaf from the kit's SG13_dev PCells (nmos, pmos, rppd, ptap1, ntap1) with straight Metal1 and Metal2, on the helpers of `layout/primitives.py`, and labels every port on metal in the leaf's top cell. The matching that each block needs is drawn as follows:
- The input pairs of both stages are interleaved two-finger units in one row, with a dummy at each end (stage 1 ABBA, stage 2 ABAB so that both outputs see the same drain area).
- Every tail and follower load is a row of units of the unit diode's shape (5u/1u, one finger), interleaved between the sides, with dummies at the ends.
- The loads and the degeneration resistor of each stage stand side by side in one orientation between two dummy resistors.
- The beta multiplier is one row D XM2 XM2 XM1 XM2 XM2 D, so the 1:4 devices share a centroid, and the PMOS mirror units are one row in one NWell with XMPA and XMPB in the middle.
- The follower pair sits side by side in one orientation with dummies, and the two PMOS headers share an NWell.
- The clamp's short is drawn as two single-finger halves of each device with outp on the west strip of every half, so both outputs see the same junctions, and its two ties to vss mirror each other.
- The trim DAC's 63 units stand in three rows with a dummy at each row end. Rows A and C hold the same bits column by column, mirrored about the centre, and row B holds bit 0 in its middle, so every bit's centroid falls on the array's centre and bits 2 to 5 spread over the whole array. Its two sign switches sit mirror-symmetric on each side of bit 0.

`layout/didt_core.py` places the six leaves and three sg13g2_buf_1 cells from the kit's standard-cell GDS and wires them with straight Metal3 and Metal4 over the leaves, reading every port from the leaves' labels. The signal row runs from the coil pins on the west edge through stage 1, the trim DAC, stage 2, the followers and the clamp to the outputs on the east edge, and the reference sits under it. The stage-1 pair crosses the DAC on Metal4 right over its two outputs, which it reaches by via stacks alone, and the trim pins leave the DAC northwards on Metal4. Each differential pair runs side by side with equal lengths and the same vias, the shorter wire taking a detour for the difference. nbias is one Metal3 trunk under the signal row, at least 1.8 um from any pair wire. vdd and vss are Metal5 bands that every block taps, with under 4 mV of drop at 2 mA by hand from the kit's sheet resistance. The outline is 156.05 × 60.88 um (9500 um2, within the 10,000 um2 of the plan).

| Pin | Edge | Metal | Position (um) |
|---|---|---|---|
| vdd | west | Metal5 | y 51.34 to 58.34 and y 0 to 3.40 |
| vss | west | Metal5 | y 21.44 to 30.44 |
| coilp | west | Metal3 | y 48.94 |
| coiln | west | Metal3 | y 47.44 |
| outp | east | Metal3 | y 35.84 |
| outn | east | Metal3 | y 37.34 |
| en_bias | south | Metal3 | x 133.91 |
| en_amp | south | Metal3 | x 135.83 |
| clamp_n | south | Metal3 | x 137.75 |
| trim0 to trim6 | north | Metal4 | x 55.53 to 69.93, 2.4 apart |

`make lef` writes the macro's abstract, `build/lef/didt_core.lef` (CLASS BLOCK, SIZE 156.050 BY 60.880, its sixteen pins and the obstructions of all other metal), with Magic's `lef write` from the GDS. `scripts/core_lef.tcl` gives every pin its direction and use from one pin table and fails on a label that the table lacks or a pin that is not drawn. The excursion window's pins stand in the table as a separate list that is required once the layout draws them. signoff's lef check of `signoff/didt_core.toml` holds it to the layout.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sequencer for ngspice's d_cosim, places and routes it into `build/seq/didt_seq.spice`, draws the leaves and the macro into `build/gds/`, then runs the main job: the whole macro woken by its sequencer at tt (`signoff sim signoff/didt.toml function --corner tt`) |
| `make test` | what CI runs: the unit tests and the wire budgets, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make seq-netlist` | runs the sequencer through the flow to its routed netlist and writes that as SPICE on the kit's standard cells |
| `make layout` | draws didt_bias, didt_stage1, didt_stage2, didt_follower, didt_clamp and didt_trim from the kit's PCells, then the macro didt_core (`layout/`) |
| `make lef` | writes the abstract of didt_core with Magic (`scripts/core_lef.tcl`) |
| `make wire-budget` | extracts didt_core and its leaves and prints each budgeted net's top-level share (`scripts/wire_budget.py`), failing on a budget exceeded |
| `make crossings` | runs the block benches and the main benches at the crossings of the operating range and writes `doc/crossings.md` (outside CI, about 4 minutes) |
| `make extraction-table` | writes `doc/extraction.md`, schematic, extracted leaves and extracted macro (outside CI, about 8 minutes) |
| `make layout-png` | remakes `doc/img/didt_core_layout.png` with KLayout's renderer |
| `make plots` | remakes the datasheet curves in `doc/img/` from `signoff sim` runs, the model's row-start record among them |
| `make model-sweep` | runs the `model` bench and the ac, noise, sens and trim benches at tt, ss_cold and ff_hot and writes `doc/model.md` (outside CI, about 7 minutes) |
| `make mismatch` | runs 100 fixed-seed mismatch samples of the sens, linearity, function and trim benches at tt and writes `doc/mismatch.md` (outside CI) |
| `make trim-drift` | holds the trim code found at 27 C over 10 fixed-seed samples at -40 C and 105 C and writes `doc/trim_drift.md` (outside CI) |

One bench at one corner is run with `signoff sim signoff/didt.toml BENCH --corner tt`, and one cell's drawn checks with `signoff run signoff/didt_core.toml --only drc,lvs,pex`.

## Tools

The project needs:
- `signoff`, the sign-off command of this project. It runs every bench at the locked corners and holds each figure to the specification's rows, and for a drawn cell runs DRC, LVS, extraction and the LEF check. Only a last line of SIGNOFF PASS is signed off. `make test` runs `signoff/didt.toml` first and the configurations of the cells after it in the order of their names, so each verdict stands on the last line of its own run and the last signoff line that CI prints is SIGNOFF OPEN didt_window, followed by the pending list. The whole of `.ci/run` took about 19 minutes on 8 cores.
- ngspice 45 with d_cosim and the Icarus shim (ivlng), and Icarus Verilog 13.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` when PDK_ROOT is unset), with its models compiled for ngspice and its KLayout PCell library.
- KLayout 0.30 to draw the leaves and the macro, Magic for the macro's LEF, and Magic and Netgen, which signoff runs for extraction and LVS.
- Yosys and OpenROAD with OpenROAD-flow-scripts and its ihp-sg13g2 platform (`$FLOW_HOME`, `/opt/orfs/flow` when unset), and GNU time, which the flow uses.
- Python 3 with pytest and numpy (the model and its bench), and matplotlib for `make plots` only.

`.ci/run` installs pytest, numpy, make, patch and GNU time where they are missing, checks that the other tools and the flow's platform are present, and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and `didt_core.spice`, which holds the hierarchy and the control buffers |
| `layout/` | one KLayout script a drawn block, the shared drawing helpers (`primitives.py`) and the top level (`didt_core.py`) |
| `rtl/` | the sequencer `didt_seq` in SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow design: `config.mk`, the SDC with the 100 MHz clock, and the flow's hooks |
| `benches/` | the ngspice decks (the block benches stage1, stage2, follower and reference among them), the coil model, the sequencer's Icarus testbench, and the linearity fit |
| `model/` | the model's equations (`didt_model.py`) and the decks of its block runs |
| `scripts/` | the model's command bench and its sweep, the trim search bench and its drift record, the sequencer's command benches (`seq_sim`, `seq_flow`) and its netlist writer, the macro's LEF script and wire-budget reader, the datasheet plots, the layout picture and the generators of `doc/crossings.md`, `doc/extraction.md` and `doc/mismatch.md` |
| `signoff/` | the sign-off configuration of the macro, one analog configuration for each drawn cell, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which includes the sign-off configuration and is not run in CI |
| `tests/` | unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, block notes, the design review and the notes on design failures |
