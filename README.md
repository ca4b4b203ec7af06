# di/dt monitor for IHP SG13G2

This is a hard analog macro that measures the slew of a supply current on chip, for the readout of a CMOS image sensor. The monitored supply line runs straight over a spiral pickup coil. The coil's voltage M·di/dt is amplified differentially to 3 mV per mA/ns with a bandwidth above 300 MHz, so the row-start current surge behind row-wise banding is captured with its phase intact. A small sequencer wakes the macro from power-down in a fixed order and reports ready.

The amplifier uses sg13_lv devices and rppd resistors only. A constant-gm reference biases every stage, so gm·R, and with it the gain, tracks over process, supply and temperature. The reference, both gain stages and the followers are drawn from the kit's PCells and simulated from their extracted layouts.

```
  vsup --R1--L1--> rows of the image sensor
            :  K = 0.25, M = 0.92 nH
  coilp --R2--L2-- coiln
    |                |
    Rb              Rb              to vcm, open in power-down
    |                |
  [didt_stage1 x2.45] -> [didt_stage2 x1.54] -> [didt_follower x0.85] -> outp, outn (300 fF each)
        ^                   ^                      ^                         |
        +-------- didt_bias: constant gm, start-up, nbias, vcm ---------+ [didt_clamp]
  clk, rst_n, pd -> didt_seq -> en_bias, en_amp, clamp_n, ready
```

## Results

The figures below come from `signoff run signoff/didt.toml`, the run that `make test` makes, in a clean clone on 2026-12-23. In that run every row was met, the three planted faults of the configuration were caught, and it ended in SIGNOFF PASS didt, as did the four configurations of the drawn leaves. didt_bias, didt_stage1, didt_stage2 and didt_follower are their extracted layouts (capacitance only). didt_clamp, the kit's control buffers and the wires between blocks in didt_core stay schematic, with junction areas and estimated wire loads, so signoff labels each row "on the schematic". The model's figures at the other corners are in `doc/model.md`. ss_hot_low is ss, 1.08 V, 105 C with wcs passives, a crossing of the operating range that the sign-off holds besides the locked corners. Mismatch rows take 10 fixed-seed samples at each corner that they name. Every row of the specification is built, and `signoff/pending` is empty.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_low | Mismatch samples | State |
|---|---|---|---|---|---|---|---|
| function_tt, sensitivity of the macro woken by its sequencer | 2.25 to 3.75 mV/(mA/ns) | 2.92 | | | | | met, extracted |
| function | 2.25 to 3.75 mV/(mA/ns) | 2.92 | 2.76 | 2.90 | 2.51 | | met, extracted |
| wake_settle, 1 us after enable | at most 5 mV | 0.00 | 0.00 | 0.00 | 0.00 | | met, extracted |
| wake_settle_mismatch (project row) | at most 5 mV | | | | | 0.00 at every corner | met, extracted |
| ready after enable | at most 1000 ns | 692 | 692 | 692 | 692 | | met, extracted |
| sensitivity | 2.25 to 3.75 mV/(mA/ns) | 2.92 | 2.76 | 2.90 | 2.51 | | met, extracted |
| sensitivity_mismatch | 2.25 to 3.75 mV/(mA/ns) | | | | | 2.83 to 2.99 at tt | met, extracted |
| sensitivity_mismatch_extremes (project row) | 2.25 to 3.75 mV/(mA/ns) | | | | | 2.63 to 2.88 at ss_cold, 2.84 to 2.94 at ff_hot, 2.44 to 2.55 at ss_hot_low | met, extracted |
| bandwidth | at least 300 MHz | 833 | 697 | 982 | 701 | | met, extracted |
| coil_resonance | at least 1.5 GHz | 2.41 | 2.54 | 2.27 | 2.48 | | met, extracted |
| nonlinearity over ±60 mA/ns | at most 2% of full scale | 0.39 | 0.99 | 0.35 | 0.52 | | met, extracted |
| nonlinearity_mismatch | at most 2% of full scale | | | | | 0.37 to 0.52 at tt | met, extracted |
| nonlinearity_mismatch_extremes (project row) | at most 2% of full scale | | | | | 0.96 to 1.45 at ss_cold, 0.37 to 0.49 at ff_hot, 0.53 to 0.81 at ss_hot_low | met, extracted |
| noise, 1 to 300 MHz at 105 C | at most 1 mV rms | 0.36 | 0.36 | 0.36 | 0.36 | | met, extracted |
| active_power at 1.2 V, 27 C | at most 4 mW | 1.95 | 1.63 | 2.33 | 1.63 | | met, extracted |
| pd_current, clock stopped, core and sequencer | at most 2 uA | | | 1.31 | | | met, extracted core, synthesised sequencer |
| bias_stability, loop-gain margin | at least 2 dB | 6.7 | 6.4 | 6.8 | 6.5 | | met, extracted |
| bias_startup | at most 300 ns | 115 | 205 | 93 | 187 | | met, extracted |
| seq_bench, failures | 0 | 0 | | | | | met, Icarus |
| seq_reset, unknown outputs | 0 | 0 | | | | | met, Icarus |
| model_agreement, model against the transistors | at most 5% | 0.26 | | | | | met, model against extracted |
| model_sensitivity, predicted from block runs | 2.25 to 3.75 mV/(mA/ns) | 2.93 | | | | | met, model from extracted block runs |
| seq_setup_slack, seq_hold_slack, slow and fast libraries, 5% derate | at least 0 ns | 3.73, 0.095 | | | | | met, OpenROAD flow |
| seq_route, detailed-route violations | 0 | 0 | | | | | met, OpenROAD flow |
| supply_rejection at 10 MHz (stretch) | at least 20 dB | | | | | 40.2 to 61.5 at tt | met, extracted |
| current_rebuild (stretch) | at most 5 mA rms | 3.79 | | | | | met, model |

