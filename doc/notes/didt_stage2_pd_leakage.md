# Stage-2 leakage in power-down

Widening the stage-2 switches from 20u to 40u, to gain 6 mV of tail headroom, raised the power-down current of the two stages to 350 nA at ff, 1.32 V and 105 C, against 0.3 uA allowed. The transient power-down testbench showed 283 nA in stage 2 alone.

In power-down the stage-1 outputs go to vdd through the loads, so the stage-2 pair conducts and its sources sit at 1.2 V. Each switch then sees the whole supply and leaks about 7 nA/um, and the off tail below it does not help because its drain settles at 15 mV.

The switches went back to 20u, which leak 172 nA for stage 2 and 238 nA for both stages. They drop about 15 mV at 150 uA.

All figures in this note are from the schematic, in a design testbench of the two stages with a stand-in reference, which is not kept in the project.
