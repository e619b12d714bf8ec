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

These come from the bench runs above, and `cap_a1_ff` agrees with `cap_a0_ff` to within 0.01 fF in both cells. The bench counts the whole charge of the edge, including the Miller charge of the data devices, so it reads higher than a Liberty pin capacitance. The kit's Liberty libraries give 2.77 fF (sg13g2_stdcell at typ, 1.20 V and 25 C) and 2.60 fF (at slow, 1.08 V and 125 C) for pin A0 of sg13g2_mux2_2. The cell's own Liberty gives A0 2.57 fF at typ and 2.51 fF at slow, the mean over the side states of the other inputs (Against the kit below).

## Against the kit

These tables set weft_ckmux2_2 beside sg13g2_mux2_2 at an input slew of 100 ps and a load of 20 fF. Every figure is read from a Liberty file, the WEFT one from `lib/` and the kit's from its own sg13g2_stdcell libraries. Timing and energy are interpolated bilinearly between the four nearest table points, as static timing does, and the tool refuses a point outside the table rather than extrapolate. The energy is rise_power plus fall_power of the A0 internal power group of X, that is the internal energy of one full A0 cycle without the charge of the load. They were made on 2026-12-21 with

```
python -m weft.compare lib/weft_typ_1p20V_25C.lib weft_ckmux2_2 $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_mux2_2
python -m weft.compare lib/weft_slow_1p08V_125C.lib weft_ckmux2_2 $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_mux2_2
```

The difference is WEFT less the kit, in % of the kit.

| figure | unit | WEFT typ | kit typ | difference (%) | WEFT slow | kit slow | difference (%) |
|---|---|---|---|---|---|---|---|
| A0 to X delay, X rise | ps | 163.09 | 161.36 | +1.1 | 244.95 | 232.90 | +5.2 |
| A0 to X delay, X fall | ps | 164.44 | 188.56 | -12.8 | 243.79 | 272.17 | -10.4 |
| X rise transition from A0 | ps | 61.30 | 59.57 | +2.9 | 96.39 | 91.21 | +5.7 |
| X fall transition from A0 | ps | 55.54 | 62.60 | -11.3 | 89.58 | 98.47 | -9.0 |
| S to X delay, X rise, arc without when | ps | 240.80 | 160.65 | +49.9 | 369.97 | 236.19 | +56.6 |
| S to X delay, X fall, arc without when | ps | 244.79 | 194.52 | +25.8 | 370.52 | 285.58 | +29.7 |
| S to X delay, X rise, slowest arc | ps | 240.80 | 194.21 | +24.0 | 369.97 | 290.31 | +27.4 |
| S to X delay, X fall, slowest arc | ps | 244.79 | 226.96 | +7.9 | 370.52 | 340.25 | +8.9 |
| internal energy per A0 cycle | fJ | 22.26 | 25.14 | -11.5 | 18.02 | 19.04 | -5.4 |
| A0 capacitance | fF | 2.57 | 2.77 | -7.3 | 2.51 | 2.60 | -3.5 |
| A1 capacitance | fF | 2.69 | 2.88 | -6.6 | 2.63 | 2.70 | -2.8 |
| S capacitance | fF | 2.59 | 5.04 | -48.7 | 2.48 | 4.63 | -46.5 |
| leakage (cell_leakage_power) | pW | 293.25 | 309.29 | -5.2 | 1568.55 | 1363.34 | +15.1 |
| area | um2 | 21.77 | 19.96 | +9.1 | 21.77 | 19.96 | +9.1 |

The S to X arc without when is the default arc of each file, and the two files do not fill it alike. The WEFT characteriser writes the slowest side state into it, which is !A0*A1 (S and X rising together) at this point. The kit's default arc is an exact copy of its (!A0 * A1) arc at both corners, while its (A0 * !A1) arc is slower by 34 ps (X rise) and 32 ps (X fall) at typ. Compare the slowest-arc rows, which take the greatest delay over every S arc in both files.

### Bias of the method

The kit's Liberty comes from the kit's own extraction and characterisation. The WEFT files are made by the WEFT characteriser from the netlist of `signoff extract`, which sets `pre_layout=0` on every device and adds the wiring capacitance. To measure what this difference of method alone does, the kit's sg13g2_mux2_2 was extracted and characterised in the same way as weft_ckmux2_2 and compared with the kit's file, on 2026-12-21:

```
signoff extract signoff/weft.toml sg13g2_mux2_2
python -m weft.characterise sg13g2_mux2_2 --description tests/cases/kit_sg13g2_mux2_2.toml --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef --corners typ,slow -j 4 --out build/kit_lib
python -m weft.compare build/kit_lib/weft_typ_1p20V_25C.lib sg13g2_mux2_2 $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_mux2_2
python -m weft.compare lib/weft_typ_1p20V_25C.lib weft_ckmux2_2 build/kit_lib/weft_typ_1p20V_25C.lib sg13g2_mux2_2
```

and likewise at slow. The capacitance rows were made again after the characteriser took the mean over side states, with the same commands.

The bias is the kit's mux as characterised here less the kit's file, in % of the kit's file, with the difference in the unit of the figure. The last two columns are WEFT less the kit's mux with both characterised here, in %.

