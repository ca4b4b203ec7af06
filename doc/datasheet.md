# di/dt monitor datasheet

The macro measures the slew of a supply current on chip, for the readout of a CMOS image sensor. The supply line runs straight over a spiral pickup coil, and the voltage that it induces, M·di/dt with M = 0.92 nH, drives a two-stage differential amplifier and a pair of source followers. The output reads 2.92 mV per mA/ns at tt, with a bandwidth of 833 MHz (extracted macro, sens and ac benches of the sign-off run named under Results), so the row-start surge of the sensor is seen with its phase intact. A constant-gm reference biases every stage, so gm·R, and with it the gain, tracks over process, supply and temperature. A small sequencer wakes the macro from power-down in a fixed order and reports ready.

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

The macro is drawn as one cell, didt_core: the reference, both gain stages, the offset trim DAC, the followers and the output clamp from the kit's PCells, and three kit buffers on the control pins, wired by a top-level script. Every figure of the transistors below is simulated on the extraction of that cell (capacitance only). The coil and the supply line are a lumped bench model outside the drawn macro.

## Ports

| Port | Block | Direction | Function |
|---|---|---|---|
| vdd, vss | didt_core | supply | analog supply, 1.08 to 1.32 V |
| coilp, coiln | didt_core | input | pickup coil ends, biased to vcm through 24 kohm each while the amplifier is on |
| outp, outn | didt_core | output | differential output, 300 fF on each, common mode 0.42 V at tt (power bench of the sign-off run, extracted macro) |
| en_bias | didt_core | input | starts the reference (high) |
| en_amp | didt_core | input | starts the stages and followers (high) and releases the tie of the outputs to vss |
| clamp_n | didt_core | input | shorts outp to outn while low |
| trim6 | didt_core | input | sign of the offset trim (high raises outp − outn), static, from vdd_dig |
| trim5 to trim0 | didt_core | input | magnitude of the offset trim in units, trim0 the least significant, static, from vdd_dig |
| vdd_dig | didt_seq | supply | digital supply of the sequencer, 1.08 to 1.32 V |
| clk | didt_seq | input | 100 MHz clock |
| rst_n | didt_seq | input | holds the power-down state while low; pd or rst_n must be held asserted while vdd_dig comes up (no power-on reset, see Wake-up) |
| pd | didt_seq | input | power-down (high), taken asynchronously; pd or rst_n must be held asserted while vdd_dig comes up (no power-on reset, see Wake-up) |
| ready | didt_seq | output | the output is valid (high) |

## Outline and pins

didt_core is 156.05 × 60.88 um (9500 um2). The signal row runs from the coil pins on the west edge to the outputs on the east edge, the reference lies under it, and the control pins enter on the south edge through the kit buffers. The trim DAC stands between stage 1 and stage 2, and its pins enter on the north edge. vdd and vss are Metal5 bands across the macro, and every pin is labelled on metal at the edge.

| Pin | Edge | Metal | Position (um) |
|---|---|---|---|
| vdd | west | Metal5 | y 51.34 to 58.34 and y 0 to 3.40 |
| vss | west | Metal5 | y 21.44 to 30.44 |
| coilp, coiln | west | Metal3 | y 48.94, 47.44 |
| outp, outn | east | Metal3 | y 35.84, 37.34 |
| en_bias, en_amp, clamp_n | south | Metal3 | x 133.91, 135.83, 137.75 |
| trim0 to trim6 | north | Metal4 | x 55.53 to 69.93, 2.4 apart |

The abstract, `build/lef/didt_core.lef`, is written by `make lef` with Magic from the GDS (CLASS BLOCK, the sixteen pins and the obstructions of all other metal). The top-level wires add at most 5.4 fF to a signal net and 15.8 fF to nbias (`make wire-budget`, README).