The settling figures are 0.00 mV because the differential output has stopped moving, to the solver's resolution, well before 1 us. In the first cut's schematic, one ff_hot mismatch sample of the function bench rerun with extra probes settled about 10 ns after clamp_n rose, 592 ns after enable. That probe was not repeated on the extracted leaves. With mismatch the output has an offset of its own, so the bench does see the wake-up (note on wake-up settling read on a matched core, in `doc/notes/`).

Nonlinearity is given against one side of the fitted range (the fitted output at ±60 mA/ns), not against the peak-to-peak swing. The power-down figure holds the core (0.45 uA) and the synthesised sequencer on the kit's cell SPICE (0.86 uA), with the clock stopped. With the 100 MHz clock left running the sequencer draws 25.5 uA more, a line of its own in the datasheet.

Each drawn leaf also has a configuration of kind analog of its own (`signoff/didt_bias.toml`, `didt_stage1.toml`, `didt_stage2.toml`, `didt_follower.toml`), in which `signoff run` found zero DRC errors and an LVS match in the same CI run, and one row on that block alone from its block bench, which loads the leaf with the rest of the macro (the other leaves as schematics):

| Leaf | Area (um2) | Wiring (fF) | Row | Limit | Range over tt, ss_cold, ff_hot |
|---|---|---|---|---|---|
| didt_bias | 2068 | 169 | reference_unit, current of one tail unit | 10 to 50 uA | 15.5 to 40.4 uA |
| didt_stage1 | 1624 | 184 | stage1_gain, loaded by stage 2 | 2.0 to 2.9 | 2.37 to 2.46 |
| didt_stage2 | 710 | 75 | stage2_gain, loaded by the followers | 1.3 to 1.8 | 1.50 to 1.54 |
| didt_follower | 733 | 65 | follower_gain into 300 fF | 0.78 to 0.95 | 0.84 to 0.85 |

Other records, each made by its own make target outside CI and naming its runs:
- `doc/crossings.md`: the block benches and the whole-macro sens, ac, linearity, noise, bias_start and pd benches at the crossings of the operating range (`make crossings`). No entry missed.
- `doc/extraction.md`: bandwidth, coil resonance, sensitivity, noise and nonlinearity at each corner, schematic against extracted (`make extraction-table`). Extraction cost about 14% of bandwidth and 4 to 6% of coil resonance, and moved the other figures by 1% or less but nonlinearity at ss_hot_low.
- `doc/img/didt_core_layout.png`: the four drawn leaves (`make layout-png`).
- `doc/model.md`: the model against the transistors at tt, ss_cold and ff_hot (`make model-sweep`, about 3 minutes). Stage gains agree within 0.1%, sensitivity within 0.5%, bandwidth within 7% and noise within 2%. The offset sigma of eight samples reads 17 to 24% below that of the sens bench's ten, about the spread that so few samples allow.

