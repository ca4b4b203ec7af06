# Trim DAC placement and the stage-1 pair's budget

The first drawing of didt_trim put all 63 units in one row, 48 x 18.6 um, with its outputs in the middle of a long side. The stage-1 pair then held 4.83 fF of its 6 fF of top-level wiring. No place in the macro brought that row's outputs within about 15 um of the pair, and 15 um of Metal3 or Metal4 tap on each side would have put the pair over its budget.

Two changes were made:
- The pair's long run moved from Metal3 to Metal4, and its two tracks went from 1 um to 2 um apart. With no DAC, that alone took s1p from 4.83 to 3.72 fF (`make wire-budget`).
- The DAC was redrawn as three rows of units, 20.2 x 29.75 um, to stand between stage 1 and stage 2. Its outputs sit exactly under the pair's two tracks and are reached by via stacks alone. The pair grows by the DAC's width and one gap.

The macro is now 156.05 x 60.88 um (9500 um2). s1p holds 5.43 fF and s1n 5.40 fF of top-level wiring. The DAC's load on each stage-1 output, its own capacitance plus every top-level wire on the net, is 5.9 fF against 10 fF.