![layout](img/didt_core_layout.png)

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd and vdd_dig | 1.08 to 1.32 V |
| Temperature | −40 to 105 C |
| Load | 300 fF on each output |
| Coil (bench model) | L1 = 0.26 nH, R1 = 0.14 ohm, L2 = 52.3 nH, R2 = 212 ohm, K = 0.25 |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, −40 C, wcs passives), ff_hot (ff, 1.32 V, 105 C, bcs passives) and ss_hot_low (ss, 1.08 V, 105 C, wcs passives). ss_hot_low is where the gain and the stage-2 tail headroom are least. The other crossings of the range are recorded in `doc/crossings.md`.

## Wake-up

pd enters power-down asynchronously with no clock needed. It clears the four outputs, sets both flops of the release synchroniser and holds the slot counter at zero. Its release is taken through the synchroniser, so a pd pulse that meets the flops' minimum reset pulse width in the kit's liberty, with the clock running or stopped, restarts the sequence from the first step. A shorter pulse can leave the sequence running, with a short glitch on its outputs. The slots count cycles of clk. While pd or rst_n is asserted, the sequencer's own clock is stopped at its root by an AND gate of clk and the inverted sleep. A release while clk is high passes a shortened first pulse, so the release is taken on that pulse or on the next rising edge, and en_bias rises 10 to 30 ns after pd falls with the clock running. pd or rst_n must be held asserted while vdd_dig comes up, because the sequencer has no power-on reset of its own.

| Step | Time after pd falls |
|---|---|
| en_bias rises | 10 to 30 ns |
| en_amp rises | 320 ns later |
| clamp_n rises | 250 ns later |
| ready rises | 100 ns later, 692 ns in all (function bench of the sign-off run, extracted macro, every corner) |

The reference settles within 205 ns of en_bias at the worst corner, ss_cold (row bias_startup of the sign-off run, extracted reference). The output stands at its final quiescent level well before the 1 us mark at every corner, with mismatch too (rows wake_settle and wake_settle_mismatch of the same run).

![wake-up](img/didt_wake_up.png)

## Results

