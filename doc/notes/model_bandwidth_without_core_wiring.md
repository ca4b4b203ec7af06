# Model bandwidth once the core's wire estimates were gone

The model's block decks used to copy the estimated wire loads (cparasitic) of circuit/didt_core.spice onto the nets of the leaf chain. Once the macro was drawn those estimates were removed, so the decks carried no top-level wiring at all. `make model-sweep` then read the model's bandwidth 13.5% above the ac bench of the extracted macro at ff_hot (1117 against 984 MHz), where it had been within 7%.

The decks now take each chain net's top-level share from the drawn macro's extraction in the bench's own netlist, the same difference of macro and leaf capacitance that `make wire-budget` prints, and fail if the macro or a leaf is missing from it. The model then reads 1058 MHz at ff_hot (+7.5%), 829 MHz at tt (-1.4%) and 671 MHz at ss_cold (-5.1%) (`doc/model.md`).
