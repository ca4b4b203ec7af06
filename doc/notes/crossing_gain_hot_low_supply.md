# Gain at hot, slow, low supply

At ss, 1.08 V, 105 C with wcs passives (corner ss_hot_low) the sens bench gave 2.39 mV/(mA/ns) on the schematic, against 2.90 at tt and 3.40 at ff, 1.32 V, -40 C. The floor is 2.25, and 10 fixed-seed mismatch samples went down to 2.30. The spread of 1.42 between the two crossings left 6% of margin at the bottom.

## Where the gain went

The stage gains were read in AC at 10 MHz (a scratch chain deck, later kept as the block benches stage1, stage2 and follower), with gm and gds of the devices from the operating point. Each factor was moved alone from tt:

| Change from tt | Sensitivity (mV/(mA/ns)) | gm·XRS of XM1 |
|---|---|---|
| none | 2.90 | 1.10 |
| vdd 1.08 V / 1.32 V | 2.68 / 3.10 | 1.03 / 1.16 |
| -40 C / 105 C | 3.09 / 2.66 | 1.10 / 1.08 |
| ss / ff | 2.76 / 3.07 | 1.03 / 1.17 |
| wcs / bcs passives | 2.98 / 2.83 | 1.12 / 1.07 |

- Supply. gm·XRS of the reference moved by 13% between 1.08 and 1.32 V. The drain of XM2 sits at vdd - |Vgs| of the PMOS diode, and at L = 0.3u in weak inversion its DIBL changed its current by about 1.2 per volt of Vds, which acts as a change of K.
- Temperature. gm·XRS held within 2%, and the stage gain without the pair's output conductance held within 1%. The loss was the L = 0.3u input pair's gds, which doubles from -40 C to 105 C and shunts RL (the shunt factor went from 0.91 to 0.84 in stage 1).
- Process. gm·XRS is 1.03 at ss and 1.17 at ff, because the reference sits in moderate inversion between the square-law value of 1.0 and the weak-inversion value ln 4.
- The rppd ratios moved by less than 1% over temperature and passives.

## Attempts

| Attempt | Lowest / highest sensitivity at the crossings | Result |
|---|---|---|
| XMS2 gated by vcm, as a cascode that fixes the drain of XM2 | the operating point settled at 3 uA a unit, the reference starved | rejected |
| K = 8, XRS 16u | 2.29 / 3.17, spread 1.38 | rejected, lower current for a small gain in spread |
| stage pairs at L = 0.4u, same W/L | 2.52 / 3.58, spread 1.42 | rejected, the spread did not move |
| XM1 and XM2 at L = 0.9u to 1.5u, same W/L | 2.45 / 3.21 at 0.9u, spread 1.31 | kept at L = 1u |

The beta multiplier is now drawn with XM1 and XM2A to XM2D at W = 20u, L = 1u, the W/L of a stage-1 finger, and the stage-1 loads went from 8.26u to 8.6u to centre the gain. On the schematic the sensitivity then spans 2.53 (ss_hot_low) to 3.30 (ff, 1.32 V, -40 C), with about 12% of margin at each end. The temperature part stays, because longer input pairs gained only a point of shunt factor and cost input capacitance.

The stage-2 tails had no headroom at full-scale swing at 1.08 V and 105 C in the first design runs. The nonlinearity at ss_hot_low was 0.57% of full scale on the schematic in the first `make crossings` run, before the leaves were drawn, and is 0.52% with the leaves extracted in the CI run of `signoff run signoff/didt.toml` (row nonlinearity), against 2%. ss_hot_low is now a corner of the sign-off configuration, so every row holds there in CI.

All figures in this note are from the schematic, in `signoff sim` runs of scratch decks and of the sens bench at the named corners, none of which but the block benches is kept in the project.