Every row of the specification, with the project's own rows marked. The figures come from the sign-off run of `signoff/didt.toml` that `make test` made in a clean clone on 2026-12-23 (`.ci/run`), which ran every row at every corner and then the planted faults. It ended in SIGNOFF PASS, and signoff labels every row "met", with no block on the schematic. Mismatch rows take 10 fixed-seed samples at each corner that they name.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_low | Source |
|---|---|---|---|---|---|---|
| function_tt, sensitivity of the macro woken by its sequencer | 2.25 to 3.75 mV/(mA/ns) | 2.92 | | | | extracted macro |
| function | 2.25 to 3.75 mV/(mA/ns) | 2.92 | 2.76 | 2.90 | 2.51 | extracted macro |
| wake_settle, 1 us after enable | at most 5 mV | 0.00 | 0.00 | 0.00 | 0.00 | extracted macro |
| wake_settle_mismatch (project) | at most 5 mV | 0.00 | 0.00 | 0.00 | 0.00 | extracted macro, worst of 10 samples |
| ready after enable | at most 1000 ns | 692 | 692 | 692 | 692 | extracted macro |
| sensitivity, ramps of ±20 mA/ns | 2.25 to 3.75 mV/(mA/ns) | 2.92 | 2.76 | 2.90 | 2.51 | extracted macro |
| sensitivity_mismatch | 2.25 to 3.75 mV/(mA/ns) | 2.84 to 3.00 | | | | extracted macro, 10 samples |
| sensitivity_mismatch_extremes (project) | 2.25 to 3.75 mV/(mA/ns) | | 2.64 to 2.86 | 2.85 to 2.95 | 2.45 to 2.56 | extracted macro, 10 samples |
| sensitivity_trimmed (project), code +63 and −63 | 2.25 to 3.75 mV/(mA/ns) | 2.91 | 2.75 | 2.88 | 2.50 | extracted macro, both signs |
| bandwidth | at least 300 MHz | 833 | 701 | 948 | 705 | extracted macro |
| coil_resonance | at least 1.5 GHz | 2.43 | 2.56 | 2.29 | 2.49 | extracted macro |
| nonlinearity over ±60 mA/ns | at most 2% of full scale | 0.39 | 1.00 | 0.35 | 0.55 | extracted macro |
| nonlinearity_mismatch | at most 2% of full scale | 0.38 to 0.51 | | | | extracted macro, 10 samples |
| nonlinearity_mismatch_extremes (project) | at most 2% of full scale | | 0.91 to 1.34 | 0.33 to 0.46 | 0.49 to 0.63 | extracted macro, 10 samples |
| noise, 1 to 300 MHz at 105 C | at most 1 mV rms | 0.36 | 0.36 | 0.36 | 0.36 | extracted macro |
| noise_trimmed (project), code +63 and −63 | at most 1 mV rms | 0.37 | 0.36 | 0.37 | 0.36 | extracted macro, both signs |
| trimmed_offset (project), residual after the search | at most 1 mV | 0.39 | 0.25 | 0.53 | 0.35 | extracted macro, worst of 10 samples |
| trim_range (project), code +63 less code −63 | at least 60 mV | 104.0 | 69.3 | 141.0 | 96.0 | extracted macro |
| active_power at 1.2 V, 27 C | at most 4 mW | 1.95 | 1.63 | 2.33 | 1.63 | extracted macro |
| pd_current, clock stopped, core and sequencer | at most 2 uA | | | 1.26 | | extracted macro, routed sequencer on the kit's extracted cells, every trim pin high |
| pd_current_clock_running (project), 100 MHz clock running | at most 2 uA | | | 1.26 | | same |
| bias_stability, loop-gain margin | at least 2 dB | 6.7 | 6.4 | 6.8 | 6.5 | extracted macro |
| bias_startup | at most 300 ns | 115 | 205 | 93 | 188 | extracted reference |
| model_agreement, model against transistors | at most 5% | 0.26 | | | | model against the extracted macro |
| model_sensitivity | 2.25 to 3.75 mV/(mA/ns) | 2.93 | | | | model from block runs of the extracted leaves |
| seq_bench, failures | 0 | 0 | | | | Icarus |
| seq_reset, unknown outputs | 0 | 0 | | | | Icarus |
| seq_setup_slack, slow and fast libraries, 5% derate | at least 0 ns | 3.88 | | | | OpenROAD flow |
| seq_hold_slack, slow and fast libraries, 5% derate | at least 0 ns | 0.094 | | | | OpenROAD flow, repair margin 0.05 ns |
| seq_route, detailed-route violations | 0 | 0 | | | | OpenROAD flow |
| supply_rejection at 10 MHz (stretch) | at least 20 dB | 43.2 to 58.4 | | | | extracted macro, 10 samples |
| current_rebuild (stretch) | at most 5 mA rms | 3.80 | | | | model from block runs of the extracted leaves |

Rows without a figure at a corner are held at the corners that the specification names. The model's figures at ss_cold and ff_hot are in the model section below. The settling reads 0.00 mV because the differential output has stopped moving, to within about 1 uV, long before 1 us. Nonlinearity is given against one side of the fitted range (the fitted output at ±60 mA/ns), not against the peak-to-peak swing. At the largest trim code the sensitivity moves by 0.01 to 0.02 mV/(mA/ns), under 1%, at every corner (rows sensitivity and sensitivity_trimmed above, extracted macro), and the two signs agree to 0.1%.

The untrimmed output offset over 100 fixed-seed mismatch samples at tt has a sigma of 5.9 mV and a worst sample of +18.0 mV (`doc/mismatch.md`, `make mismatch` on the drawn macro). No row limits it. The trim search run on each of those samples finds codes within ±21 and leaves a residual of 0.20 mV on average and 0.43 mV at most. Over the same samples the sensitivity has a mean of 2.92 mV/(mA/ns), a sigma of 0.044 and a lowest sample of 2.78, and the nonlinearity stays below 0.56%.

## Power

