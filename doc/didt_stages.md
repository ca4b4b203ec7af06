# didt_stage1 and didt_stage2

Both gain stages are resistor-loaded NMOS pairs with one tail source per side and the degeneration resistor Rdeg between the two sources, so no DC current flows in Rdeg. Loads and Rdeg are rppd, and the tails are units (W = 5u, L = 1u) gated by nbias, so the gain is a ratio of rppd values once the constant-gm reference fixes gm·R. Stage 1 also holds the two Rb resistors that bias the coil at vcm. Each stage is non-inverting by port naming: outp is the drain of the device gated by inn.

## Ports

| Port | didt_stage1 | didt_stage2 |
|---|---|---|
| vdd, vss | supply | supply |
| inp, inn | coil ends, DC at vcm through Rb | stage-1 outputs, DC coupled |
| outp, outn | to stage 2, 0.85 to 0.89 V | to the followers, 0.86 to 0.88 V |
| nbias | tail gates, 12 units a side | tail gates, 6 units a side |
| vcm | Rb common end | (none) |
| en | active high | active high |

## Sizes

| Device | Stage 1 | Stage 2 |
|---|---|---|
| input pair | 72u/0.3u, 12 fingers, 4.2 uA/um | 30u/0.3u, 6 fingers, 5 uA/um |
| tail per side | 60u/1u, 12 units | 30u/1u, 6 units |
| power-down switch per side | 20u/0.13u between pair source and tail | 20u/0.13u between pair source and tail |
| Rdeg | 320 ohm (rppd 2u x 2.22u) | 1.4 kohm (rppd 1u x 5.16u) |
| RL | 1.15 kohm (rppd 2u x 8.6u) | 2.1 kohm (rppd 1u x 7.98u) |
| Rb | 24 kohm (rppd 0.5u x 46u) to vcm through a transmission gate | |

At tt the pairs give gm = 4.5 mS and 2.2 mS with η = gmb/gm = 0.10, so D1 = gm·Rdeg/2 = 0.73 and D2 = 1.53. The plain formula A = RL/((1+η)·Rdeg/2 + 1/gm) overestimates the gains by 16% and 12%, because the output resistance of the L = 0.3u pair shunts RL. With degeneration it is 7.6 kohm in stage 1 and 20 kohm in stage 2, and with it the formula comes within 2% of the simulated gains. The loads were set from simulation.

D1 is below the value of 1 first planned. The first cut had D1 = 0.95, which gave 5.9 nV/√Hz at the input at 105 C and left the stage-2 tails 36 to 47 mV inside triode at 1.08 V and 105 C. D1 = 0.73 gives 5.3 nV/√Hz and raises the stage-1 output by 60 mV there, at the cost of stage-1 linearity (0.30% instead of 0.20% at ss_cold). Stage 2 went from 24u to 30u and its switches from 10u to 20u for the same reason.

## Power-down

With en low and nbias at vss, every path from vdd has an off NMOS of L = 0.13u in series with an off tail. Rb is opened by its transmission gate, and the inputs are tied to vss by two 0.5u switches, because the coil floats once Rb is open. The stage-1 outputs rise to vdd through RL, which puts the stage-2 pair gates at vdd and the full supply across the stage-2 switches. Those switches therefore dominate the leakage and are kept at 20u (see the note on stage-2 leakage).

## Results

