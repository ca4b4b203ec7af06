# Window decision stage too slow for a 2 ns pulse, and short of headroom at ss_hot_low

The window's preamplifier is the load pair of rppd resistors, so its gain is about one and its nodes sit about 0.3 V below vdd. On development decks of the window alone, biased from didt_bias and driven through resistors of stage 2's load (plain ngspice runs, not kept), a step of 55 mV over the code-8 threshold held at s2 set its flag 3.1 ns later at tt and 4 ns later at ss_cold with the first decision stage, a 2/1 um pair on a 10 uA tail into a PMOS mirror. A 2 ns pulse at 1.5 times the threshold set nothing at any corner.

Attempts, each on the same decks:
- Decision tail from 10 to 30 uA: 2.4 ns at tt, 2.8 ns at ss_cold.
- Loads from 17 to 12 kohm with smaller cascodes: 2.2 and 2.9 ns, with the hysteresis down from 4.6 to 2 mV.
- A cross-coupled NMOS pair across the loads, and in another run a cross-coupled PMOS load in the decision stage: both slower, 3 ns or more at tt, because the stage starts from a large imbalance and the positive feedback does not raise its gain-bandwidth.
- Twice the pair currents at the same width: no change.

The delay was set by the decision stage's output slewing through the inverter's threshold near the bottom of its swing. A 2/0.5 um pair on the 30 uA tail into a 3/0.2 um PMOS mirror gives 1.8 ns at tt and 2.6 ns at ss_cold for the held step, and the 2 ns pulse at 1.5 times the threshold now sets its flag at every corner, while the 0.67 times pulse does not.

The first smaller mirror (2/0.3 um) needed 0.7 V of source-gate voltage at ss, 105 C, so its diode sat at 0.38 V, below the pair's tail node plus a saturation voltage. The decision stage then tripped about 50 mV early, and code 8 tripped at 47 mV at s2 at ss_hot_low. The wider, shorter mirror holds its diode near 0.5 V there.
