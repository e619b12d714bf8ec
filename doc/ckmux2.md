# weft_ckmux2_2

weft_ckmux2_2 is a balanced clock mux with X = S ? A1 : A0 and an output stage of drive 2. Two matched select inverters make SN and SP from S (SA gives SN, SB gives SP). Two tristate inverters share the internal net XN. Stage 0 drives XN from A0 while S is low, and stage 1 drives it from A1 while S is high. The output inverter O turns XN into X. Each tristate stage is a stack of four devices with the enable devices at the rails and the data devices at XN, as in the kit's sg13g2_mux2_2. The stack nodes are n4 and n1 in stage 0 and n5 and n3 in stage 1 (p side first). Both data paths hold the same two stages, so A0 and A1 behave alike, and the rise and fall delays are matched by sizing.

| port | direction | function |
|---|---|---|
| X | output | A1 while S is high, A0 while S is low |
| A0 | input | data selected while S is low |
| A1 | input | data selected while S is high |
| S | input | select |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Sizes

All devices are sg13_lv_pmos and sg13_lv_nmos at L = 0.13 um, with the bulk of every pmos on VDD and of every nmos on VSS.

| stage | devices | pmos W (um) | nmos W (um) | fingers |
|---|---|---|---|---|
| SA, SB (select) | XSAP, XSAN, XSBP, XSBN | 0.84 | 0.55 | 1 |
| stage 0 (A0) | XP0E, XP0D, XN0D, XN0E | 1.08 | 0.58 | 1 |
| stage 1 (A1) | XP1E, XP1D, XN1D, XN1E | 1.08 | 0.58 | 1 |
| O (output, drive 2) | XOP, XON | 2.24 | 1.48 | 2 |

The enable devices of a stack (names ending in E) are gated by SP and SN and sit at the rails. XP0E and XN1E take SP, and XN0E and XP1E take SN. The data devices (names ending in D) sit at XN. Within a stack the enable and data devices share one width, so the balance is set by the p and n stack widths alone. The output stage is twice the kit's drive-1 stage and is fixed. The select inverters copy the select inverter of the kit's sg13g2_mux2_2 and carry no data edge.

The widths were found with a scratch sweep that is not part of the repository. It stepped the two stack widths in 0.01 um with the enable width equal to the data width, and a 3 by 3 grid over the select inverter, at schematic level. Every figure in the tables below was made with the commands given here, not taken from that sweep.

## Why this circuit

The data inputs drive the data devices of the two clocked inverters directly, as the kit's mux does. The enable devices sit at the rails and the data devices at XN, so the selected input sees an ordinary inverter, and the architecture accepts this arrangement for a data pin (WEFT architecture, Circuits). `cap_a1_ff` agrees with `cap_a0_ff` to within 0.01 fF, which the bench below shows.

A version with input inverters and transmission gates (three stages) was also tried. It is not kept in the repository, so no figure of it is given here. Its three nets that join the p and n rows (A0N, A1N and XN) each cross both select lines, however, and no floorplan wired in Metal1 alone was found for it within the goal of 12 sites. A buffered version would also cost a gate delay on the clock path.

## Skew bench

The bench `benches/skew_ckmux2_2.sp` holds S low while A0 rises at 1 ns and falls at 2.5 ns, then raises S at 4 ns, and then A1 rises at 5.5 ns and falls at 7 ns. The other data input stays low. Input edges are linear ramps of 166.7 ps from 0 to 100 % (100 ps from 20 to 80 %), X carries 20 fF, and the maximum time step is 5 ps. Delays are taken from 50 % of the input to 50 % of X and are named by the edge of X. The gap is the absolute difference of the rise and fall delays, in ps and as a percentage of their mean. The bench also prints `cap_a0_ff` and `cap_a1_ff`, the charge drawn by the pin over its rising edge divided by VDD.

The bench does not measure the delay from S to X. In the kit's mux, S drives half of the enable devices directly and the other half through one inverter. Here every enable device is driven through SN or SP, one inverter more in each case, so you should expect S to X to be slower than in sg13g2_mux2_2.

To export the schematic and run the bench at one corner (typ, slow, sf or fs), enter:

```
python -m weft.xschem cells/weft_ckmux2_2/weft_ckmux2_2.sch --out build/netlist
python -m weft.spice benches/skew_ckmux2_2.sp --corner typ --netlist build/netlist/weft_ckmux2_2.spice --run build/spice/skew_typ
```

The sign-off corners are typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C). sf and fs (1.08 V, 125 C) are shown for information only.

## Results on the schematic

Made with the two commands above, one run for each corner.

| corner | A0 rise (ps) | A0 fall (ps) | A0 gap (ps) | A0 gap (%) | A1 rise (ps) | A1 fall (ps) | A1 gap (ps) | A1 gap (%) |
|---|---|---|---|---|---|---|---|---|
| typ | 172.59 | 173.51 | 0.92 | 0.53 | 172.60 | 173.51 | 0.92 | 0.53 |
| slow | 257.24 | 254.56 | 2.67 | 1.05 | 257.24 | 254.57 | 2.67 | 1.04 |
| sf | 218.18 | 198.99 | 19.19 | 9.20 | 218.16 | 198.99 | 19.17 | 9.19 |
| fs | 208.74 | 210.83 | 2.09 | 0.99 | 208.72 | 210.84 | 2.12 | 1.01 |

