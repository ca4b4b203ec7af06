# Crossed stage-2 fault shorted the stage-1 pair

When the stage-1 pair moved to Metal4 to make room for the trim DAC, its drops onto stage 2's inputs stayed on Metal4 too. In the good layout the two drops never meet the other wire's track. The planted fault that crosses stage 2's inputs in the schematic and the layout alike swaps the drops, and then one drop ran across the other wire's Metal4 track. In the sign-off run the fault read a sensitivity of about 0 instead of the crossed pair's -2.92 mV/(mA/ns). It was still counted as caught, but for a short rather than for the crossing.

The drops now run on Metal3 under the Metal4 tracks, with a via stack at each turn. The crossed layout extracts as two nets with an LVS match (`signoff extract signoff/didt.toml didt_core` on a patched copy), and the next sign-off run caught the fault at -2.92 mV/(mA/ns). The pair's top-level share moved from 5.43 to 5.48 fF.
