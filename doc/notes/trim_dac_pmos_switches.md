# Trim DAC range short at ss, 1.08 V, 105 C

The first cut of didt_trim had PMOS switches at L = 0.13 um, with their bodies on vdd: one a bit between the bit's units and the common node, and one a sign toward each stage-1 output. Each gate was the NAND2's output, low when the bit was on. On a working copy of `signoff/didt.toml` that simulated didt_core from its schematic with the leaves extracted (`signoff sim` of the trim bench, not kept), the trim bench read a range of 44.2 mV at ss_hot_low against the row's 60 mV, while tt gave 107.8 mV and ss_cold 76.5 mV.

The DAC compressed at large codes there. One unit moved the output by 0.81 mV, but 63 units moved it by only 0.35 mV each. At ss, 1.08 V and 105 C the stage-1 outputs sit near 0.71 V, so a PMOS switch with its gate at 0 V saw about 0.7 V of gate drive on a source 0.4 V below its body. The bit-5 switch dropped 0.5 V at 5 uA, and the unit drains fell to about 50 mV, deep in triode for the 5 um units.

The switches are now NMOS. An inverter after each NAND2 drives the gate to vdd when the bit is on, so every path is still open in power-down. The units pull the common node down, so an NMOS switch there sees nearly the whole supply as gate drive. The sign switch settles its source about a threshold below vdd and runs as a cascode, which also keeps the units' drain capacitance off the stage-1 output. With these switches the same bench read 96.0 mV at ss_hot_low on the schematic core. The figures on the drawn macro are in the README.
