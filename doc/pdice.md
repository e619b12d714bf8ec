# weft_pdice_lat_1

weft_pdice_lat_1 is the P-DICE latch of "A Quadruple-Node Upsets Hardened Latch Design Based on Cross-Coupled Elements" (Section 3.1), transparent while CK is high. Its core is the paper's, unchanged. Five DICE stages of four nodes each are built from twenty cross-coupled elements (CCEs), and neighbouring stages share N1, N3, N5, N7 and N9. A five-input C-element on N2, N4, N6, N8 and N10 drives X and is closed while CK is high. Six transmission gates, open while CK is high, write DN into the five shared nodes and into X.

Around the core, CK is buffered into NCK and CKI, D is inverted into DN by a tapered driver of three stages, a clock-gated keeper holds X, and Q is an inverter on X, so Q follows D. In hold, the shared nodes and X hold the inverse of D, and N2 to N15 hold D. The schematic is `cells/weft_pdice_lat_1/weft_pdice_lat_1.sch` with 84 devices, and the layout is drawn by `cells/weft_pdice_lat_1/weft_pdice_lat_1_layout.py`.

| port | direction | function |
|---|---|---|
| Q | output | follows D while CK is high, holds while CK is low |
| D | input | data |
| CK | input | clock, transparent while high |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Devices

All devices are sg13_lv_pmos and sg13_lv_nmos at L = 0.13 um, with every pmos bulk on VDD and every nmos bulk on VSS. Widths are totals over the fingers.

| group | devices | pmos W (um) | nmos W (um) | fingers (p, n) | connection |
|---|---|---|---|---|---|
| CCEs | XPC1 to XPC20, XNC1 to XNC20 | 0.41 | 0.15 | 1, 1 | as in the CCE table below |
| C-element | XPE1 to XPE6, XNE1 to XNE6 | 1.2 | 0.5 | 1, 1 | series stacks on N2, N4, N6, N8, N10 from the rails, XPE6 (CKI) and XNE6 (NCK) next to X |
| transmission gates | XPT1 to XPT6, XNT1 to XNT6 | 2.0 | 1.0 | 2, 1 | DN to N1, N3, N5, N7, N9 and X, pmos gated by NCK, nmos by CKI |
| clock buffer | XPB1, XNB1 and XPB2, XNB2 | 2.0 | 1.0 | 2, 1 | CK to NCK, NCK to CKI |
| D driver, input | XPD1, XND1 | 0.84 | 0.55 | 1, 1 | D to DB |
| D driver, middle | XPD2, XND2 | 3.33 | 1.67 | 3, 2 | DB to DM |
| D driver, last | XPD3, XND3 | 10.0 | 5.0 | 8, 5 | DM to DN |
| keeper | XPK1 to XPK4, XNK1 to XNK4 | 0.15 | 0.15 | 1, 1 | stacks from the rails to X, XPK4 (CKI) and XNK4 (NCK) at the rails, three devices gated by Q on each side |
| output | XPQ, XNQ | 1.12 | 0.74 | 1, 1 | X to Q |

The driver has three stages because the transmission gates must write the inverse of D and the D pin must stay at 3 fF or less. The input stage is the kit's sg13g2_dlhq_1 input inverter. The keeper is a stack of four minimum devices on each side because it must lose to the C-element, whose stacks are six devices long. In a scratch DC run outside the repository (1.08 V, 125 C, all four process corners), a keeper of two minimum devices held X below 0.2 V against a C-element stack of 3 um per device, so a two-device keeper would turn a strike on X into a lasting flip of Q. The strike on X in the function bench below shows that the chosen keeper loses.

## CCEs

A CCE joins two nodes a and b of opposite value. Its p-channel device is gated by a and pulls b up, and its n-channel device is gated by b and pulls a down. When a is 0 and b is 1 both devices are on (the on state), and when a is 1 and b is 0 both are off. Each stage is a ring of four CCEs in one direction, so every node of a stage is pulled up by one neighbour's p-channel device and down by the other's n-channel device, and a shared node by two of each.