| Case | vdd | vdd_dig | Total | Run |
|---|---|---|---|---|
| Active, tt, 1.2 V, 27 C | 1.62 mA | | 1.95 mW | extracted macro, power bench of the sign-off run |
| Power-down, clock stopped, ff, 1.32 V, 105 C | 0.51 uA | 0.75 uA | 1.26 uA | extracted macro and routed sequencer, pd bench of the sign-off run |
| Power-down, 100 MHz clock running, ff, 1.32 V, 105 C | 0.51 uA | 0.75 uA | 1.26 uA | the same, pd_clock bench of the sign-off run |
| Power-down, clock stopped, synthesised sequencer and latch clock gate | 0.51 uA | 0.67 uA | 1.19 uA | the pd bench of the earlier design's sign-off run (2026-12-23) |
| Power-down, 100 MHz clock running, latch clock gate | 0.51 uA | 2.34 uA | 2.85 uA | the pd_clock bench of the same earlier run |
| Power-down, 100 MHz clock running, before the clock gate | 0.46 uA | 27.8 uA | 28.3 uA | the same bench on the earlier design, ungated and without the trim DAC (`signoff sim signoff/didt.toml pd_clock --corner ff_hot`, 2026-12-23) |

In power-down the specification's 2 uA holds with the clock stopped. Both power-down benches hold every trim pin high from vdd_dig, because the pins keep their code in power-down. The sequencer is its routed netlist (the stock flow to the final netlist, 45 cells with 11 flops and the AND clock gate, built by `make`) on the kit's standard cells, each simulated as its kit layout extracted, fed from vdd_dig, with pd and rst_n high. The running-clock line is the same bench with a 100 MHz clock through a kit buffer from 700 ns on, averaged over 20 cycles after ten of warm-up. Only the AND gate's input sees the clock then, charged by the clock's own driver, so the sequencer draws the same as with the clock stopped. The kit's latch clock gate that the earlier design used drew 1.66 uA through its own clock inverters (note on the power-down current with the clock running). The last lines are kept for comparison. The bench drivers of clk, pd and rst_n sit on a supply of their own and are not counted.

## Offset trim

didt_trim sinks a binary-weighted current from one stage-1 output, chosen by the sign, so the differential output moves by a fixed step a code. Its 63 units (NMOS of 0.5/5 um, each its own instance) mirror nbias, so the step follows the reference current and roughly doubles from ss_cold to ff_hot. Each trim pin enters through a NAND2 with the buffered en_amp on vdd, whose enable PMOS holds the gate's output at vdd in power-down. A pin held high from a vdd_dig below vdd then draws nothing, and the pins keep their code in power-down. An inverter after each NAND2 drives an NMOS switch at L = 0.13 um in series with every unit path, so every path is open in power-down.

| Code | trim6 | trim5 to trim0 | Current | Differential output |
|---|---|---|---|---|
| 0 | either | 0 | none | untrimmed |
| +1 to +63 | 1 | the magnitude | sunk from s1n | raised by the magnitude times the step |
| −1 to −63 | 0 | the magnitude | sunk from s1p | lowered by the magnitude times the step |

| Corner | Step a code (mV) | Range, +63 less −63 (mV) | Residual after the search (mV) | Full-scale current (uA) |
|---|---|---|---|---|
| tt | 0.83 | 104.0 | 0.39 | 40.0 |
| ss_cold | 0.55 | 69.3 | 0.25 | 24.2 |
| ff_hot | 1.12 | 141.0 | 0.53 | 62.2 |
| ss_hot_low | 0.76 | 96.0 | 0.35 | |

The step is the range over 126 codes and the residual is the worst of 10 fixed-seed samples, both from the trim bench of the sign-off run. The full-scale current is that of the DAC alone into two loads like stage 1's (`signoff run signoff/didt_trim.toml`, row trim_full_scale, not run at ss_hot_low).

The code is found at the operating temperature, at test or in a blanking interval with the line current steady, by a search of eight operating points:
1. Read outp − outn at code 0 and set the sign that opposes it.
2. Set the magnitude bits from trim5 down to trim0, keeping each bit while the output has not crossed zero.
3. End on the nearer to zero of the code found and the next magnitude up, which is always the last code tried with its bit dropped.

The residual is then at most half a step. A code found at 27 C no longer cancels the offset at another temperature, because both the untrimmed offset and the step move with temperature. Over the 10 fixed-seed samples of the record of trim drift over temperature (`doc/trim_drift.md`, `make trim-drift`, tt process and supply, extracted macro), a code held at −40 C or 105 C moved the output by up to 1.42 mV, and a larger population moves further. A code should therefore be found again when the temperature has moved.

