# Extraction record reading the wrong views

The first version of scripts/extraction_table.py made the leaves view by setting didt_core's layout to "" in a copy of the sign-off configuration. signoff then took didt_core from its listed schematic together with the schematics of its children, so the leaves were schematic too (the run's cells.spice held no capacitor in any leaf). The closing line of `signoff sim` could not tell the two views apart either.

The copy now leaves didt_core out of the configuration, so the decks' own include of circuit/didt_core.spice stands and the listed leaves are their extractions. Each run is checked by reading its cells.spice: no drawn cell holds a capacitor in the schematic view, every leaf does in the leaves view, and didt_core does in the macro view.
