# didt_bias power-down leakage

The first cut of didt_bias drew 759 nA with en low at ff, 1.32 V, 105 C, against a target of 0.3 uA. The figure came from the mean supply current of a 2 us transient with en held low by a kit buffer. At tt the same cell drew 8 nA.

The power-down pull-up puts pg at vdd. In that cut, the drains of XM2A to XM2D (24 um at L = 0.3u) and of the start-up device XMSU (L = 0.3u) sat on pg. Both are off NMOS at L = 0.3u, which leak 20 to 50 nA/um in this kit when hot, and the pull-up fed them through XRS and the ng pull-down.

Two changes were made:
- An NMOS switch XMS2 (W = 2u, L = 0.13u, gate en) now sits between pg and the drains of XM2.
- XMSU is now L = 0.13u.

The power-down current fell to 43 nA at ff_hot. XMS2 drops about 80 mV while the reference runs, and the lower drain voltage of XM2 cut I_unit by 5%. XRS was shortened from 11.2u to 10.6u to bring it back to 25 uA at tt.

All figures in this note are from the schematic, in a design testbench of didt_bias alone that is not kept in the project.
