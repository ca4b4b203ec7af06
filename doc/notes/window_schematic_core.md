# Excursion window on the schematic core

didt_window is designed and has its own configuration, `signoff/didt_window.toml`, but it is not drawn, so it is not placed in didt_core and the drawn macro is the one without it. Its macro rows were run on a working copy of `signoff/didt.toml` that simulated didt_core and didt_window from their schematics, with the other leaves extracted and the window instanced on s2p and s2n, its pins driven by the benches under `benches/window_*.sp` (`signoff sim` at each corner, not kept). The trip sweep then rose at 0.1 mA/ns per ns. These are schematic figures and sign off nothing.

| Row | Limit | tt | ss_cold | ff_hot | ss_hot_low |
|---|---|---|---|---|---|
| window_trip, code 8, after the trim search | 24 to 40 mA/ns | 34.3 | 33.9 | 35.1 | 27.1 |
| window_trip_mismatch, 10 samples | 24 to 40 mA/ns | | | 28.9 to 41.7, missed | 5 of 10 runs stopped by the sweep-rate check |
| window_trip_low, code 1 | 2 to 6 mA/ns | 5.04 | stopped by the sweep-rate check | 8.57, missed | 0, missed (flag set with no di/dt) |
| window_catch, wrong outcomes | 0 | 0 | 0 | 0 | 0 |
| window_kickback | at most 1.75 mV | 0.43 to 0.59 over the four corners | | | |

With the window on at code 8 the chain's bandwidth was 625 MHz at ss_cold and at most 836 MHz, the coil resonance 2.37 GHz or more, and the active power 2.17 mW at tt (1.95 mW without the window). In power-down at ff_hot the core drew 0.69 uA and the routed sequencer 0.75 uA, 1.44 uA in all, so the window and its three kit buffers add about 0.18 uA against the plan's 0.05 uA for the window.

Three things are open besides the layout:
- Code 1 is one ladder step, about 12 mV at s2, and the comparators' systematic error at ss_hot_low and ff_hot is as large as that, so window_trip_low is missed. No attempt on it has been made yet.
- The comparator's mismatch is 7.6 to 9.9 mV sigma at s2 (note on the trip spread from cascodes splitting a shared drain), so the code-8 trip spreads to 41.7 mA/ns at ff_hot.
- The hysteresis is 2.6 to 3.1 mV at s2 at tt, ss_cold and ss_hot_low, but below 0.2 mV at ff_hot, against the plan's 2 to 8 mV (DC sweeps of development decks of the window alone, not kept).
- The code-8 sweep now rises at 0.06 mA/ns per ns, which the slowest samples at ss_hot_low need, and has not been rerun.
