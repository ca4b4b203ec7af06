# di/dt monitor datasheet

The macro amplifies the voltage that a supply line induces in a pickup coil beneath it. The coil gives M·di/dt with M = 0.92 nH, and the amplifier adds a gain of about 3.1, so the differential output reads 2.90 mV per mA/ns at tt (sens bench). The figures over corners are in the results table of the README. Every figure here comes from the schematic of the first cut, in the same run (`signoff run signoff/didt.toml`, as made by `make test` then), with the bench named beside it. Since then the leaves have been drawn and the beta multiplier moved to L = 1u, and the README holds the figures of the extracted leaves.

## Ports of didt_core

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| coilp, coiln | input | pickup coil ends, biased to vcm through 24 kohm each while the amplifier is on |
| outp, outn | output | differential output, 300 fF on each, common mode 0.40 V at 1.2 V and 27 C over process (power bench) |
| en_bias | input | starts the reference (high) |
| en_amp | input | starts the stages and followers (high), and releases the tie of the outputs to vss |
| clamp_n | input | shorts outp to outn while low |

The sequencer didt_seq drives the three control inputs from clk (100 MHz), rst_n and pd, and reports ready.

## Operating conditions

| Condition | Range |
|---|---|
| Supply vdd (and vdd_dig) | 1.08 to 1.32 V |
| Temperature | −40 to 105 C |
| Load | 300 fF on each output |
| Coil (bench model) | L1 = 0.26 nH, R1 = 0.14 ohm, L2 = 52.3 nH, R2 = 212 ohm, K = 0.25 |

## Wake-up

pd is taken asynchronously and its release through a two-flop synchroniser. The slots count cycles of clk.

| Step | Time after pd falls |
|---|---|
| en_bias rises | 20 to 30 ns |
| en_amp rises | 320 ns later |
| clamp_n rises | 250 ns later |
| ready rises | 100 ns later, 692 ns in all (function bench) |

The reference settles within 145 ns of en_bias at the worst corner (bias_start bench, ss_cold). The output comes to its final level about 10 ns after clamp_n rises, as seen in one ff_hot mismatch sample of the function bench rerun with extra probes. A pd pulse of any length, with the clock running or stopped, restarts the sequence from the first step.

## Power

The core draws 1.70 mA at tt, 1.2 V and 27 C (2.04 mW, power bench). In power-down, with the clock stopped, it draws 0.45 uA at ff, 1.32 V and 105 C (pd bench). The current of the sequencer in power-down, with the clock stopped and with it running, is not yet characterised.

## Curves

The di/dt response relative to its value at 10 MHz, at the three corners:

![di/dt response](img/didt_response.png)

The deviation of the ramp plateaus from their least-squares line over ±60 mA/ns, in percent of the fitted output at the end of the range:

![linearity](img/didt_linearity.png)

Both come from `make plots`, which runs the ac and linearity benches through `signoff sim` on the schematic.