- `doc/mismatch.md`: sens, linearity and the wake-up's final offset over 100 fixed-seed samples at tt (`make mismatch`, about 45 minutes). Every sample meets its row, and the untrimmed output offset has a sigma of 6.5 mV.

The datasheet, `doc/datasheet.md`, holds the ports, the wake-up timing, every row with its run, the power-down currents and the model, with curves that `make plots` remakes on the extracted leaves.

## Model

`model/didt_model.py` holds the model as equations. The coil gives M·di/dt with M = K·√(L1·L2), read from `benches/coil.spice`, and is loaded by the input resistance and capacitance of stage 1. Each gain stage is gm·RL / (1 + (gm + gmb)·Rs + (RL + Rs)·gds), with Rs half the degeneration resistor in parallel with the tail, and the followers are gm / (gm + gmb + gds + gds of the load). Each stage has one pole at the bandwidth of its block response. The untrimmed offset of each stage is summed in power through the gains, and the output noise is the chain's input-referred noise times the model's transfer.

The `model` bench (`scripts/model_bench.py`) takes every parameter at its corner from block runs. Its decks (`model/`) wire the leaves directly, each loaded by the next, and not through didt_core. They read gm, gmb, gds and the rppd resistances at the operating point, the AC response of each stage, the input admittance, .noise at 105 C with the sparse solver, and eight fixed-seed DC samples with the kit's mismatch sections for the offset. The same command runs the sens deck through didt_core, so a wiring slip in didt_core shows as a disagreement (the planted slip `tests/faults/core_stage2_bias_from_vcm.patch`, stage 2's tails biased from vcm, gave an error of 95075% in the fault check of the CI run above and is caught by model_agreement). The current is rebuilt in Python by integrating the model's output, with noise at 105 C and a drawn offset. The offset is averaged over the 200 ns before each step and subtracted. Most of the 3.8 mA rms error at tt (CI run above) is the model chain's delay of about 0.4 ns through the 2 ns edges, not noise.

## Sequencer

didt_seq (`rtl/didt_seq.sv`) runs in the function bench through ngspice's d_cosim with Icarus, and its own self-checking testbench runs in Icarus (`seq_sim` bench). The `seq_flow` bench (`scripts/seq_flow.py`) takes it through the kit's stock OpenROAD flow (`flow/`) with the slow and fast libraries and a 5% derate, and reads the worst slack at each corner and the detailed router's violations from the flow's reports. `make seq-netlist` runs the flow's own synthesis step from the RTL and writes the gate netlist as a SPICE subcircuit on the kit's standard cells, each instance with its VDD and VSS pins (`scripts/seq_netlist.py`), so that the pd bench simulates the sequencer on transistors. A planted slip in the RTL, the slot counter left running in power-down (`tests/faults/seq_counter_kept_on_pd.patch`), is caught by seq_bench.

## Layout

![The four drawn leaves](doc/img/didt_core_layout.png)

`layout/didt_core.py` places the kit's SG13_dev PCells (nmos, pmos, rppd, ptap1, ntap1) in rows and wires them with straight Metal1 and Metal2. Every port is labelled on metal in the leaf's top cell. The matching that each block needs is drawn as follows:
- The input pairs of both stages are interleaved two-finger units in one row, with a dummy at each end (stage 1 ABBA, stage 2 ABAB so that both outputs see the same drain area).
- Every tail and follower load is a row of units of the unit diode's shape (5u/1u, one finger), interleaved between the sides, with dummies at the ends.
- The loads and the degeneration resistor of each stage stand side by side in one orientation between two dummy resistors.
- The beta multiplier is one row D XM2 XM2 XM1 XM2 XM2 D, so the 1:4 devices share a centroid, and the PMOS mirror units are one row in one NWell with XMPA and XMPB in the middle.
- The follower pair sits side by side in one orientation with dummies, and the two PMOS headers share an NWell.