The text of the paper has lost its figures, so the table below is derived from its words. CCE 1 joins N1 and N2 (Section 3.1). The on and off lists of the worked examples fix the rest: with N1, N3 and N5 struck, CCEs 1, 3, 5, 12, 14 and 20 turn on and CCEs 2, 4, 10, 11, 13 and 15 turn off, and with N1, N3, N5 and N7 struck, CCEs 7 and 16 join the first list and 6 and 17 the second. A falling shared node opens the CCEs that it gates as a and leaves those where it is b, which gives the direction of every CCE named there. CCEs 8, 9, 18 and 19 follow from the same ring pattern in stages 4 and 5. The stages are DICE 1 (N1, N2, N3, N11), DICE 2 (N3, N4, N5, N12), DICE 3 (N5, N6, N7, N13), DICE 4 (N7, N8, N9, N14) and DICE 5 (N9, N10, N1, N15).

| CCE | stage | nodes (a, b) | p-channel gate | p-channel drain | n-channel gate | n-channel drain |
|---|---|---|---|---|---|---|
| 1 | 1 | N1, N2 | N1 | N2 | N2 | N1 |
| 2 | 1 | N2, N3 | N2 | N3 | N3 | N2 |
| 3 | 2 | N3, N4 | N3 | N4 | N4 | N3 |
| 4 | 2 | N4, N5 | N4 | N5 | N5 | N4 |
| 5 | 3 | N5, N6 | N5 | N6 | N6 | N5 |
| 6 | 3 | N6, N7 | N6 | N7 | N7 | N6 |
| 7 | 4 | N7, N8 | N7 | N8 | N8 | N7 |
| 8 | 4 | N8, N9 | N8 | N9 | N9 | N8 |
| 9 | 5 | N9, N10 | N9 | N10 | N10 | N9 |
| 10 | 5 | N10, N1 | N10 | N1 | N1 | N10 |
| 11 | 1 | N11, N1 | N11 | N1 | N1 | N11 |
| 12 | 1 | N3, N11 | N3 | N11 | N11 | N3 |
| 13 | 2 | N12, N3 | N12 | N3 | N3 | N12 |
| 14 | 2 | N5, N12 | N5 | N12 | N12 | N5 |
| 15 | 3 | N13, N5 | N13 | N5 | N5 | N13 |
| 16 | 3 | N7, N13 | N7 | N13 | N13 | N7 |
| 17 | 4 | N14, N7 | N14 | N7 | N7 | N14 |
| 18 | 4 | N9, N14 | N9 | N14 | N14 | N9 |
| 19 | 5 | N15, N9 | N15 | N9 | N9 | N15 |
| 20 | 5 | N1, N15 | N1 | N15 | N15 | N1 |

`tests/test_pdice_topology.py` exports the schematic, builds its CCE and C-element graph with networkx and checks that it is exactly this table, with the C-element on N2, N4, N6, N8 and N10. The same test removes CCE 7 from the netlist, reverses CCE 7, and exchanges N4 and N12, and each of those must fail.

## Layout

The cell is 91 sites wide (43.68 by 3.78 um, 165.11 um2), which misses the goal of 72 sites (130.64 um2) by 19 sites and is listed in `signoff/pending`. The layout script places one row of diffusion strips from left to right:

| strips | devices |
|---|---|
| input | D input stage, clock buffer CK to NCK to CKI, middle driver stage, one strip with D and CK gates at its supply nodes |
| driver | last driver stage of ten fingers and the six transmission gates, on one strip that shares DN |
| C-element | C-element stack, keeper and output inverter on one strip, drawn from the right so that the N2 to N10 gates face the stages |
| stages | two CCE strips per DICE stage, in the order 1, 5, 2, 4, 3 so that every shared node spans at most one other stage |