## Curves

Every curve comes from `make plots`, which runs each bench through `signoff sim` on the extracted macro. The footer of each picture names its bench and corner.

The di/dt response relative to its value at 10 MHz, at tt, ss_cold and ff_hot (ac bench):

![di/dt response](img/didt_response.png)

The ramp plateaus over ±60 mA/ns at tt with their least-squares line, and the deviation from that line in percent of the fitted output at the end of the range (linearity bench):

![linearity](img/didt_linearity.png)

The differential output noise density at tt and 105 C, the temperature at which the noise row is held (noise bench):

![output noise](img/didt_noise.png)

The response to the row-start pattern, 100 mA steps with 2 ns edges every 500 ns, with the current rebuilt from the model's output beside the line current (model bench at tt, noise drawn at 105 C). The lower panel shows the first step, with the 50 ns window over which the error is taken shaded. In the model the rebuilt current trails the line by about 0.4 ns through each edge, which is most of its 3.8 mA rms error (`make model-sweep` at tt).

![row start](img/didt_row_start.png)

## Model

`model/didt_model.py` is a small-signal model of the chain. The `model` bench takes all of its parameters at its corner from block runs of the extracted leaves, wired directly to each other and not through didt_core, with the top level's own capacitance on each net read from the drawn macro's extraction. The same command then runs the sens deck through the drawn didt_core on the same netlists and prints the model's error against it.

The model is built from these equations:
- Coil: M = K·√(L1·L2), open-circuit voltage s·M·i, loaded by the stage-1 input (R_in in parallel with C_in) through R2 and L2.
- Gain stage: A = gm·RL / (1 + (gm + gmb)·Rs + (RL + Rs)·gds), with Rs = (Rdeg/2) in parallel with the tail's impedance, its current source under its enable switch.
- Follower: Af = gm / (gm + gmb + gds + gds of the load).
- One pole a stage, at the −3 dB frequency of its block response with the next stage as its load.
- Sensitivity: S = M·R_in/(R_in + R2)·A1·A2·Af.
- Untrimmed offset: σ_out² = Af²·(σf² + A2²·(σ2² + A1²·σ1²)), each stage's σ referred to its input from eight fixed-seed DC runs of the chain with the kit's mismatch sections.
- Output noise: the chain's input-referred noise from .noise at 105 C times the model's transfer.
- Trim step: dV = I_u·R_1·A2·Af, with I_u the mean unit current at full code read at the DAC's units and R_1 = RL in parallel with r_o·(1 + (gm + gmb)·Rs) + Rs, the stage-1 output node. The range is 2·63·dV and the residual after the search at most dV/2.
- Rebuilt current: the integral of (v − v̄k)/S from the start of each 200 ns reference window, where v̄k is the output averaged over that window. With the trim, the offset is the residual bound dV/2 in place of a draw of the untrimmed sigma.

The plain formula of the plan, A = RL/((1+η)·Rdeg/2 + 1/gm), leaves out two terms that matter here. The rppd loads must be taken with their contacts (70 ohm at w = 1u, the difference of the kit's r_dc and r_ac for a stage-2 load at the operating point of the model bench's block run at tt), and the tail's impedance (19.8 kohm a side in stage 2 in the same run, against 0.7 kohm of Rdeg/2) is worth 2% of gain.