The limit is 5 % at typ and slow, with a stretch goal of 2 %. Both are met at both sign-off corners, and the worst case (A0 at slow, 1.05 %) leaves margin for the layout. `signoff sim signoff/weft.toml skew_ckmux2_2 --schematic --corner typ` and `--corner slow` print the same figures.

At sf the slow n-channel stack pulls XN down late, so X rises late and the gap reaches 9.2 %. The stack widths were chosen for the sign-off corners.

Wiring capacitance on XN slows the fall of X a little more than its rise. Fall is the slower edge at typ and the faster one at slow, so you should expect the gap at typ to grow slightly and the gap at slow to shrink slightly once the cell is extracted.

## Layout and results after extraction

The layout (`cells/weft_ckmux2_2/weft_ckmux2_2_layout.py`) is 12 sites wide (5.76 by 3.78 um, 21.77 um2), which is the area goal exactly. The output inverter, both tristate stacks and SB share one diffusion, and SA sits on its own at the right edge. The data columns are split: A0 gates the p device of the first and the n device of the second, and A1 the other two, so A0 crosses A1 in the channel on a step of poly. XN leaves both rows sideways to the output gates, which keeps the channel between the data columns free for the two pins. `signoff run signoff/weft.toml` finds it clean in the kit's DRC, in LVS against the schematic, side by side with itself and kit cells, and against its LEF.

Every signal pin holds a Via1 landing (a Metal1 pad of 0.29 by 0.21 um, in either direction) clear of the other Metal1 by the 0.18 um spacing.

| pin | Metal1 shape (um) | landing |
|---|---|---|
| X | 0.65 to 0.86 by 0.50 to 3.16 | upright pad anywhere along the wall |
| A0 | 1.98 to 2.69 by 1.71 to 1.92 | flat pad, 0.18 um below the SP track |
| A1 | 2.91 to 3.17 by 1.23 to 1.92, with an arm from x = 1.95 at y = 1.23 to 1.39 | upright pad on the riser |
| S | 4.97 to 5.18 by 1.30 to 1.90 | upright pad, 0.18 um right of the SN wall |

The first layout drew A0 0.16 um tall under the SP track, so a pad centred on it came within 0.155 um of SP and the router found no access point. X and S were also 0.16 um wide. `make pinaccess` now finds at least three access points on every pin of the cell in N and FS, as many as the least pin of sg13g2_dlhq_1 and sg13g2_mux2_2 in the same run. The first LEF is kept as a test case that the check must fail.

The sign-off run simulates the skew bench on the netlist that `signoff extract` writes (wiring capacitance only, 5.1 fF in all). These figures come from `signoff run signoff/weft.toml` on the layout with the redrawn pins (its `spec/values.csv`).

| corner | A0 gap (%) | A1 gap (%) |
|---|---|---|
| typ | 1.01 | 0.70 |
| slow | 0.26 | 0.72 |

As expected from the schematic runs, the gap grows a little at typ and shrinks at slow. Both inputs stay within the 2 % stretch goal at both corners. The wider pins did not move the gaps at the second decimal.

## Comparison with sg13g2_mux2_2

The kit's mux was run through the same bench under the name weft_ckmux2_2 with

```
python -m weft.spice benches/skew_ckmux2_2.sp --corner typ --netlist '$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice' --netlist tests/cases/kit_mux2_2_as_weft_ckmux2_2.spice --run build/spice/kit_typ
```

and likewise for the other corners.

| corner | A0 rise (ps) | A0 fall (ps) | A0 gap (%) | A1 gap (%) |
|---|---|---|---|---|
| typ | 151.66 | 182.03 | 18.20 | 18.36 |
| slow | 221.51 | 268.12 | 19.04 | 19.29 |
| sf | 187.67 | 208.67 | 10.60 | 10.82 |
| fs | 182.36 | 221.97 | 19.59 | 19.79 |

The two cells have the same tristate structure. The kit's mux is faster on the rising edge of X and slower on the falling one, and its gap exceeds 10 % at every corner.

## Pin capacitance

Each data input drives one data pmos (1.08 um) and one data nmos (0.58 um), against 1.00 um and 0.74 um in the kit's mux.

| cell | cap_a0_ff at typ | cap_a0_ff at slow |
|---|---|---|
| weft_ckmux2_2 | 3.31 | 3.14 |
| sg13g2_mux2_2 | 3.52 | 3.34 |

These come from the bench runs above, and `cap_a1_ff` agrees with `cap_a0_ff` to within 0.01 fF in both cells. The bench counts the whole charge of the edge, including the Miller charge of the data devices, so it reads higher than a Liberty pin capacitance. The kit's Liberty libraries give 2.77 fF (sg13g2_stdcell at typ, 1.20 V and 25 C) and 2.60 fF (at slow, 1.08 V and 125 C) for pin A0 of sg13g2_mux2_2. Scaled by the same ratio, A0 of weft_ckmux2_2 comes to about 2.6 fF at typ and 2.4 fF at slow. This is an estimate until the cell has its own Liberty.
