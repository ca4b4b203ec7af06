# Wake-up settling read on a matched core

The function bench wakes the core with no line signal. On the schematic both sides of every stage are equal, so outp − outn stays at 0 V from power-down through the whole wake-up. The row wake_settle then reads about 1e-10 mV at every corner whether or not the amplifier has settled, and a slow bias node that left the stages at part current 1 us after enable would pass unseen. A second reading of the plan found the case, and the first runs of the function bench showed it.

The project row wake_settle_mismatch was added. It runs the same bench with fixed-seed mismatch in the whole core, 10 samples at each of tt, ss_cold and ff_hot, and holds the worst settle_mv to 5 mV. With mismatch the final output offsets lie between −8 and +10 mV. In one ff_hot sample, rerun with extra probes, the output read −0.76 mV while still clamped, 560 ns after enable, and −1.874 mV from 600 ns after enable on, the same as its level 5 us after enable. clamp_n rises 592 ns after enable. So the output comes to its final level within about 10 ns of clamp_n rising, and settle_mv is 0 in every sample.
