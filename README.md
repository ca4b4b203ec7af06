# di/dt monitor for IHP SG13G2

This is a hard analog macro that measures the slew of a supply current on chip, for the readout of a CMOS image sensor. The monitored supply line runs straight over a spiral pickup coil. The coil's voltage M·di/dt is amplified differentially to 3 mV per mA/ns with a bandwidth above 300 MHz, so the row-start current surge behind row-wise banding is captured with its phase intact. A small sequencer wakes the macro from power-down in a fixed order and reports ready.

The amplifier uses sg13_lv devices and rppd resistors only. A constant-gm reference biases every stage, so gm·R, and with it the gain, tracks over process and temperature.

```
  vsup --R1--L1--> rows of the image sensor
            :  K = 0.25, M = 0.92 nH
  coilp --R2--L2-- coiln
    |                |
    Rb              Rb              to vcm, open in power-down
    |                |
  [didt_stage1 x2.4] -> [didt_stage2 x1.55] -> [didt_follower x0.85] -> outp, outn (300 fF each)
        ^                   ^                      ^                         |
        +-------- didt_bias: constant gm, start-up, nbias, vcm ---------+ [didt_clamp]
  clk, rst_n, pd -> didt_seq -> en_bias, en_amp, clamp_n, ready
```

## Results

Every figure below is from the schematic, with junction areas and estimated wire loads, simulated by `signoff run signoff/didt.toml` (the run that `make test` makes) on 2026-12-22. No block is drawn yet, so no figure comes from an extracted layout or from the model. Mismatch rows take 10 fixed-seed samples, at tt unless the row names more corners. Rows marked pending stand in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Mismatch samples | State |
|---|---|---|---|---|---|---|
| function_tt, sensitivity of the macro woken by its sequencer | 2.25 to 3.75 mV/(mA/ns) | 2.90 | | | | met, schematic |
| function | 2.25 to 3.75 mV/(mA/ns) | 2.90 | 2.69 | 2.87 | | met, schematic |
| wake_settle, 1 us after enable | at most 5 mV | 0.00 | 0.00 | 0.00 | | met, schematic |
| wake_settle_mismatch (project row) | at most 5 mV | | | | 0.00 at every corner | met, schematic |
| ready after enable | at most 1000 ns | 692 | 692 | 692 | | met, schematic |
| sensitivity | 2.25 to 3.75 mV/(mA/ns) | 2.90 | 2.69 | 2.87 | | met, schematic |
| sensitivity_mismatch | 2.25 to 3.75 mV/(mA/ns) | | | | 2.78 to 3.06 | met, schematic |
| bandwidth | at least 300 MHz | 962 | 795 | 1138 | | met, schematic |
| coil_resonance | at least 1.5 GHz | 2.55 | 2.75 | 2.37 | | met, schematic |
| nonlinearity over ±60 mA/ns | at most 2% of full scale | 0.35 | 0.93 | 0.38 | | met, schematic |
| nonlinearity_mismatch | at most 2% of full scale | | | | 0.34 to 0.46 | met, schematic |
| noise, 1 to 300 MHz at 105 C | at most 1 mV rms | 0.36 | 0.35 | 0.36 | | met, schematic |
| active_power at 1.2 V, 27 C | at most 4 mW | 2.04 | 1.66 | 2.49 | | met, schematic |
| pd_current, clock stopped | at most 2 uA | | | 0.45 | | met, schematic, core alone |
| bias_stability, loop-gain margin | at least 2 dB | 6.8 | 6.0 | 7.1 | | met, schematic |
| bias_startup | at most 300 ns | 85 | 145 | 68 | | met, schematic |
| seq_bench, failures | 0 | 0 | | | | met, Icarus |
| seq_reset, unknown outputs | 0 | 0 | | | | met, Icarus |
| model_agreement, model_sensitivity | at most 5%, 2.25 to 3.75 | | | | | pending, no model yet |
| seq_setup_slack, seq_hold_slack, seq_route | at least 0 ns, 0 | | | | | pending, no flow yet |
| supply_rejection at 10 MHz (stretch) | at least 20 dB | | | | 44.3 to 73.8 | met, schematic |
| current_rebuild (stretch) | at most 5 mA rms | | | | | pending, no model yet |

The settling figures are 0.00 mV because the differential output has stopped moving, to the solver's resolution, about 10 ns after clamp_n rises, 592 ns after enable. With mismatch the final output offsets lie between −8 and +10 mV, so the bench does see the wake-up.

Nonlinearity is given against one side of the fitted range (the fitted output at ±60 mA/ns), not against the peak-to-peak swing. The power-down figure is that of the core. The sequencer's share waits for its synthesised netlist.

The curves of the datasheet are in `doc/datasheet.md`.

## Use

| Command | What it does |
|---|---|
| `make` | compiles the sequencer for ngspice's d_cosim, then runs the main job: the whole macro woken by its sequencer at tt (`signoff sim signoff/didt.toml function --corner tt`) |
| `make test` | what CI runs: the unit tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make plots` | remakes the datasheet curves in `doc/img/` from `signoff sim` runs |

One bench at one corner is run with `signoff sim signoff/didt.toml BENCH --corner tt`.

## Tools

The project needs:
- `signoff`, the sign-off command of this project. It runs every bench at the locked corners and holds each figure to the specification's rows. Only a last line of SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, its last line is SIGNOFF OPEN.
- ngspice 45 with d_cosim and the Icarus shim (ivlng), and Icarus Verilog 13.
- The IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, with its models compiled for ngspice.
- Python 3 with pytest, and matplotlib for `make plots` only.

`.ci/run` installs pytest, make and patch where they are missing, checks that the other tools are present, and runs `make test`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | one SPICE subcircuit a block, and `didt_core.spice`, which holds the hierarchy and the control buffers |
| `rtl/` | the sequencer `didt_seq` in SystemVerilog |
| `benches/` | the ngspice decks, the coil model, the sequencer's Icarus testbench, and the linearity fit |
| `scripts/` | the sequencer's command bench and the datasheet plots |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, block notes, the design review and the notes on design failures |
