# Terms of the stage gain that the model needs

The plan gives each stage's gain as RL/((1+η)·Rdeg/2 + 1/gm). On the schematic that form overestimated the stage gains by 16% and 12% (block note of the gain stages), far outside the specification's 5% agreement of model and transistors. Three terms were missing.

- The pair's output conductance shunts RL. The stage gain is therefore taken as gm·RL/(1 + (gm + gmb)·Rs + (RL + Rs)·gds), with gm, gmb and gds summed over the fingers of one side.
- The kit's r3_cmc model reports two resistances for an rppd. r_ac leaves out the contacts, which are about 70 ohm at w = 1u, while r_dc includes them and equals the small-signal resistance at the loads' bias. The model takes r_dc.
- Rs is not Rdeg/2 alone. The tail source under its enable switch is about 20 kohm a side in stage 2, against 0.7 kohm of Rdeg/2, which is worth about 2% of gain, so Rs is Rdeg/2 in parallel with the tail.

With all three, each stage gain in the model agrees with its block run within 0.1% at tt, ss_cold and ff_hot, and the sensitivity within 0.5% of the whole macro (`doc/model.md`, `make model-sweep`). The 16% and 12% come from the schematic. The other figures come from the model bench on the extracted leaves: the resistances and the tail from its block run at tt (`signoff sim signoff/didt.toml model --corner tt`), where r_dc exceeds r_ac by 69.6 ohm on a stage-2 load, and the agreement from the runs of `make model-sweep`. The 2% is the gain of stage 2 from its equation with Rs taken as Rdeg/2 alone against Rs with the tail.
