# didt_bias

didt_bias is a beta multiplier whose degeneration resistor is rppd. Its current is mirrored by PMOS to the unit diode that defines nbias and to a replica of the stage-1 input that defines vcm. A start-up branch and power-down switches complete it.

## Ports

| Port | Direction | Level at tt | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.2 V | |
| en | input | full-swing CMOS | active high, from a kit buffer |
| nbias | output | 0.41 V | gate of the unit diode (sg13_lv_nmos W = 5u, L = 1u) carrying I_unit |
| vcm | output | 0.67 V | stage-1 input common mode, carries no DC load |

## Reference loop

- XM1 (W = 20u, L = 1u) has the W/L of a stage-1 input finger, so gm·R of every stage follows XRS.
- XM2A to XM2D are four copies of XM1 (K = 4) on XRS (2.8 kohm). gm1·XRS is 1.10 at ss_cold, 1.17 at tt and ff_hot, and 1.05 to 1.28 at the crossings of the operating range, read from the operating point of the schematic in scratch `signoff sim` decks that are not kept.
- The pair was first drawn at L = 0.3u, the length of the input devices. The drain of XM2 follows vdd − |Vgs| of the PMOS diode, and at L = 0.3u its weak-inversion DIBL moved gm1·XRS by 13% between 1.08 and 1.32 V. At L = 1u the sensitivity spread over the crossings fell from 1.42 to 1.30 (see the note on the gain at hot, slow, low supply).
- The PMOS mirror runs at 2.5 uA/um and L = 1u, which keeps its |Vgs| low enough for 1.08 V at -40 C.
- XRG (20 kohm) joins ng to the gates of XM2. It carries no DC current and is the point where the loop is opened for measurement.

I_unit moves with temperature and process, as a constant-gm reference should.

## Common-mode replica

vcm is the gate of six diode-connected copies of XM1 whose sources sit on XRH. Each copy carries one unit, so its Vgs and body bias are those of a stage-1 input device. The drop across XRH stands in for the stage-1 tail (W = 60u, L = 1u, 300 uA at tt). Because I·R of a constant-gm reference scales with Id/gm, this drop follows the tail's saturation voltage over the corners. Six units keep the source resistance of vcm near 2.3 kohm, and a 1 pF MOS capacitor (XMCA, XMCB) holds it against fast steps.

## Start-up and power-down

While nbias is low, the weak PMOS XMSP holds sx high and XMSU drives current from pg into ng, which turns on both diodes. Once nbias rises, XMSN pulls sx to about 8 mV. XMSU then has its gate below its source (ng) and carries no current. The sense branch XMSP/XMSN draws 0.28 to 0.42 uA while the reference runs.

With en low, pg is pulled to vdd, and ng, nbias, vcm and sx are pulled to vss. Every path from vdd then has one of these in series: an off PMOS of L = 1u or more (the mirror, XMSP), or an off NMOS of L = 0.13u (XMS2, XMSU, XMIN).

## Results

The table below is of the first cut, with XM1 and XM2 at W = 6u, L = 0.3u, on the schematic with the 60-unit load described below. Loop and start-up came from `signoff sim signoff/didt.toml bias_loop --corner C` and `... bias_start --corner C`, the other rows from scratch benches at the same corners. The drawn reference at L = 1u is reported in the README (benches bias_loop, bias_start and reference) and in `doc/crossings.md`.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| I_unit in the unit diode (uA) | 25.2 | 14.5 | 40.4 |
| didt_bias supply current (uA) | 225 | 129 | 359 |
| nbias (V) | 0.405 | 0.426 | 0.404 |
| vcm (V) | 0.669 | 0.616 | 0.750 |
| stage-1 tail Vds (V) | 0.297 | 0.195 | 0.422 |
| stage-1 tail Vdsat, PSP vdss (V) | 0.184 | 0.129 | 0.263 |
| tail margin Vds - Vdsat (mV) | 113 | 66 | 159 |
| gm1·XRS | 1.10 | 0.97 | 1.16 |
| loop gain at 1 kHz | -0.458 | -0.499 | -0.439 |
| gain_margin_db | 6.79 | 6.04 | 7.14 |
| settle_ns, enable edge | 85 | 145 | 68 |
| settle_ns, supply ramp | 5 | 19 | 0 |

The tail margin is read on a stage-1 pair in the load, with the input device (W = 72u, L = 0.3u) gated by vcm and the tail (W = 60u, L = 1u) gated by nbias. At the crossings (ss, 1.08 V, 105 C and ff, 1.08 V, -40 C) the margin is 82 and 94 mV, the gain margin at the first is 6.6 dB and its settling 122 ns.

With en low, didt_bias draws 43 nA at ff, 1.32 V, 105 C. This is the mean supply current over 1.5 to 2 us of a transient, with en driven low by a kit sg13g2_buf_1.

vcm does not move (below 0.1 uV) when the two 20 kohm rppd Rb are hung on it with a floating coil. If the coil ends are forced 30 mV away from vcm, vcm follows by 5.6 mV below 10 MHz, 2.6 mV at 100 MHz and 0.9 mV at 300 MHz. A static offset cannot reach a floating coil, so only the fast case occurs in use.

## Loop-gain measurement

bias_loop uses Tian's double injection at XRG. A voltage source in series with a resistor is equivalent to a current source of v/R across it, so the voltage injection is a current of 1/Rg between g2 and ng, and the current injection goes into g2. Both are top-level sources on the flattened inner nets, and the cell is not changed. XRMEAS, a copy of XRG in the bench, gives Rg at the corner, so the bench must follow any change to the size of XRG.

We checked the method twice:
- On a copy of the cell with a real 0 V source and current source in series with XRG, the explicit probe gives the same margin to four digits at all three corners.
- By hand, T = Gm2·(gmPA/gmPB)/(gm1 + gds1 + gdsPA) with Gm2 = gm2/(1 + (gm2 + gmb2 + gds2)·R). With the operating-point values this gives 0.478, 0.519 and 0.462, within 5% of the simulated loop gain.

The loop gain falls monotonically from its DC value (0.39 at 20 MHz and 0.04 at 300 MHz at tt), so the margin is set at DC.

## Benches

Both benches load nbias with 60 units (W = 300u, L = 1u), split as the blocks use them:
- stage 1, two tails of 12 units under input devices (W = 72u, L = 0.3u) gated by vcm, drains on vdd;
- stage 2, 12 units with the drain at 0.3 V;
- followers, 24 units with the drain at 0.3 V.

Load devices use 5 um fingers like the unit diode. nbias carries 30 fF and vcm 8 fF of cparasitic for wiring.

bias_start runs two copies in one transient. Copy a gets en through an sg13g2_buf_1 at 200 ns with the supply up. Copy b has en high and a linear supply ramp from 100 ns to 1.1 us. Both supplies have 1 ohm of source resistance. The settling time is the last time the load current leaves a 2% band around its mean over 2.5 to 2.7 us, counted from en at 50% or from vdd at 98%. A missing edge or a non-positive final current prints no figure.

## Open points

- The vcm source resistance (2.3 kohm) is set by the replica current. Halving it would take about 150 uA more, beyond the 0.25 mA of the block.
- I_unit at ff_hot is 1.6 times that at tt, so the stage currents and the total supply current grow in proportion there.

The scratch testbenches behind the figures that no sign-off bench prints (currents, levels, margins, power-down and the crossings) were design runs and are not kept in the project.
