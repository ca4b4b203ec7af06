# Clamp short too weak at ss_cold

The first drawing of didt_clamp kept the schematic's short, an NMOS and a PMOS of 4u each at L = 0.13u. The clamp's block testbench (`clamp` bench of `signoff/didt_clamp.toml`, extracted layout) read 527 ohm at tt, 320 ohm at ff_hot and 1280 ohm at ss_cold, against the row's 600 ohm. At ss_cold the outputs would have been held together by less than half.

While clamped, the outputs sit at 0.37 to 0.42 V. The NMOS gate is at vdd, so at 1.08 V and -40 C it sees only about 0.7 V of gate drive on a source lifted by body effect, and the PMOS, whose gate is at 0 V with 0.4 V on its source, is nearly off. The schematic's comment of about 200 ohm had not been simulated.

XMSN went to 12u, drawn as two single-finger halves of 6u as before. The same testbench then read 326 ohm at ss_cold and 98 ohm at ff_hot (`signoff run signoff/didt_clamp.toml`). The wider device adds a few fF of junction on each output, against 300 fF of load.

Two DRC errors came up first in `signoff run signoff/didt_clamp.toml --only drc,lvs,pex` and were mended in the script:
- M2.d. The 0.3 um en_amp pad was under the Metal2 area minimum of 0.144 um2, so the pad is 0.4 um square.
- Gat.b. A 0.2 um poly strip into the en_amp contact left a notch against its 0.3 um pad, so the strip is drawn at the pad's full height.