didt_clamp stays a schematic, as do the kit's control buffers and the wires between the blocks in didt_core, whose loads remain estimates (cparasitic). A planted layout slip, a stage-2 input unit wired to the other side's load (`tests/faults/layout_stage2_finger_on_outp.patch`), is caught by the LVS of `signoff/didt_stage2.toml`.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sequencer for ngspice's d_cosim, synthesises it into `build/seq/didt_seq.spice`, draws the four leaves into `build/gds/`, then runs the main job: the whole macro woken by its sequencer at tt (`signoff sim signoff/didt.toml function --corner tt`) |
| `make test` | what CI runs: the unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make seq-netlist` | synthesises the sequencer with the flow's synthesis step and writes its SPICE netlist on the kit's standard cells |
| `make layout` | draws didt_bias, didt_stage1, didt_stage2 and didt_follower from the kit's PCells (`layout/didt_core.py`) |
| `make crossings` | runs the block benches and the main benches at the crossings of the operating range and writes `doc/crossings.md` (outside CI, about 4 minutes) |
| `make extraction-table` | writes `doc/extraction.md`, schematic against extracted (outside CI, about 4 minutes) |
| `make layout-png` | remakes `doc/img/didt_core_layout.png` with KLayout's renderer |
| `make plots` | remakes the datasheet curves in `doc/img/` from `signoff sim` runs, the model's row-start record among them |
| `make model-sweep` | runs the `model` bench and the ac, noise and sens benches at tt, ss_cold and ff_hot and writes `doc/model.md` (outside CI, about 3 minutes) |
| `make mismatch` | runs 100 fixed-seed mismatch samples of the sens, linearity and function benches at tt and writes `doc/mismatch.md` (outside CI, about 45 minutes on 3 cores) |

One bench at one corner is run with `signoff sim signoff/didt.toml BENCH --corner tt`, and one leaf's drawn checks with `signoff run signoff/didt_stage1.toml --only drc,lvs,pex`. `make test` took 9 minutes on 8 cores in that run.

## Tools

The project needs:
- `signoff`, the sign-off command of this project. It runs every bench at the locked corners and holds each figure to the specification's rows, and for a drawn leaf runs DRC, LVS and extraction. Only a last line of SIGNOFF PASS is signed off, and each of the five configurations ended in it in the run above. `make test` runs `signoff/didt.toml` first and the four configurations of the drawn leaves after it, so each verdict stands on the last line of its own run and the last line that CI prints is that of didt_stage2.
- ngspice 45 with d_cosim and the Icarus shim (ivlng), and Icarus Verilog 13.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` (`/opt/pdk` when PDK_ROOT is unset), with its models compiled for ngspice and its KLayout PCell library.
- KLayout 0.30 to draw the leaves, and Magic and Netgen, which signoff runs for extraction and LVS.
- Yosys and OpenROAD with OpenROAD-flow-scripts and its ihp-sg13g2 platform (`$FLOW_HOME`, `/opt/orfs/flow` when unset), and GNU time, which the flow uses.
- Python 3 with pytest and numpy (the model and its bench), and matplotlib for `make plots` only.

`.ci/run` installs pytest, numpy, make, patch and GNU time where they are missing, checks that the other tools and the flow's platform are present, and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and `didt_core.spice`, which holds the hierarchy and the control buffers |
| `layout/` | `didt_core.py`, the KLayout script that draws the four leaves |
| `rtl/` | the sequencer `didt_seq` in SystemVerilog |
| `flow/` | the sequencer's OpenROAD flow design: `config.mk`, the SDC with the 100 MHz clock, and the flow's hooks |
| `benches/` | the ngspice decks (the block benches stage1, stage2, follower and reference among them), the coil model, the sequencer's Icarus testbench, and the linearity fit |
| `model/` | the model's equations (`didt_model.py`) and the decks of its block runs |
| `scripts/` | the model's command bench and its sweep, the sequencer's command benches (`seq_sim`, `seq_flow`) and its netlist writer, the datasheet plots, the layout picture and the generators of `doc/crossings.md`, `doc/extraction.md` and `doc/mismatch.md` |
| `signoff/` | the sign-off configuration of the macro, one analog configuration for each drawn leaf, the locked limits and the pending list |
| `crossings/` | the configuration of the crossing corners, which includes the sign-off configuration and is not run in CI |
| `tests/` | unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, block notes, the design review and the notes on design failures |