The figures below come from testbenches of the two stages together, with stage 2 loaded by two followers (30u/0.3u, 12-unit source and 310 fF each) and the core's wiring estimates on every net between blocks. A stand-in reference (a K = 4 beta multiplier with an ideal mirror, rppd resistor, and a vcm replica on a fixed 0.31 V tail drop) drives nbias and vcm. Its unit current is 25.1, 16.8 and 36.9 uA at tt, ss_cold and ff_hot. Gains and linearity come from DC sweeps, and power-down current from a transient. These runs are of the first cut, with the stage-1 loads at 8.26u. The loads are now 8.6u, which gives A1 = 2.46 at tt on the schematic (`signoff sim crossings/didt.toml stage1 --corner tt --schematic`) and 2.46 with the leaves extracted (`signoff run signoff/didt_stage1.toml` in CI), and the drawn stages are reported in the README and in `doc/crossings.md`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| stage-1 supply current (mA) | 0.580 | 0.377 | 0.861 |
| stage-2 supply current (mA) | 0.304 | 0.193 | 0.454 |
| vcm applied (V) | 0.733 | 0.797 | 0.672 |
| stage-1 output DC (V) | 0.880 | 0.854 | 0.886 |
| stage-2 output DC (V) | 0.878 | 0.857 | 0.880 |
| A1 | 2.392 | 2.395 | 2.360 |
| A2 | 1.553 | 1.561 | 1.521 |
| A1·A2 | 3.716 | 3.737 | 3.589 |
| stage-1 -3 dB (GHz) | 1.45 | 1.33 | 1.58 |
| stage-2 -3 dB (GHz) | 1.51 | 1.36 | 1.66 |
| both stages -3 dB (MHz) | 1028 | 931 | 1126 |
| differential input capacitance at 1 GHz (fF) | 79.7 | 76.6 | 83.8 |
| worst deviation from a line, stage 1 (% of full scale) | 0.14 | 0.30 | 0.09 |
| worst deviation from a line, both stages (% of full scale) | 0.43 | 0.86 | 0.45 |
| stage-1 tail Vds minus Vdsat at full scale (mV) | 121 | 163 | 51 |
| stage-2 tail Vds minus Vdsat at full scale (mV) | 214 | 189 | 197 |

Full scale is ±55 mV at the stage-1 input, and the deviation is taken relative to the fitted output amplitude (about 0.2 V differential at the stage-2 output). Vdsat is the PSP saturation voltage (vdss) of the tail.

Noise was run at 105 C with the sparse solver. Referred to the stage-1 input, stage 1 with its tails gives 5.34 and 5.13 nV/√Hz at 10 and 100 MHz at tt, and 5.07 and 4.86 nV/√Hz at ff_hot. With stage 2 the figures are 7.20 and 6.94 nV/√Hz at tt. At 10 MHz Rdeg gives 31% of the stage-1 noise power, the pair 34% (7% of it flicker), the loads 22% and the tails 12%. The total 1/f part equals the white part just below 1 MHz. Rb adds nothing, because the coil shunts it.

In power-down the two stages draw 238 nA at ff_hot (67 nA in stage 1 and 172 nA in stage 2). On enable, Rb brings the inputs from vss to vcm within 50 ns at ss_cold and ff_hot.

## Headroom at 1.08 V and 105 C

| Figure | ss | ff |
|---|---|---|
| stage-1 output DC (V) | 0.704 | 0.651 |
| stage-2 output DC (V) | 0.724 | 0.670 |
| follower output DC (V) | 0.252 | 0.265 |
| A1·A2 | 3.378 | 3.449 |
| both stages, deviation from a line (%) | 0.35 | 0.53 |
| stage-1 tail Vds minus Vdsat (mV) | 50 | 28 |
| stage-2 tail Vds minus Vdsat (mV) | 0 | -6 |

The L = 1u units need a Vds of 0.23 to 0.26 V at 105 C (PSP vdss at the constant-gm current), not the 0.12 V first budgeted. At 1.08 V the stage-2 tails therefore sit at the edge of saturation at the peak of full-scale swing. The gain stays within 10% of its value at tt, because a tail in triode only shunts Rdeg/2. The follower output at 0.25 V is above the 0.21 V that its source needs with the budgeted 0.12 V, but below the 0.34 V that a unit would need at ff and 105 C.

## vcm

vcm must be the Vgs of a stage-1 input device plus enough for the tail to stay saturated. For 50 mV above Vdsat at full-scale swing, including about 20 mV across the switch, the least vcm is 0.66 V at tt, 0.68 V at ss_cold and 0.67 V at ff_hot. The upper end is set at ff, 1.08 V and 105 C by the input pair, which keeps 50 mV above its own Vdsat at full-scale swing up to a vcm of about 0.69 V. This figure is estimated from the pair's mid-scale Vds less the swing.

## Open points

- With didt_bias in place of the stand-in, its lower unit current at ss_cold (14.5 uA) gives A1·A2 = 3.45 and a deviation of 1.17% for both stages at ss_cold. Linearity at ss_cold is set by the smallest load drops, so it follows the reference current there.
- The stage-2 tails at 1.08 V and 105 C have no margin at full-scale swing (see above).

The figures of this note are from the schematic. Its testbenches, with their stand-in reference, were design runs and are not kept in the project. The stages are judged in the whole macro by the sign-off benches.
