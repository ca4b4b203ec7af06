# Failures met while drawing the top level

Each case below came up in `signoff run signoff/didt_core.toml --only drc,lvs,pex` or in `make lef` while layout/didt_core.py was written, and each was mended in the script.

- vdd shorted to the three enables. The kit buffer's Metal1 is drawn as polygons, and the bounding box of the polygon under the VDD label was taken as the rail. It also covered part of the output X, so a rail tap landed on the output and LVS merged vdd with en_bias_i, en_amp_i and clamp_n_i. The script now splits the polygon into horizontal slabs and taps the slab under the label.
- Metal3 notches (M3.b). Jogs of 0.3 to 0.5 um beside 0.4 um via pads left notches under the spacing rule. A jog shorter than 0.6 um is now drawn at the pad's width.
- Coil pins over budget. The first cut read 4.66 fF of top-level wiring on coilp against 5 fF. Widening the coil pair's pitch to 1.5 um brought it to 4.37 fF. Moving the incoming pair to Metal4 was worse, up to 4.84 fF.
- An empty LEF from a failed run. With the GDS missing, Magic wrote an empty abstract and still exited 0. scripts/core_lef.tcl now checks that didt_core was read and that every pin reached the LEF, and exits 1 otherwise.
- LEF pins outside the outline. Wire ends overhung the macro's edge by 0.1 um, so the pins did too. Pin wires now end flush with the edge.
