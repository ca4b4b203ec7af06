# Power-down current with the clock running

The sequencer gates its own clock at the root with the kit's latch-based clock gate sg13g2_lgcp_1. Its enable is the inverse of sleep (pd or not rst_n), so in power-down only the gate's clock input sees the 100 MHz clock and every flop holds its reset state with its clock pin low. Without the gate the macro drew 28.3 uA in the same bench at ff, 1.32 V, 105 C, nearly all of it in the flops' clock pins.

The row pd_current_clock_running allows 2 uA for the core and the synthesised sequencer together, averaged over whole cycles at ff_hot. It is not met. The best figure is 2.79 uA.

## Cause

The gate keeps toggling its internal clock inverters while its latch holds the enable low. With the cell's layout extracted this costs 1.66 uA on vdd_dig. This is the difference between the pd_clock and pd benches, and it came out the same in each netlist below where both were run. The core leaks 0.46 uA in power-down. These two alone come to 2.12 uA, so no change to the rest of the sequencer can bring the row under 2 uA.

## Attempts

We kept the behaviour and the wake-up timing of the outputs exactly as they were. Every version passed the seq_sim bench, and in a lockstep Icarus run against the RTL from before the gate, with 3000 random pd and rst_n edges from each of two seeds (not kept in the project), its outputs never differed.

| Netlist | Cells | Flops | pd_clock idd_ua | pd idd_ua |
|---|---|---|---|---|
| gate added, counter as before | 48 | 13 | 3.10 | 1.44 |
| attempt 1, ABC area script | 72 | 13 | 3.06 | |
| attempt 2, output flops hold the slot | 66 | 11 | 2.89 | 1.22 |
| attempt 3, slots end at all ones | 40 | 11 | 2.79 | 1.13 |

All figures are from `signoff sim signoff/didt.toml pd_clock --corner ff_hot` and `signoff sim signoff/didt.toml pd --corner ff_hot` with the kit cells extracted. In attempt 1, six of the cells were simulated as their schematic because they had no entry in the configuration yet.

- Attempt 1 mapped the old counter with ABC's area script. The netlist had more but smaller cells, and the figure fell by 0.03 uA.
- Attempt 2 replaced the 7-bit count of cycles since release by a 5-bit slot counter that is cleared at the end of each slot. The output flops mark the slot that is running, so two flops are gone. The area script was kept.
- Attempt 3 starts each slot its length below 32 and ends it when the counter is all ones, so one decode serves the three slots. The bias slot starts from the reset value of zero. For this RTL the flow's default speed script gave 40 cells against 48 from the area script, and 9.6 against 10.0 nW of Liberty leakage at the typical corner, so config.mk is back to the default.

We keep attempt 3. The sequencer now leaks 0.67 uA in power-down with the clock stopped, against 0.86 uA before the gate.

With the gate's enable tied high (`tests/faults/seq_clock_ungated_in_pd.patch`) the same bench reads 33.7 uA. The fault check can only show this as a catch once the row is met on the good design.

The figures above were taken before the offset trim was added. With the trim DAC in the drawn macro and every trim pin held high, the core leaks 0.51 uA in power-down, so the same benches read 1.19 uA with the clock stopped and 2.85 uA with it running (`signoff sim signoff/didt.toml pd_clock pd --corner ff_hot`). The row stays in the pending list with 2.85 uA.