Some devices are drawn with other fingers than the schematic's: the last driver stage has ten fingers of 1.0 and 0.5 um (10.0 and 5.0 um, as in the schematic), the middle stage's nmos three fingers of 0.555 um (1.665 um, 0.3 % under the schematic's 1.67 um, within the 1 % that LVS allows), and each nmos of the transmission gates and clock buffer two fingers of 0.5 um. Every signal node has one Metal1 wall over its p and n contacts. The transmission gates take NCK and CKI through two poly combs, and the last driver stage takes DM through a third. The n devices stand on 0.48 um and the p devices hang from 3.30 um, which keeps the gates 0.30 um from the pSD edges. The 0.15 um CCE and keeper devices get an Activ pad at each contact, 0.07 um clear of the gate.

The wiring is too dense for Metal1 alone. Nets whose terminals lie more than 3.5 um apart get a Metal3 trunk on one of nine rows, 0.41 um apart, packed from the left. A maze router in `weft/layout/route.py` then connects every terminal over poly, Metal1, Metal2 and Metal3, keeps the kit's widths, spaces and areas against all other nets, fills the notches between shapes of one net and grows islands to the least area. Metal2 keeps 0.25 um clear of the D, CK and Q pins. All Metal2 and Metal3 is written to the LEF as obstruction, so the block router cannot cross the cell on those layers.

Routing takes several minutes, so its result is kept in `cells/weft_pdice_lat_1/weft_pdice_lat_1.routes`, which `make routes` writes and `make layouts` reads back. The file records a digest of the placement, and the layout script refuses it when the placement has changed. `tests/test_route.py` routes a small case across a wall of another net and checks the spaces and areas, and checks the routes file against a moved terminal and garbled lines.

`signoff run signoff/weft.toml --only drc,lvs,pex,lef,original,abutment` passes every item for this cell. `make pinaccess` finds at least 4 access points for every pin, between kit cells and in both flips.

## Sizing

Three benches in `benches/sizing/` set the sizes on the exported schematic at tt (1.20 V, 25 C), ss, sf and fs (1.08 V, 125 C). Each run starts from the held state set with `.ic`, runs ngspice on one thread in its own worker folder, and is judged from node voltages. A node is right when it is within 10 % of VDD of its held rail. Q is flipped when it is on the wrong side of VDD/2. A run is recovered when every storage node, X and Q are right, blocked when Q is right and some node is not, and flipped otherwise.

Charge is injected as the double exponential of the paper's Eq. (1) with tau1 = 200 ps and tau2 = 50 ps, written by `weft/upset/inject.py` as an ngspice EXP current with equal delays, which integrates to exactly Q. The current pulls a node at 1 down and a node at 0 up. `tests/test_inject.py` integrates the simulated current of one source to 1 % of Q and checks the sense for a node at 1 and a node at 0.

### CCE ratio

The contention bench strikes two nodes at once with 150 fC each, 2 ns into hold, and reads the latch 5 ns later. 150 fC takes every storage node across VDD/2 at every ratio of the sweep (a run in which a struck node stays on its side is reported as not upset and fails the bench). It runs one pair of each of the 21 DNU classes, which are the orbits of the 105 pairs under the five rotations of the ring (the only automorphisms of the CCE and C-element graph), together with the paper's pairs of Section 3.2. Every pair runs at both data values. The ratio is Wp:Wn of the CCEs with Wn at the minimum 0.15 um.

Made with `python benches/sizing/contention.py --ratios 2.2,2.3,2.4,2.5,2.6,2.7,2.8,2.9,3.0,3.1,3.2 -j 5 --out build/sizing/contention-final` on the schematic as committed (22 pairs, 2112 runs):

| corner | ratios that recover every pair | first failing ratios | drawn ratio 2.73 (Wp = 0.41 um) |
|---|---|---|---|
| tt | 2.4 to 3.1 | 2.3 and 3.2 | recovers, 0.43 below and 0.47 above |
| ss | 2.3 to 3.0 | 2.2 and 3.1 | recovers, 0.53 below and 0.37 above |
| sf | 2.2 to 2.5 (2.2 is the lowest run) | 2.6 | 9 of 44 runs blocked, all with D = 1 |
| fs | 2.7 to 3.2 (3.2 is the highest run) | 2.6 | recovers, 0.13 below |

Below the window, runs with D = 0 stay blocked, and above it runs with D = 1, eight or nine of the 22 pairs at each failing point, and no run flips Q. At sf with the drawn ratio, the blocked state is one whole stage left at the wrong value, for example N1, N2, N3 and N11 after {N1, N2}. No ratio holds at all four corners, because sf recovers only up to 2.5 and fs only from 2.7. The drawn ratio is near the middle of the window that tt and ss share (2.4 to 3.0), so the sizes hold at typ and slow, and the failures at sf are listed in `signoff/pending`. The window is narrow, 13 to 16 % of the drawn ratio on each side.

All 105 pairs at both data values were then run at the drawn ratio with `python benches/sizing/contention.py --pairs all -j 8 --out build/sizing/all105-final`:

| corner | recovered | blocked | flipped |
|---|---|---|---|
| tt | 210 | 0 | 0 |
| ss | 210 | 0 | 0 |
| sf | 165 | 45 | 0 |
| fs | 210 | 0 | 0 |

The 45 blocked runs at sf all have D = 1, and each is a row of `signoff/pending` with the nodes that stay wrong.

### Write

A write is hard for this core because the shared nodes are held by two CCE devices each and the other nodes of the ring flip only when all five shared nodes have passed the threshold of the devices they gate. Writing a 1 into the shared nodes (D = 0) is the harder case, because the transmission gates' pmos and the last driver's pmos must beat two nmos on each of five nodes at once. The write bench holds the other value, raises CK at 1 ns, changes D at 1.5 ns, lowers CK at 3 ns and reads every node at 5 ns. A write passes when every storage node, X and Q hold the new value 2 ns after CK falls. The write time runs from D at VDD/2 to the last node crossing VDD/2. The strength margin is found by scaling the transmission gates and the last driver stage down together, by bisection in seven steps between 20 % and 100 %, to the least scale that still writes both values. The D pin capacitance is the charge drawn by D over its rising edge divided by VDD.

The sizes were chosen with `python benches/sizing/write.py --sweep -j 8 --out build/sizing/write2`, which tried 64 sets of transmission gate and driver widths at full size and at 80 %. That run was made before the clock buffer was widened to its drawn size, with the CCE ratio as drawn. 19 sets wrote both values at all four corners and 4 of them also at 80 %, the smallest of which is drawn. No set whose last driver stage had less than 6 um of pmos wrote both values at every corner (the sets tried had 3 to 10 um).

Made with `make sizing-write JOBS=8` on the schematic as committed:

| corner | D = 1 written | D = 1 write time (ps) | D = 0 written | D = 0 write time (ps) | D pin (fF) | strength margin |
|---|---|---|---|---|---|---|
| tt | yes | 262 | yes | 301 | 2.80 | writes down to 69 % |
| ss | yes | 427 | yes | 473 | 2.65 | writes down to 69 % |
| sf | yes | 362 | yes | 329 | 2.78 | writes down to 72 % |
| fs | yes | 319 | yes | 391 | 2.76 | writes down to 72 % |

The D pin stays below the 3 fF limit at every corner. It is 0.35 to 0.5 fF above the 2.3 fF that the plan gives for sg13g2_dlhq_1, which was not measured with this bench. The transmission gates and the last driver stage hold 33 um of the cell's 70 um of device width.

### Function

The function bench runs the latch transparent and in hold at all four corners. With CK high, D rises, falls and rises again and Q follows each edge. With CK low, D falls and Q holds 1, CK opens once more with D low and Q falls, and with CK low again D rises and Q holds 0. Every storage node is read at both hold points. The keeper is checked at the three corners at 125 C for 1 ms with the C-element held blocked: a copy of the netlist moves the gates of the C-element's N10 devices to a net that holds the value N10 does not, so X is driven by nothing but the keeper, while D toggles at 100, 500 and 700 ns. The same runs with the keeper's clock devices turned off show why it is there. A strike of 50 fC on X in hold checks that the C-element restores X against the keeper.

Made with `python benches/sizing/function.py -j 3 --out build/sizing/function1` on the schematic as committed:

| corner | D to Q rise (ps) | D to Q fall (ps) | CK to Q fall (ps) | CK pin (fF) | D pin (fF) | checks |
|---|---|---|---|---|---|---|
| tt | 210 | 229 | 150 | 5.66 | 2.80 | 9 of 9 |
| ss | 330 | 352 | 233 | 5.35 | 2.65 | 9 of 9 |
| sf | 270 | 271 | 191 | 5.64 | 2.78 | 9 of 9 |
| fs | 263 | 291 | 182 | 5.56 | 2.76 | 9 of 9 |

| corner | X held 1 ms with the keeper (D = 0, D = 1) | without the keeper, X crosses VDD/2 after |
|---|---|---|
| ss | yes, yes | never (D = 0), 6.8 us (D = 1) |
| sf | yes, yes | never (D = 0), 0.9 us (D = 1) |
| fs | yes, yes | 3.8 us (D = 0), 10.1 us (D = 1) |

X recovered from the strike at every corner and both data values, and so did every storage node and Q. The delays are read on the schematic with 5 fF on Q and 50 ps input edges. They are shown for orientation and are not the characterised timing.

### Sizing on the extracted netlist

The contention and write benches were run again on the netlist that `signoff extract signoff/weft.toml weft_pdice_lat_1` writes, which holds the wiring capacitance of the layout. The shared nodes carry 9 to 20 fF of wiring (N5 19.6 fF, N7 18.8 fF, N9 15.0 fF, N3 13.6 fF, N1 9.1 fF), because the transmission gates at the left end reach them over Metal3 trunks across the stages, while the inner nodes N11 to N15 carry 2 to 3 fF. This difference between neighbouring stages moves the contention results across their limit.

Made with `python benches/sizing/contention.py --netlist build/extracted/weft_pdice_lat_1.spice --pairs all -j 5 --out build/sizing/all105-extracted`:

| corner | recovered | blocked | flipped | schematic, blocked |
|---|---|---|---|---|
| tt | 200 | 10 | 0 | 0 |
| ss | 197 | 13 | 0 | 0 |
| sf | 169 | 41 | 0 | 45 |
| fs | 203 | 7 | 0 | 0 |

Q never flips, but 71 runs stay blocked, most of them in stages 3, 4 and 5, whose shared nodes carry the most wiring. Each is a `weft-plan:case:pdice-dnu-extracted-*` row of `signoff/pending`. Moving the transmission gates next to the stages that share their nodes would shorten those trunks. The one-pair-per-class run (`--pairs classes`, 176 runs) shows 9 blocked runs at sf and 2 at fs, and none at tt and ss, because its pairs miss the weakest members.

Made with `python benches/sizing/write.py --netlist build/extracted/weft_pdice_lat_1.spice -j 3 --out build/sizing/write-extracted`:

| corner | D = 1 written | D = 1 write time (ps) | D = 0 written | D = 0 write time (ps) | D pin (fF) | strength margin |
|---|---|---|---|---|---|---|
| tt | yes | 498 | yes | 541 | 2.54 | writes down to 71 % |
| ss | yes | 892 | yes | 900 | 2.46 | writes down to 76 % |
| sf | yes | 732 | yes | 584 | 2.53 | writes down to 79 % |
| fs | yes | 607 | yes | 715 | 2.52 | writes down to 75 % |

Both values are written at every corner. The write takes about twice as long as on the schematic, because the driver charges the trunks of all five shared nodes, and the margin shrinks from 69 to 72 % to 71 to 79 %. The benches find the devices of the extracted netlist by what they connect, since the extraction numbers them; `tests/test_sizing.py` checks that grouping on a renumbered copy of the exported netlist with the fingers split and drain and source swapped.

## Checks of the bench figures

`tests/test_pdice_benches.py` compares each kind of figure on this page with a second simulation at tt unless named otherwise, and runs in CI. The write time from `.meas` at a 10 ps step agrees to 5 % with the last crossing read from the waveforms of a 2 ps run. The D pin capacitance from the charge over an edge (2.80 fF) agrees with the small-signal capacitance integrated over the swing in 25 AC runs (2.80 fF), to 5 %. D to Q is read again from the waveforms of a 2 ps run, to 5 %. {N1, N2} with D = 1 is blocked at sf and recovered at tt at both steps. At 2 ps the latch writes both values at 72 % of the transmission gate and last driver widths and fails at 66 %, around the 69 % of the write bench. Without the keeper, X crosses VDD/2 at sf after 0.922 us at a 10 ns step and 0.928 us at 2 ns.

## Running the benches

Export the schematic first with `make netlists`; to run on the extracted netlist, run `make extract` and add `SIZING_NETLIST=build/extracted/weft_pdice_lat_1.spice`. Each target then writes its report to `build/sizing/<bench>/report.md` and prints it, and fails if the bench cannot run or, for the write and function benches, if a check fails.

| target | runs |
|---|---|
| `make sizing-contention` | the DNU classes at the drawn ratio, 176 runs; add `RATIOS=2.2,2.3` to sweep, and the drawn ratio is always included |
| `make sizing-write` | both writes at four corners and the strength margin search, about 70 runs |
| `make sizing-function` | transparent and hold at four corners, the keeper for 1 ms at three corners with and without it, and the strike on X, 24 runs |

`JOBS` sets the number of workers, one ngspice run at a time each. The 1 ms keeper runs take a few minutes each, so the function bench is the slowest. The write sweep over candidate sizes runs with `python benches/sizing/write.py --sweep`.

## Not done here

The CCE ratio sweep and the function bench were run on the schematic only; the function bench blocks the C-element through instance names, which the extracted netlist does not keep. The sizing benches are not part of CI. The area goal is missed and the extracted contention runs leave 71 pairs blocked, both listed in `signoff/pending`. The latch has no Liberty yet, and its Verilog model is functional only. The upset model, the DNU, MNU and SNU benches and the critical charge study are not built.
