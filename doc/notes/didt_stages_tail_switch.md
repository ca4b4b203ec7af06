# Tail switch position in the gain stages

The first cut placed each power-down switch between the tail source and vss. In the DC testbench at tt, stage 1 drew 505 uA instead of 600 uA and stage 2 279 uA instead of 300 uA, with about 8 mV across each switch.

The tails are units of L = 1u at about 5 uA/um, with gm/Id near 10. A switch drop in the tail source lowers the tail's Vgs by the same amount, so every mV costs about 1% of current. The rest of the stage-1 shortfall came from the tail's low Vds (0.23 V against 0.40 V in the unit diode).

The switches now sit between the pair sources and the tails, where their drop only eats headroom, and the stage-1 tail Vds was raised to about 0.3 V through vcm. Stage 1 now draws 580 uA and stage 2 304 uA at tt. The remaining 3% in stage 1 is the tail's output conductance at 0.3 V against the unit diode's 0.4 V.

All figures in this note are from the schematic, in a DC design testbench of the two stages with a stand-in reference, which is not kept in the project.