| figure | bias at typ | bias at slow | one method, typ (%) | one method, slow (%) |
|---|---|---|---|---|
| A0 to X delay, X rise | -10.8 % (-17.4 ps) | -9.4 % (-21.8 ps) | +13.3 | +16.0 |
| A0 to X delay, X fall | -9.0 % (-17.1 ps) | -6.8 % (-18.4 ps) | -4.1 | -3.9 |
| X rise transition from A0 | -3.3 % (-2.0 ps) | -1.7 % (-1.5 ps) | +6.5 | +7.5 |
| X fall transition from A0 | -9.7 % (-6.1 ps) | -6.9 % (-6.8 ps) | -1.7 | -2.3 |
| S to X delay, X rise, arc without when | +16.7 % (+26.9 ps) | +19.4 % (+45.9 ps) | +28.4 | +31.2 |
| S to X delay, X fall, arc without when | +11.7 % (+22.8 ps) | +14.7 % (+41.9 ps) | +12.6 | +13.1 |
| S to X delay, X rise, slowest arc | -3.4 % (-6.7 ps) | -2.8 % (-8.3 ps) | +28.4 | +31.2 |
| S to X delay, X fall, slowest arc | -4.2 % (-9.6 ps) | -3.8 % (-12.8 ps) | +12.6 | +13.1 |
| internal energy per A0 cycle | -11.5 % (-2.90 fJ) | -5.7 % (-1.08 fJ) | +0.1 | +0.3 |
| A0 capacitance | -9.8 % (-0.27 fF) | -6.7 % (-0.17 fF) | +2.7 | +3.4 |
| A1 capacitance | +14.8 % (+0.43 fF) | +19.2 % (+0.52 fF) | -18.7 | -18.5 |
| S capacitance | -6.4 % (-0.32 fF) | -2.4 % (-0.11 fF) | -45.2 | -45.2 |
| leakage (cell_leakage_power) | -21.1 % (-65.3 pW) | -1.7 % (-22.7 pW) | +20.2 | +17.0 |
| area | 0 | 0 | +9.1 | +9.1 |

The method reads the kit's mux 7 to 11 % faster from A0 and 3 to 4 % faster on the slowest S arcs than the kit's own file does. The S rows without when mix that bias with a choice of side state, because the characterised kit mux puts its slowest side state there and the kit's file its faster one.

### What the tables show

The WEFT mux wins on the falling edge of X from A0. It is 24 ps (12.8 %) faster than the kit's file at typ and 28 ps (10.4 %) at slow, while its rising edge is within 2 ps at typ and 12 ps slower at slow. This is the balance it was sized for, with the rise and fall delays 1.35 ps apart at typ against 27.2 ps in the kit's file. The bias accounts for about 70 % of the gain on the falling edge at typ and 65 % at slow. With both cells characterised here, the falling edge is only 4 % faster and the rising edge 13 % (typ) to 16 % (slow) slower. The mean of the two edges is 6 % (typ) and 3 % (slow) below the kit's file, but 4 % and 5 % above the kit's mux characterised here, so the WEFT mux buys its balance mostly by slowing the rise.

The WEFT mux loses on the select path. Over the slowest arcs it takes 1.24 (X rise) and 1.08 (X fall) times the kit's S to X delay at typ, and 1.27 and 1.09 at slow. The bias runs the other way here, so with both cells characterised here the ratios grow to 1.28 and 1.13 at typ and 1.31 and 1.13 at slow. Both slowest WEFT arcs have A0 low and A1 high. There the enable device that must turn on (XN1E when S rises, XP0E when S falls) takes SP, which S reaches through two inverters. A measurement made outside this project once gave this arc as 246 ps against the kit's 153 ps at typ, and the worst S arc as 1.14 to 1.19 times the kit's. The tables here give the arc as 240.80 ps against 160.65 ps in the kit's file, a ratio of 1.50, but that kit figure is its faster side state. Against the kit's slowest arc the ratio is 1.24 for X rising and 1.08 for X falling, and neither lies between 1.14 and 1.19.

The energy per A0 cycle is 11.5 % lower than the kit's file at typ and 5.4 % lower at slow, which the bias explains entirely. With one method both muxes need the same energy to within 0.3 %. The S input loads its driver with about half the kit's capacitance, because S drives only the select inverter SA. A0 and A1 read 3 to 7 % below the kit's file and within 0.12 fF of each other. The characteriser takes each input's capacitance as the mean over every side state of the other inputs, because a selected data input draws the charge of the stage it switches and a deselected one does not. The kit's mux characterised here reads A1 0.8 fF above A0, so with one method WEFT's A1 is 19 % below the kit's. The leakage is 5 % lower than the kit's file at typ and 15 % higher at slow, but 17 to 20 % higher with one method. The WEFT mux has 16 devices against the kit's 14. The cell is one site wider than the kit's mux, 9.1 % more area.

Two second calculations back the tables. OpenSTA 3.1.0 `report_dcalc` on the kit's typ file, with an input transition of 0.1 ns and a load of 0.02 pF, gives the A0 delays and transitions and both slowest S delays within 0.005 ps of the tool, and the comparison tests hold those figures. The skew bench run on the extracted kit netlist at typ,

```
python -m weft.spice benches/skew_ckmux2_2.sp --corner typ --netlist build/extracted/sg13g2_mux2_2.spice --netlist tests/cases/kit_mux2_2_as_weft_ckmux2_2.spice --run build/spice/kit_extracted_typ
```

gives the A0 to X delays as 149.15 ps (X rise) and 177.52 ps (X fall) and `cap_a0_ff` as 3.05 fF, against 143.95 ps, 171.50 ps and 3.04 fF in the kit's mux as characterised here. The bench reads the delays 3.6 % (rise) and 3.5 % (fall) higher, although it holds A1 low and the Liberty takes the slower of the two A1 states. A quadratic through the first three loads of each table reads 1.6 ps (rise) and 2.9 ps (fall) more than the bilinear value at 20 fF, so part of the difference is the interpolation between 1 fF and 46.8 fF. The rest is not explained here.
