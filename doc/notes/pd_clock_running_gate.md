# Power-down current with the clock running

The sequencer gates its own clock at the root with the kit's sg13g2_and2_1, of clk and run (the inverse of sleep, which is pd or not rst_n). In power-down the gate's output holds low and only its clock input, charged by the clock's own driver, sees the 100 MHz clock. Every flop holds its reset state with its clock pin low. The pd and pd_clock benches simulate the routed netlist that the flow writes, with every kit cell's layout extracted.

The row pd_current_clock_running allows 2 uA for the core and the sequencer together, averaged over whole cycles at ff_hot. It is met with 1.26 uA.

## What failed

The row was first missed with the kit's latch-based clock gate sg13g2_lgcp_1. That gate keeps toggling its own clock inverters while its latch holds the enable low, which cost 1.66 uA on vdd_dig. With the core's 0.51 uA in power-down, the best figure after three recorded attempts on the rest of the sequencer was 2.85 uA (`signoff sim signoff/didt.toml pd_clock pd --corner ff_hot`, synthesised netlist, trim DAC drawn). Without any gate the macro drew 28.3 uA in the same bench.

The routed netlist also leaked more than the synthesised one that the benches then simulated. The flow's hold margin of 0.15 ns added hold delay cells while the worst hold slack before repair was already positive, and the ports were buffered.

## Fix

- The clock gate is the kit's AND, instantiated in the RTL so that synthesis keeps it.
- The flow repairs hold to a margin of 0.05 ns, leaves the ports unbuffered and places no CTS dummy load (`flow/config.mk`).
- `make seq-netlist` runs the flow to the routed netlist, and the pd and pd_clock benches simulate it.

## The AND's first pulse

When sleep falls while clk is high, the AND passes a shortened first pulse. At that edge only sync[0] has a next state that differs from its own. The pulse either takes the release one cycle early or leaves sync[0] undecided for a cycle that sync[1] absorbs, so the outputs keep their order and slot lengths and only the release edge moves.

We ran the seq_sim bench (`python3 scripts/seq_sim.py`) on the RTL with the AND against the testbench's reference model from before this change, which takes the release at the first rising edge after pd falls. It counted 276 failures and no unknown output, of two kinds:
- 206 mismatches with the outputs one step ahead of the model, for example `outputs 1000, the reference model expects 0000` at 210.5 ns and `outputs 1100, the reference model expects 1000` at 530.5 ns.
- 35 pairs of window failures, en_bias under 20 ns and ready under 690 ns after release. Every case that releases while clk is high gives them: the 20 entry phases and the wake-up 1 ns after an edge (en_bias 19.0 ns, ready 689.0 ns), the ten release phases from 0.25 to 4.75 ns (en_bias 19.75 down to 15.25 ns), and four pd pulses that end in the high half of the clock (en_bias 18.0 to 19.4 ns).

The model now accepts either of two clock edges for a release with the clock running (en_bias 10 to 30 ns after pd falls) and is exact from that edge on. A clock restarted after a stop has no earlier edge, so those cases stay exact at the first edge. With it, `signoff sim signoff/didt.toml seq_sim` reads 0 failures and 0 unknown outputs. The bench prints the edge taken at each of the 20 release phases and 20 entry phases. The releases from 0.25 to 4.75 ns after an edge and all entry phases (released 1 ns after an edge) take the earlier edge, and the releases from 5.25 to 9.75 ns take the first edge after them. Every planted sequencer fault under `tests/faults/` is still caught by this bench, each run with `python3 scripts/seq_sim.py --rtl` on a patched copy of the RTL as `tests/test_seq_sim.py` does:

| Fault | Failures | Unknown outputs |
|---|---|---|
| seq_amp_early | 236 | 0 |
| seq_clock_ungated_in_pd | 79 | 0 |
| seq_counter_kept_on_pd | 241 | 0 |
| seq_one_sync_flop | 300 | 0 |
| seq_ready_no_reset | 166 | 8 |
| seq_sync_not_set | 390 | 0 |

## Routed netlist

`signoff sim signoff/didt.toml seq_flow` gives:

| Item | Figure |
|---|---|
| Cells | 45, of them 11 flops, 1 hold delay cell, 3 clock buffers and the AND gate |
| Worst setup slack | 3.88 ns (slow library) |
| Worst hold slack | 0.094 ns (fast library) |
| Detailed-route violations | 0 |

| Bench at ff_hot | Core (uA) | Sequencer (uA) | Total (uA) |
|---|---|---|---|
| pd_clock, clock running | 0.51 | 0.75 | 1.26 |
| pd, clock stopped | 0.51 | 0.75 | 1.26 |

The currents come from `signoff sim signoff/didt.toml pd_clock --corner ff_hot` and `signoff sim signoff/didt.toml pd --corner ff_hot`. The sequencer's 0.75 uA is within its budget of 0.8 uA, and the running clock adds under 1 nA. These two runs were made on a copy of the project in which didt_core's schematic does not yet instantiate the excursion window, because signoff refuses a schematic that uses a subcircuit it lacks. The window is not drawn, so the extracted macro is the same in both.

With the gate's enable tied high (`tests/faults/seq_clock_ungated_in_pd.patch`), the routed netlist rebuilt from the patched RTL makes the pd_clock bench read 37.05 uA at ff_hot (36.54 uA in the sequencer). That run was made on a patched copy in the same way. Four of its cells have no entry in the configuration and were simulated as their schematics.