Parameters and agreement at each corner, from `make model-sweep` (`doc/model.md`, runs of 2026-12-23):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Stage-1 gm a side (mS) | 4.33 | 3.44 | 5.17 |
| Stage-1 RL, Rdeg (ohm) | 1146, 322 | 1248, 350 | 1048, 295 |
| Stage-2 gm a side (mS) | 2.14 | 1.73 | 2.47 |
| Stage-2 RL, Rdeg (ohm) | 2120, 1396 | 2308, 1519 | 1939, 1277 |
| Gains A1, A2, Af | 2.448, 1.537, 0.847 | 2.359, 1.498, 0.852 | 2.440, 1.540, 0.843 |
| Sensitivity, model (transistors), mV/(mA/ns) | 2.928 (2.921) | 2.769 (2.757) | 2.907 (2.900) |
| Sensitivity error | 0.26% | 0.43% | 0.25% |
| Bandwidth, model (ac bench), MHz | 816 (833) | 662 (701) | 977 (948) |
| Output noise at 105 C, model (noise bench), mV rms | 0.368 (0.363) | 0.363 (0.359) | 0.368 (0.363) |
| Output offset sigma, model, mV | 6.7 | 6.2 | 7.2 |
| Rebuilt current error, mA rms | 3.80 | 4.25 | 3.54 |
| Trim step, model, mV a code | 0.828 | 0.551 | 1.122 |
| Trim range, model (trim bench), mV | 104.3 (104.0) | 69.5 (69.3) | 141.4 (141.0) |

The model's gains agree with the block runs within 0.1%, because every term of the equations is read at the operating point. The one-pole stages place the bandwidth within 6%. The trim range agrees within 0.3%, and the residual bound of half a step (0.56 mV at ff_hot) holds over every sample of the trim bench (0.53 mV at worst). The offset sigma of eight samples is known to about 25%. It reads 6.7 mV at tt against 5.9 mV from the 100 samples of `doc/mismatch.md`.

## Sequencer

didt_seq is synthesised and placed and routed by the kit's stock OpenROAD flow (`flow/`, `scripts/seq_flow.py`), timed at the slow and fast libraries with a 5% derate on a 10 ns clock. The routed netlist holds 45 cells, 11 of them flops, on a 96 × 94.5 um die, and the power-down benches simulate it. The clock gate sg13g2_and2_1 is instantiated in the RTL, and the clock tree is built behind it with no dummy load. pd and rst_n reach only set and reset pins and the gate's enable input, so they carry a 5 ns bound instead of a clock check. They also carry an input delay of zero, because OpenSTA counts the gate's enable check as unconstrained without a clocked arrival. In the seq_flow bench (`signoff sim signoff/didt.toml seq_flow`) the worst setup slack is 3.88 ns at the slow library and the worst hold slack 0.094 ns at the fast library. The flow repairs hold to a margin of 0.05 ns and leaves the ports unbuffered, because every hold delay cell and port buffer leaks in power-down.

## Excursion window

didt_window compares stage 2's outputs with a threshold of either sign and latches flag_hi or flag_lo until flag_clr. It is designed on its schematic (`circuit/didt_window.spice`) but not drawn yet, so it is not placed in didt_core and none of the figures above includes it. One cascoded NMOS input pair on s2p and s2n, split in a half for each comparator, and a copy of it on two taps of an rppd ladder feed both comparators' resistor loads, followed by a decision stage, an inverter and a NOR latch. thr[3:0] selects the tap through a binary tree of transmission gates, and code 0 turns the window off.

| Figure | Value | Run |
|---|---|---|
| Trip at s2 at code 8, block bench | 111 to 120 mV at tt, ss_cold and ff_hot | `signoff run signoff/didt_window.toml`, schematic |
| Trip at code 8 in the macro, after the trim search | 27.1 to 35.1 mA/ns over the four corners | schematic core (note on the excursion window on the schematic core) |
| Hysteresis at s2 | 2.6 mV at tt, 3.0 at ss_cold, 3.1 at ss_hot_low, below the 0.2 mV step of the sweep at ff_hot | DC sweeps of development decks of the window alone, not kept |
| Comparator mismatch at s2 | 7.6 to 9.9 mV sigma | `signoff sim` of the block bench with 6 samples at tt and ss_cold, schematic |
| Kickback, code 1 against code 15 | 0.43 to 0.59 mV | schematic core |
| Added active power at 1.2 V, 27 C, code 8 | 0.22 mW | power bench on the schematic core |

Code 1 does not yet trip within 2 to 6 mA/ns at every corner, the mismatch is about three times the planned 3 mV, and the hysteresis at ff_hot is below the planned 2 mV. Both stand in `signoff/pending` with the window's layout.

