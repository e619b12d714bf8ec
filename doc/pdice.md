# weft_pdice_lat_1

weft_pdice_lat_1 is the P-DICE latch of "A Quadruple-Node Upsets Hardened Latch Design Based on Cross-Coupled Elements" (Section 3.1), transparent while CK is high. Its core is the paper's, unchanged. Five DICE stages of four nodes each are built from twenty cross-coupled elements (CCEs), and neighbouring stages share N1, N3, N5, N7 and N9. A five-input C-element on N2, N4, N6, N8 and N10 drives X and is closed while CK is high. Six transmission gates, open while CK is high, write DN into the five shared nodes and into X.

Around the core, CK is buffered into NCK, and four small inverters beside the transmission gates make CKI, CKIA, CKIB and CKIC from it, D is inverted into DN by a tapered driver of three stages, a clock-gated keeper holds X, and Q is an inverter on X, so Q follows D. In hold, the shared nodes and X hold the inverse of D, and N2 to N15 hold D. The schematic is `cells/weft_pdice_lat_1/weft_pdice_lat_1.sch` with 90 devices, and the layout is drawn by `cells/weft_pdice_lat_1/weft_pdice_lat_1_layout.py`.

| port | direction | function |
|---|---|---|
| Q | output | follows D while CK is high, holds while CK is low |
| D | input | data |
| CK | input | clock, transparent while high |
| VDD | supply | 1.2 V |
| VSS | ground | 0 V |

## Devices

All devices are sg13_lv_pmos and sg13_lv_nmos, with every pmos bulk on VDD and every nmos bulk on VSS. The CCEs have 0.20 um gates, set by the stability bench below, and every other device has 0.13 um gates. Widths are totals over the fingers.

| group | devices | pmos W (um) | nmos W (um) | L (um) | fingers (p, n) | connection |
|---|---|---|---|---|---|---|
| CCEs | XPC1 to XPC20, XNC1 to XNC20 | 1.135 | 0.45 | 0.20 | 1, 1 | as in the CCE table below |
| C-element | XPE1 to XPE6, XNE1 to XNE6 | 1.2 | 0.5 | 0.13 | 1, 1 | series stacks on N2, N10, N4, N8, N6 from the rails (the order of the stage tiles), XPE6 (CKI) and XNE6 (NCK) next to X |
| transmission gates | XPT1 to XPT6, XNT1 to XNT6 | 3.6 | 1.8 | 0.13 | 4, 4 | DN to N1, N3, N5, N7, N9 and X, pmos gated by NCK, nmos by CKIA (N1, N3), CKIB (N5, N9), CKIC (N7) and CKI (X) |
| clock buffer | XPB1, XNB1 | 2.0 | 1.0 | 0.13 | 2, 1 | CK to NCK |
| clock inverters | XPB2 to XPB5, XNB2 to XNB5 | 0.6, 0.6, 0.9, 0.6 | 0.3, 0.3, 0.45, 0.3 | 0.13 | 1, 1 | NCK to CKI, CKIA, CKIB and CKIC |
| D driver, input | XPD1, XND1 | 0.84 | 0.55 | 0.13 | 1, 1 | D to DB |
| D driver, middle | XPD2, XND2 | 6.0 | 3.0 | 0.13 | 5, 5 | DB to DM |
| D driver, last | XPD3, XND3 | 18.0 | 9.04 | 0.13 | 16, 16 | DM to DN |
| keeper | XPK1 to XPK4, XNK1 to XNK4 | 0.15 | 0.15 | 0.13 | 1, 1 | stacks from the rails to X, XPK4 (CKI) and XNK4 (NCK) at the rails, three devices gated by Q on each side |
| output | XPQ, XNQ | 1.12 | 0.74 | 0.13 | 1, 1 | X to Q |

The driver has three stages because the transmission gates must write the inverse of D and the D pin must stay at 3 fF or less. The input stage is the kit's sg13g2_dlhq_1 input inverter. The keeper is a stack of four minimum devices on each side because it must lose to the C-element, whose stacks are six devices long. The deck `benches/keeper_fight.sp` sets each C-element stack, all devices on, against keeper stacks of two, three and four devices and reads X once it has settled. Run it with `python -m weft.spice benches/keeper_fight.sp --corner fs --run build/keeper/fs` (also typ, slow and sf); `tests/test_keeper_fight.py` runs it at every corner and checks that its sizes are those of the schematic:

| corner | VDD (V) | X pulled up against 2, 3, 4 keeper devices (V) | X pulled down against 2, 3, 4 keeper devices (V) |
|---|---|---|---|
| tt | 1.20 | 0.32, 0.73, 0.89 | 0.27, 0.16, 0.11 |
| ss | 1.08 | 0.35, 0.75, 0.85 | 0.19, 0.12, 0.08 |
| sf | 1.08 | 0.66, 0.83, 0.90 | 0.36, 0.20, 0.14 |
| fs | 1.08 | 0.25, 0.53, 0.75 | 0.19, 0.12, 0.09 |

A keeper of two devices holds X below VDD/2 against the pull-up at tt, ss and fs, so a strike that flips X would stay, and three devices leave X at 0.53 V at fs, just under VDD/2. With four, the C-element takes X past VDD/2 by at least 0.21 V at every corner. The strike on X in the function bench below shows the chosen keeper losing in a transient.

The devices hold 121.8 um of width and 18.1 um2 of gate area, against 69.9 um and 9.1 um2 with the first sizes (CCEs 0.41/0.13 and 0.15/0.13 um, transmission gates 2.0/1.0 um, last driver stage 10.0/5.0 um). The CCEs take 31.7 um and 6.3 um2 of that, and the transmission gates and the last driver stage 59.4 um.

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

The cell is 151 sites wide (72.48 by 3.78 um, 273.97 um2), which misses the goal of 72 sites (130.64 um2) by 79 sites and is listed in `signoff/pending`. The floorplan before this one was 120 sites wide and had the transmission gates at its left end; the one before that, with the first sizes, was 91 sites. The layout script places one row of diffusion strips from left to right:

| strips | devices |
|---|---|
| input | D input stage, clock buffer CK to NCK, middle driver stage of five fingers, one strip with D and CK gates at its supply nodes |
| driver | last driver stage of sixteen fingers |
| stage tiles | one tile per DICE stage in the order 1, 5, 2, 4, 3, so that every shared node spans at most one other stage; each tile holds its series device of the C-element, its two CCE pairs, and the transmission gate of its right shared node on the diffusion of its first CCE pair, and tiles 5, 4 and 3 are drawn mirrored |
| clock inverters | NCK to CKIA after stage 1 (gates of N1 and N3), to CKIB after stage 2 (N5 and N9), to CKIC after stage 4 (N7) and to CKI after stage 3 (X, the C-element and the keeper) |
| output | transmission gate of X, the clocked end of the C-element, the keeper and the output inverter |

The C-element is split into its five series devices, one in each tile, in the stack order N2, N10, N4, N8, N6 of the schematic, so that only the two chain nets (ep on the p side, en on the n side) run from tile to tile. Each group of transmission gates takes CKI from an inverter of its own beside it, so that only NCK and DN run the length of the cell. The last driver stage is drawn as sixteen fingers of 1.125 and 0.565 um, and each transmission gate as four fingers of 0.9 and 0.45 um. Every signal node has one Metal1 wall over its p and n contacts. The n devices stand on 0.48 um and the p devices hang from 3.30 um.

Between the two CCE pairs of a tile, each end wall reaches the gate column just beyond the other wall in poly: a contact beside the wall and a poly line under the other wall to the gate stub, one in the upper part of the channel and one in the lower part. Without them seven nets must cross between the two pairs over six Metal2 rows that a Via1 can reach, and no routing order or negotiation found room (Floorplan trials below).

Cell Metal2 stays between the two power-grid bands. There is room for 8 Metal2 rows at the 0.41 um pitch, from y = 0.455 to 3.325 um, and a Via1 on the outer two would bring its Metal1 pad within 0.22 um of a rail, so those two take nets with few taps: the en chain below and NCK above. Nets whose terminals lie more than 3.5 um apart get a Metal2 trunk. A maze router in `weft/layout/route.py` connects every terminal over poly, Metal1 and Metal2 only, keeps the kit's widths, spaces and areas against all other nets, fills the notches between shapes of one net and grows islands to the least area. It routes by negotiated congestion: every iteration routes every net again, and a net may cross the space of another net's route at a cost that grows 1.5 times per iteration, plus a cost for every earlier iteration that crossed there. Routing with seed 82 took 12 iterations and about 24 minutes on one core. Its result is kept in `cells/weft_pdice_lat_1/weft_pdice_lat_1.routes`, which `make routes` writes and `make layouts` reads back; the file records a digest of the placement, and the layout script refuses it when the placement has changed. When a net still crosses another or has no path after the last iteration, or the fill fails, `make routes` fails and leaves neither a new routes file nor `build/gds/weft_pdice_lat_1.gds`, so `make layouts` draws the cell again from the committed routes. The partial routes of a negotiation that did not converge are written to `build/gds/weft_pdice_lat_1.unrouted.gds` for you to inspect.

`signoff run signoff/weft.toml --only drc,lvs,pex,lef,original,abutment` passes every item for this cell (run of 2026-12-20), the kit DRC without density finds no error, the band test finds no Metal2 or Via1 in the band, and `make pinaccess` finds 4 access points for Q, D and CK between kit cells in both flips. Two changes made that possible: where two poly contact pads of one net meet at a corner, the router's fill now joins them with a bar of the full poly width, and a Metal1 island whose ends are blocked grows into a box of the least area around it (`tests/test_route.py` has a case of each). The clocked C-element gate contact sits 0.05 um lower than in the first routed trial, which put its pad 0.169 um from the ep5 wall.

The extracted netlist puts this wiring capacitance on the storage nodes. `make wiring` (`python -m weft.wiring build/extracted/weft_pdice_lat_1.spice --pending signoff/pending`, part of `make check`) sums every capacitor of the cell with the net on either side, on the netlist that `make extract` wrote, and judges each storage node against the load that the sizing benches put on it: 10 fF on a shared node and 3 fF on any other. X carries no load in the sizing, so it is reported without a limit. A node over its limit fails the step unless it has a `weft-plan:case:wiring-<node>` row in `signoff/pending`, and a row whose node is back within its limit fails it too (make extract of 2026-12-21):

| net | fF | net | fF | net | fF |
|---|---|---|---|---|---|
| N1 | 11.00 | N7 | 8.02 | N13 | 2.36 |
| N2 | 3.22 | N8 | 3.50 | N14 | 1.51 |
| N3 | 12.48 | N9 | 14.32 | N15 | 1.32 |
| N4 | 3.53 | N10 | 3.69 | X | 5.12 |
| N5 | 15.10 | N11 | 2.37 | | |
| N6 | 3.76 | N12 | 1.79 | | |

The floorplan before this one, with the transmission gates at the left end and Metal3 trunks, gave 10.60 to 22.66 fF on the shared nodes. Four shared nodes still carry more than the 10 fF that the sizing assumes: N3, N5 and N9 join two stages with another stage between them in the fold, and N1 joins the first two tiles over their whole width. The five C-element inputs N2, N4, N6, N8 and N10 carry 3.22 to 3.76 fF against 3 fF, the only inner nodes over it. No run has separated the cause. Each of the nine nodes is a row of `signoff/pending`. `tests/test_wiring.py` checks the sums on a small case against hand sums, with a coupling capacitor between two storage nodes counted on both, a shared node at 10.00 fF that passes and one at 10.01 fF that fails, an inner node at 3.00 fF that passes and one at 3.01 fF that fails, two nodes over the limit in both orders, X without a limit, listed misses, stale rows, and garbled, missing and unextracted netlists and pending lists, which must fail. As a second measurement it charges each node of the case with 1 uA in ngspice, with every other net held at 0 V, and the capacitance from the slope agrees with the sum within 2 %.

### Power grid

The platform's `pdn.tcl` drops a via stack from Metal1 to TopMetal1 onto both rails wherever a TopMetal1 stripe crosses them, and a cell of this width always lies under one. `make template` measures the stack's Metal2 pad (1.84 by 0.29 um on the rail centre line) from a grid that OpenROAD builds with that file, and writes a band of 0.355 um on either side of each rail centre line into the row template, in which no cell may put Metal2 or Via1. This layout keeps to it: the band test passes, and the cell has no Via2 or any layer above Metal2. `make pdngrid` places every drawn cell in N and FS under both stripes, shifted by three sites at a time so that the stack pads cover the whole cell (228 instances), and the kit DRC without density finds no error in its 862 rules (run of 2026-12-20). On the floorplan before this one it found 1018 errors, all in this cell (M2.a 12, M2.b 104, M3.b 690 and V2.b 212), where its Metal2 inside the band and its Metal3 and Via2 met the stacks.

### Abstract

`make lef` writes the cell's Metal1 and Metal2 as solid obstructions, so that the router and its pin access see a few large shapes instead of every wire. The abstract of this cell holds 42 rectangles, against 520 in the one of commit 393c656, which gave every Metal1 wire as an obstruction rectangle of its own.

Each power pin is its rail alone. The straps that join the devices to the rails lie under the Metal1 obstruction, because the router never connects to a power pin inside the cell. The Metal1 obstruction covers the cell between the rails, from its first to its last Metal1, less a ring around each signal pin one Via1 pad (0.29 um) and the Metal1 space (0.18 um) wide, both read from the platform's tech LEF. Within that ring the cell's own Metal1 stays in the obstruction as drawn, so the router sees the same shapes near a pin as in an abstract of exact shapes. `make pinaccess` finds as many access points on every pin of both WEFT cells and of their kit neighbours as it did with exact shapes. A ring of only the Metal1 space cost pin S of weft_ckmux2_2 one of its five access points, which is why the ring is a pad wider. This cell has 18 Metal1 obstruction rectangles.

The Metal2 obstruction runs from band to band and from one cell edge to the other, with a landing at each signal pin, 9 rectangles with 4 landings, and `python -m weft.lef gaps` finds no other opening wider than a Metal2 track. Pin Q runs up to 0.42 um below the VDD rail centre and its only clear landing lies next to the band, so its landing opens up to the band rather than leave a strip of obstruction narrower than a wire; `tests/test_lef.py` has that case. No channel is kept for crossing, so the router cannot cross the cell on Metal2 between the bands.

The obstruction reaches both cell edges because of the track grid. Metal2 tracks are 0.42 um apart against the 0.48 um site, so the grid meets the cell at any offset. An obstruction that stops short of the edge, as the one of commit 393c656 did by 0.12 um on the left and 0.485 um on the right, leaves a track over the cell at some offsets that passes within the Metal2 space of the obstruction without entering it, which the router takes as free and cannot use. With the obstruction up to the edge, every Metal2 track over the cell either enters the obstruction or keeps its space from it, except inside a landing. `tests/test_lef_edge.py` checks this for every committed LEF at every offset on the 5 nm grid, with the track pitch of the platform's `make_tracks.tcl`, the wire width and spacing table of its tech LEF, and the cell as drawn and mirrored in x. It fails on the abstract of commit 393c656 (kept as a case) in both orientations. A track beside the cell, outside its edge, keeps its space from the obstruction as it would from any abutting cell whose Metal2 reaches its edge, and it is not checked.

The cost of pin access is a benchmark figure of `make pinaccess`: the CPU seconds of OpenROAD's `pin_access` in the block that holds the cell between its two kit neighbours, less those of a block that holds the two kit cells alone. The target is at most 3 s of one core per placement, so that the register bank can route sixteen of these latches at distinct track offsets in its CI budget. Made with `make pinaccess` on 2026-12-21 on a machine shared with the sizing benches:

| abstract | orientation | block (s) | kit cells alone (s) | own cost (s) | own cost against the kit cells alone |
|---|---|---|---|---|---|
| commit 393c656, every wire | N | 37.49 | 1.13 | 36.36 | 32 times |
| commit 393c656, every wire | FS | 44.23 | 1.92 | 42.31 | 22 times |
| solid obstructions | N | 2.61 | 1.32 | 1.29 | 1.0 times |
| solid obstructions | FS | 3.39 | 1.96 | 1.43 | 0.7 times |

Each P-DICE placement now costs 1.3 to 1.4 s of one core in pin access, within the 3 s target, against 36 to 42 s before. In the CI run at 3b323d9 on two pinned cores (CI budget page, CI with the Liberty of both cells), the same abstract cost 1.53 s in N and 2.81 s in FS. The figure depends on the load of the machine, and in FS it came within 0.19 s of the target. The clock mux costs 0.1 to 0.3 s either way.

### Routed block

`block/word16/report.md` places and routes 16 of these latches with a weft_ckmux2_2 clock among kit cells at 74.9 % utilisation, and the same block with sg13g2_dlhq_1 and sg13g2_mux2_2 on the same die. Made with `make -C block/word16` on 2026-12-21 at the commit of the abstract above, beside the run of 2026-12-20 on the abstract of commit bf8e826, which gave every wire:

| | 16 × weft_pdice_lat_1, solid obstructions | 16 × weft_pdice_lat_1, every wire | 16 × sg13g2_dlhq_1 |
|---|---|---|---|
| utilisation | 74.9 % | 74.9 % | 12.6 % |
| DRT violations at the end | 0 after 19 iterations | 0 after 20 iterations | 0 after 2 iterations |
| kit DRC errors without density | 0 | 0 | 0 |
| wirelength | 1343 um | 1354 um | 1644 um |
| Metal4 wirelength | 216 um | 195 um | 0 um |
| global route with pin access | 4.1 s | 389.4 s | 6.2 s |
| detailed route | 93.5 s | 731.8 s | 6.8 s |

The solid obstructions cut pin access and global route from 389.4 s to 4.1 s and detailed route from 731.8 s to 93.5 s, at the same wirelength within 1 %. Both runs shared the machine with the sizing benches, so their times are not comparable with the kit block's to better than a factor of about 2. The kit block of the run of 2026-12-20 gave 15.6 % utilisation, 1536 um of wire and 20 iterations on the same die, and the cause of the difference in its utilisation was not looked into.

With `MIRROR=1` the block mirrors every latch in x after placement, which turns its D and CK end towards the other neighbour. A block run outside the project in that arrangement had kept two Metal2 spacing violations at the left edge of a latch for 29 iterations. Made with `make -C block/word16 MIRROR=1 OUT=build/word16_mirrored REPORT=build/word16_mirrored/report.md` on 2026-12-21, and again with `WEFT_LEFS` set to the abstracts of commit 393c656:

| 16 mirrored latches | solid obstructions | every wire (393c656) |
|---|---|---|
| DRT violations at the end | 0 after 24 iterations | 0 after 24 iterations |
| kit DRC errors without density | 0 | 0 |
| wirelength | 3612 um | 3608 um |
| global route with pin access | 4.6 s | 157.2 s |
| detailed route | 127.1 s | 423.3 s |

The violations that lasted longest in both runs lie between the nets q[8] and q[0] and a VDD via stack on Metal3 at x = 112.88 um, near the die edge and away from every WEFT cell. A Metal2 spacing violation between the clock net and a latch's obstruction appeared in both and was gone by the 10th iteration. This block does not reproduce the edge case, so the edge rule rests on the geometric test above.

The block of latches on the floorplan before this one had 16 M3.b errors at the VDD stripe's via stacks, 1883 um of wire and 660 um of it on Metal4.

### Floorplan trials

The floorplan above replaced one that drew the six transmission gates at the left end of the cell and reached the shared nodes over Metal3 trunks (120 sites). The trials that led to it ran on 20 December 2026.

With the router moving one routed net aside for a failed one and starting again from the nets that failed most often, the best pass routed 36 of 37 nets. The negotiated-congestion mode then levelled off at 32 to 35 of 37 nets, and the nets left were always the nodes of one stage tile: N7, N8, N9 and N14 of stage 4, or N3, N4, N5 and N12 of stage 2 when poly steps were made cheaper. Wider gaps between the strips of the middle tiles (0.5 and 0.9 um more) did not remove it (35 of 37 at best). A density count for the C-element in one strip in the middle of the cell found nine nets crossing around it, more than the eight of the split C-element, so it was not routed. A horizontal NCK line in poly made routing worse, because it cuts the channel that the diagonal gate connections of every CCE pair use.

The reason is the number of Metal2 rows. Metal1 cannot run along the cell, because every signal node has a wall from its n to its p contacts, and poly can cross a strip only in the channel between the gate stubs. Between the two CCE pairs of stage 4 these nets must cross: N8 and N9, each to the gates of the other pair, N5 on its way from stage 2 to stage 3, DN and ep3 on the tapped rows, en3 and NCK on the outer rows, and N7 and N14, each to the gate column just beyond the other's wall. That is seven nets for six tapped rows. With N7 and N14 drawn in poly under the neighbouring wall, negotiated routing converged in 12 iterations for seeds 82 and 94 of seven tried; the other five stood at 29 to 36 of 37 nets when they were stopped.

## Sizing

Four benches in `benches/sizing/` set the sizes on the exported schematic at tt (1.20 V, 25 C), ss, sf and fs (1.08 V, 125 C), and the stability bench also at tt and -40 C (1.20 V). Each run starts from a state set with `.ic`, runs ngspice on one thread in its own worker folder, and is judged from node voltages. A node is right when it is within 10 % of VDD of its held rail. Q is flipped when it is on the wrong side of VDD/2. A run is recovered when every storage node, X and Q are right, blocked when Q is right and some node is not, and flipped otherwise. The recovery time of a run is when the last of those nodes entered its band for good, read from the waveforms.

On the schematic the benches put 10 fF of wiring on each shared node (N1, N3, N5, N7, N9) and 3 fF on every other storage node, the most that the layout may put there. On the extracted netlist they add nothing, and they refuse to add loads to a netlist that holds wiring capacitance.

Charge is injected as the double exponential of the paper's Eq. (1) with tau1 = 200 ps and tau2 = 50 ps, written by `weft/upset/inject.py` as an ngspice EXP current with equal delays, which integrates to exactly Q. The current pulls a node at 1 down and a node at 0 up. `tests/test_inject.py` integrates the simulated current of one source to 1 % of Q and checks the sense for a node at 1 and a node at 0.

### Stability

A double upset can leave one whole DICE stage at the wrong value. The latch comes back on its own only if that state is unstable, so that the four right stages pull the wrong one back, and it must come back soon, because the strike still delivers charge for about 0.5 ns and the outcome is read 5 ns after it. The stability bench starts in hold (CK low) from every state with one stage wrong, all five stages because the layout is not symmetric, at both data values, and requires every node to be back by 3 ns. It also runs the five states with two neighbouring stages wrong, which are stable at every size tried and so must never be reached by a double upset.

With the first sizes (L = 0.13 um, Wp = 0.41 um, Wn = 0.15 um) the five states with D = 1 stay wrong at sf for the whole 20 ns run (`python benches/sizing/stability.py --corners tt,sf` on the schematic of that time), and the contention bench found no Wp:Wn at that length that held at all four corners (Double upsets below). Longer gates open a window, and the 3 ns limit with the stated loads narrows it. The bench's sweep mode finds the edges of the window in one device group's width by bisection on the 5 nm grid, with every other size held. Made with `python benches/sizing/stability.py --lengths cce_p=L,cce_n=L --widths cce_n=Wn,cce_p=Wp --sweep cce_p --range 0.3,3.0 --until 10` on the exported schematic with the first transmission gate and driver sizes:

| CCE L (um) | Wn (um) | lowest passing Wp (um) | highest passing Wp (um) | middle (um) | margin each side | tt at -40 C, passing Wp (um) |
|---|---|---|---|---|---|---|
| 0.30 | 0.15 | | | | none: ss, sf and fs take 3.2 to 3.7 ns at Wp = 0.47 | 0.465 to 0.55 |
| 0.30 | 0.5 | 1.465 (tt) | 1.58 (sf) | 1.522 | 3.8 % | fails at 1.48 |
| 0.30 | 0.6 | 1.795 (tt) | 1.945 (sf) | 1.870 | 4.0 % | fails at 1.8 |
| 0.25 | 0.42 | 1.11 (tt) | 1.215 (sf) | 1.163 | 4.5 % | 1.18 to 1.48 |
| 0.25 | 0.5 | 1.345 (tt) | 1.485 (sf) | 1.415 | 4.9 % | fails at 1.43 |
| 0.20 | 0.3 | 0.71 (fs) | 0.76 (sf) | 0.735 | 3.4 % | 0.735 to 0.91 |
| 0.20 | 0.35 | 0.825 (tt, fs) | 0.9 (sf) | 0.863 | 4.3 % | 0.865 to 1.07 |
| 0.20 | 0.4 | 0.95 (tt) | 1.04 (sf) | 0.995 | 4.5 % | 1.0 to 1.24 |
| 0.20 | 0.45 | 1.08 (tt) | 1.19 (sf) | 1.135 | 4.8 % | fails at 1.12 |

The lower edge is set at tt, where a stage with D = 0 stays wrong for good when the p-channel devices are too weak, and the upper edge at sf, where a stage with D = 1 comes back later than 3 ns. At -40 C the lower edge moves up, so the cold corner always has the least room below. Narrow devices are too slow with 10 fF on the shared nodes, and wider ones make the window a little wider. Probes with split widths (the bench's `--widths` also takes cce_p_shared, cce_p_inner, cce_n_shared and cce_n_inner, the CCE devices that drive a shared node or any other node) did not widen it: the shared-node devices move both edges together, and weaker devices on the other nodes close the window.

The drawn CCEs are L = 0.20 um, Wp = 1.135 um and Wn = 0.45 um, the middle of the widest window found with single-finger devices (a p finger may be at most 1.2 um in the row). Made with `make sizing-stability` on the present schematic (2026-12-21, schematic of commit 393c656):

| corner | one-stage-wrong states back by 3 ns | slowest recovery | two-stage-wrong states back by 20 ns |
|---|---|---|---|
| tt | 10 of 10 | 1.62 ns | 0 of 10 |
| ss | 10 of 10 | 1.57 ns | 0 of 10 |
| sf | 10 of 10 | 1.90 ns | 0 of 10 |
| fs | 10 of 10 | 1.69 ns | 0 of 10 |
| tt, -40 C | 5 of 10 | 3.05 ns | 0 of 10 |

At -40 C the five states with D = 0 come back after 3.02 to 3.05 ns, just past the limit. The schematic before the four local clock inverters and the C-element order N2, N10, N4, N8, N6 gave the same figures within 0.01 ns. The window around the drawn width, made with `python benches/sizing/stability.py --sweep cce_p --range 0.5,3.0 --mismatch 16` on the present schematic (3630 runs, 2026-12-21), is the same as on the schematic of commit a4672db, before the four local clock inverters and the C-element order N2, N10, N4, N8, N6:

| corner | lowest passing Wp (um) | highest passing Wp (um) | margin below | margin above |
|---|---|---|---|---|
| tt | 1.08 | 1.485 | 4.8 % | 30.8 % |
| ss | 0.985 | 1.265 | 13.2 % | 11.5 % |
| sf | 0.79 | 1.185 | 30.4 % | 4.4 % |
| fs | 1.07 | 1.65 | 5.7 % | 45.4 % |
| tt, -40 C | fails at 1.135 | | | |

The margin is 4.8 % below and 4.4 % above, short of the 5 % on each side that the sizing asks for, and the cold corner fails at the drawn width. Both are listed in `signoff/pending`, and the sweep exits non-zero on each of them.

The same run drew 16 samples of the kit's mismatch models (`mos_tt_mismatch` and `mos_sf_mismatch`, seeds 1001 to 1016, every device of the latch drawn afresh in each sample) and searched the lower edge at tt and the upper edge at sf in each. The lower edge has a mean of 1.106 um and a sigma of 0.019 um over the 14 samples in which the drawn width passed, so the drawn width is 1.5 sigma inside it. The upper edge has a mean of 1.152 um and a sigma of 0.015 um over 15 samples, 1.1 sigma inside. In 2 samples at tt and 1 at sf the drawn width itself failed, so these figures leave out the worst samples and overstate the margin. Mismatch between the stages narrows the window to about half its width on average (1.106 to 1.152 um against 1.08 to 1.185 um), because the weakest stage sets each edge. The window does not hold against the kit's mismatch, which is listed, and the sweep exits non-zero on every sample in which the drawn width fails.

### Double upsets

The contention bench strikes two nodes at once with 150 fC each, 2 ns into hold, reads the latch 5 ns later and follows it for 20 ns more to give the recovery time. A run that recovers after the 5 ns read counts as blocked. 150 fC takes every storage node across VDD/2 (a run in which a struck node stays on its side is reported as not upset and fails the bench). The bench runs all 105 pairs, or one pair of each of the 21 DNU classes, which are the orbits of the 105 pairs under the five rotations of the ring (the only automorphisms of the CCE and C-element graph), together with the paper's pairs of Section 3.2. Every pair runs at both data values.

Made with `python benches/sizing/contention.py --pairs all --loads shared=10,inner=3` (840 runs) on the present schematic (2026-12-21, schematic of commit 393c656):

| corner | recovered | blocked | flipped | slowest recovery |
|---|---|---|---|---|
| tt | 210 | 0 | 0 | 1.95 ns ({N4, N12}, D = 0) |
| ss | 210 | 0 | 0 | 2.09 ns ({N2, N11}, D = 1) |
| sf | 210 | 0 | 0 | 2.52 ns ({N2, N11}, D = 1) |
| fs | 210 | 0 | 0 | 2.29 ns ({N4, N12}, D = 0) |

The schematic before the four local clock inverters and the C-element order N2, N10, N4, N8, N6 gave the same outcome, with the slowest recovery within 0.01 ns at tt, ss and sf and 0.01 ns faster at fs.

With the first sizes (CCEs at L = 0.13 um, Wp:Wn = 0.41:0.15) the bench's ratio sweep found no Wp:Wn that recovered every pair at all four corners: sf recovered only up to 2.5 and fs only from 2.7, and 45 runs with D = 1 stayed blocked at sf with one whole stage wrong. That is the limit that the stability bench above explains, and the reason the CCEs now have longer gates.

### Write

A write is hard for this core because the shared nodes are held by two CCE devices each and the other nodes of the ring flip only when all five shared nodes have passed the threshold of the devices they gate. Writing a 1 into the shared nodes (D = 0) is the harder case, because the transmission gates' pmos and the last driver's pmos must beat two nmos on each of five nodes at once. The write bench holds the other value, raises CK at 1 ns, changes D at 1.5 ns, lowers CK at 3 ns and reads every node at 5 ns. A write passes when every storage node, X and Q hold the new value 2 ns after CK falls. The write time runs from D at VDD/2 to the last node crossing VDD/2. The strength margin is found by scaling the transmission gates and the last driver stage down together, by bisection in seven steps between 20 % and 100 %, to the least scale that still writes both values. The D pin capacitance is the charge drawn by D over its rising edge divided by VDD.

The CCEs of the stability bench hold the shared nodes about twice as hard as the first ones, and with the first transmission gates (2.0/1.0 um) and last driver stage (10/5 um) the latch wrote neither value at tt and ss. The transmission gates were therefore widened to 3.6/1.8 um and the last driver stage to 18.0/9.04 um, with the middle stage at a third of it, which keeps the strength margin of the first sizes (about 30 %). Made with `make sizing-write` on the schematic as committed:

| corner | D = 1 written | D = 1 write time (ps) | D = 0 written | D = 0 write time (ps) | D pin (fF) | strength margin |
|---|---|---|---|---|---|---|
| tt | yes | 407 | yes | 484 | 2.80 | writes down to 72 % |
| ss | yes | 693 | yes | 718 | 2.65 | writes down to 74 % |
| sf | yes | 575 | yes | 498 | 2.78 | writes down to 72 % |
| fs | yes | 492 | yes | 588 | 2.76 | writes down to 69 % |

The D pin stays below the 3 fF limit at every corner, because the input stage did not change. It is 0.35 to 0.5 fF above the 2.3 fF that the plan gives for sg13g2_dlhq_1, which was not measured with this bench. The transmission gates and the last driver stage now hold 59.4 um of the cell's 121.8 um of device width, against 33 of 70 um.

### Function

The function bench runs the latch transparent and in hold at all four corners. With CK high, D rises, falls and rises again and Q follows each edge. With CK low, D falls and Q holds 1, CK opens once more with D low and Q falls, and with CK low again D rises and Q holds 0. Every storage node is read at both hold points. The keeper is checked at the three corners at 125 C for 1 ms with the C-element held blocked: a copy of the netlist moves the gates of the C-element's N10 devices to a net that holds the value N10 does not, so X is driven by nothing but the keeper, while D toggles at 100, 500 and 700 ns. The same runs with the keeper's clock devices turned off show why it is there. A strike of 50 fC on X in hold checks that the C-element restores X against the keeper.

Made with `make sizing-function` on the schematic as committed:

| corner | D to Q rise (ps) | D to Q fall (ps) | CK to Q fall (ps) | CK pin (fF) | D pin (fF) | checks |
|---|---|---|---|---|---|---|
| tt | 239 | 265 | 157 | 5.66 | 2.80 | 9 of 9 |
| ss | 378 | 404 | 245 | 5.35 | 2.65 | 9 of 9 |
| sf | 311 | 308 | 202 | 5.64 | 2.78 | 9 of 9 |
| fs | 297 | 332 | 187 | 5.56 | 2.76 | 9 of 9 |

| corner | X held 1 ms with the keeper (D = 0, D = 1) | without the keeper, X crosses VDD/2 after |
|---|---|---|
| ss | yes, yes | never (D = 0), 6.7 us (D = 1) |
| sf | yes, yes | never (D = 0), 0.8 us (D = 1) |
| fs | yes, yes | 3.9 us (D = 0), 5.2 us (D = 1) |

At ss and sf with D = 0, X holds for the full 1 ms without the keeper too (it ends at 0.98 and 0.99 V), so the keeper check cannot fail there. The bench's report names every corner and data value at which this happens. X recovered from the strike at every corner and both data values, and so did every storage node and Q. The delays are read on the schematic with 5 fF on Q and 50 ps input edges. They are shown for orientation and are not the characterised timing.

### Sizing on the extracted netlist

The stability, write and function benches were run again on the netlist that `make extract` (`signoff extract signoff/weft.toml`) writes from the layout of this page, with no loads added (`LOADS=none`), on 20 December 2026. The shared nodes of that netlist carry 8.0 to 15.1 fF of wiring and the other storage nodes 1.3 to 3.8 fF (Layout above). The benches find the devices of the extracted netlist by what they connect, since the extraction numbers them. `tests/test_sizing.py` checks that grouping on a renumbered copy of the exported netlist with the fingers split and drain and source swapped. On the exported netlist the devices are grouped by instance name, and each CCE, transmission gate and driver stage must also connect as its name says, so a device that is renamed or misnamed stops the bench.

Made with `python benches/sizing/stability.py --netlist build/extracted/weft_pdice_lat_1.spice --loads none` (100 runs):

| corner | one-stage-wrong states back by 3 ns | slowest recovery | two-stage-wrong states back by 20 ns |
|---|---|---|---|
| tt | 10 of 10 | 2.88 ns (stage 1, D = 0) | 0 of 10 |
| ss | 10 of 10 | 2.07 ns | 0 of 10 |
| sf | 10 of 10 | 2.16 ns | 0 of 10 |
| fs | 10 of 10 | 2.02 ns | 0 of 10 |
| tt, -40 C | 5 of 10 | 16.23 ns (stage 1, D = 0) | 0 of 10 |

Every one-stage-wrong state comes back within 3 ns at the four corners of the specification. On the floorplan before this one, whose shared nodes carried up to 22.7 fF, 10 of the 40 states there came back late or not at all. At -40 C the five states with D = 0 come back after 4.96 to 16.23 ns, as the schematic already misses the cold corner (Stability above); each is a `weft-plan:case:pdice-stability-extracted-cold-*` row of `signoff/pending`. A state with two stages wrong stays wrong, as on the schematic.

Made with `python benches/sizing/contention.py --netlist build/extracted/weft_pdice_lat_1.spice --loads none --pairs all` (840 runs, 2026-12-21, on the layout of commit 393c656, which this page describes):

| corner | recovered | blocked | flipped | slowest recovery | floorplan before, blocked | first sizes, blocked |
|---|---|---|---|---|---|---|
| tt | 210 | 0 | 0 | 1.98 ns ({N4, N12}, D = 0) | 3 | 10 |
| ss | 210 | 0 | 0 | 2.10 ns ({N4, N12}, D = 1) | 1 | 13 |
| sf | 210 | 0 | 0 | 2.54 ns ({N4, N12}, D = 1) | 1 | 41 |
| fs | 210 | 0 | 0 | 2.33 ns ({N2, N3}, D = 0) | 0 | 7 |

Every double upset recovers at every corner, the slowest 2.54 ns after the strike, well before the 5 ns read, and Q never flips. On the floorplan before this one, which put the transmission gates at the left end and reached the shared nodes over Metal3 trunks, five runs stayed wrong at the read ({N1, N9}, {N2, N9} and {N9, N15} with D = 0 at tt, still wrong at 20 ns, 17.35 ns and 14.20 ns, {N5, N6} with D = 1 at ss and {N7, N15} with D = 1 at sf). The slowest pairs now are those that set one inner node and one C-element input of a stage, not the pairs on the long shared nodes.

Made with `python benches/sizing/write.py --netlist build/extracted/weft_pdice_lat_1.spice --loads none`:

| corner | D = 1 written | D = 1 write time (ps) | D = 0 written | D = 0 write time (ps) | D pin (fF) | strength margin |
|---|---|---|---|---|---|---|
| tt | yes | 413 | yes | 489 | 2.55 | writes down to 72 % |
| ss | yes | 715 | yes | 745 | 2.46 | writes down to 73 % |
| sf | yes | 575 | yes | 507 | 2.53 | writes down to 72 % |
| fs | yes | 502 | yes | 594 | 2.52 | writes down to 68 % |

Both values are written at every corner, within 4 % of the schematic with its stated loads, against about 30 % slower on the floorplan before this one, with the same strength margin within one percentage point.

Made with `python benches/sizing/function.py --netlist build/extracted/weft_pdice_lat_1.spice --loads none`, which finds the C-element and keeper devices to block by what they connect:

| corner | D to Q rise (ps) | D to Q fall (ps) | CK to Q fall (ps) | CK pin (fF) | D pin (fF) | checks |
|---|---|---|---|---|---|---|
| tt | 259 | 283 | 230 | 4.96 | 2.55 | 9 of 9 |
| ss | 423 | 444 | 377 | 4.77 | 2.46 | 9 of 9 |
| sf | 336 | 329 | 301 | 4.93 | 2.53 | 9 of 9 |
| fs | 324 | 356 | 280 | 4.90 | 2.52 | 9 of 9 |

Every check passes on the extracted netlist. X is held for 1 ms with the keeper at ss, sf and fs, and recovers from the 50 fC strike at every corner and both data values. D to Q grows by 7 to 12 % over the schematic, against 14 to 18 % on the floorplan before this one. CK to Q grows by 46 to 54 %, against 26 to 30 % before. NCK now runs the length of the cell to every transmission gate and to the four clock inverters, which is the likely cause, though no run has separated it. Q carries 5 fF, as on the schematic.

## Characterisation

`make liberty` characterises the latch on the netlist of `signoff extract` at typ and slow, as the README describes. Its cell in `lib/` has the D to Q arc with CK high, the CK to Q arc on the opening edge, setup and hold of D against the closing edge on a 3 by 3 grid of D and CK slews (18.6, 516 and 2507 ps), the least high pulse of CK, the capacitance of D and CK, the leakage in its six states, the internal energy of both arcs and the passive energy of CK with D and Q equal. Every setup, hold and pulse-width trial reads the sixteen storage nodes of the cell's description and Q 2 ns after CK falls. A hold trial also fails when Q crosses VDD/2, because D that moves while CK is still high reaches Q through the open latch: the hold of D rising at the first grid point is -28 ps by that rule, where reading the stored value alone gave -153 ps. `signoff run` passes the liberty, logic and arcs checks of the cell at both corners, and the arcs check runs the latch at one setup, hold and pulse-width point each and again 30 % short of it. Made with `taskset -c 0,1 make liberty JOBS=2` on 2026-12-21:

| corner | runs | search trials | CPU seconds |
|---|---|---|---|
| typ | 161 | 362 for 42 searches | 1470 |
| slow | 177 | 392 for 42 searches | 1521 |

The pulse widths at the two slower CK slews are the length of the CK ramp itself (861 ps and 4179 ps), the shortest pulse of that slew that reaches VDD, because every longer pulse already writes the latch. D has no passive energy while CK is low, which the kit's latch gives, and this is listed in `signoff/pending`.

## Timing against the kit

This table sets weft_pdice_lat_1 beside the kit's sg13g2_dlhq_1 at an input slew of 100 ps and a load of 20 fF. The WEFT figures come from the Liberty files that `make liberty` wrote on 2026-12-21 (`lib/weft_typ_1p20V_25C.lib` and `lib/weft_slow_1p08V_125C.lib`), and the kit's from its own sg13g2_stdcell libraries at typ (1.20 V, 25 C) and slow (1.08 V, 125 C). The data pin is D in both cells, the enable is CK here and GATE in the kit, and the output is Q. The tool finds these pins from each cell's latch group.

Delays are interpolated bilinearly between the four nearest table points, as static timing does. Setup and hold are those of the falling enable edge, which closes the latch, read at a D slew and an enable slew of 100 ps each in the 3 by 3 tables of WEFT and the 4 by 4 tables of the kit. The pulse width is the least high pulse of the enable. The clock energy is rise_power plus fall_power of the enable's passive internal power with D and Q low, the energy of one enable cycle while D holds still. That state is taken because it is the only one that the kit's files give (their group without `when` is a copy of it). The WEFT file also gives D and Q high, 132 fJ at typ by hand from its tables. The tool refuses a point outside a table rather than extrapolate. The figures were made on 2026-12-21 with

```
python -m weft.compare lib/weft_typ_1p20V_25C.lib weft_pdice_lat_1 $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib sg13g2_dlhq_1
python -m weft.compare lib/weft_slow_1p08V_125C.lib weft_pdice_lat_1 $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib sg13g2_dlhq_1
```

The difference is WEFT less the kit, in the unit of the figure.

| figure | unit | WEFT typ | kit typ | difference | WEFT slow | kit slow | difference |
|---|---|---|---|---|---|---|---|
| data to output delay, output rise | ps | 351.53 | 267.66 | +83.87 | 555.01 | 402.68 | +152.32 |
| data to output delay, output fall | ps | 372.08 | 238.50 | +133.58 | 569.55 | 360.37 | +209.18 |
| enable to output delay, output rise | ps | 437.60 | 241.77 | +195.83 | 701.22 | 362.79 | +338.44 |
| enable to output delay, output fall | ps | 313.30 | 243.94 | +69.35 | 494.00 | 371.78 | +122.22 |
| setup, data rise | ps | 163.36 | 118.27 | +45.08 | 357.35 | 179.81 | +177.54 |
| setup, data fall | ps | 425.14 | 44.66 | +380.48 | 627.20 | 74.20 | +553.00 |
| hold, data rise | ps | -25.38 | -108.57 | +83.18 | -67.35 | -164.70 | +97.35 |
| hold, data fall | ps | -170.94 | -35.56 | -135.38 | -294.83 | -60.18 | -234.65 |
| least high pulse width of enable | ps | 470.37 | 206.09 | +264.28 | 656.26 | 240.94 | +415.33 |
| data capacitance | fF | 2.53 | 2.28 | +0.25 | 2.45 | 2.13 | +0.32 |
| enable capacitance | fF | 4.95 | 2.28 | +2.66 | 4.76 | 2.13 | +2.63 |
| clock energy per enable cycle, data and output low | fJ | 141.18 | 22.93 | +118.26 | 112.98 | 19.03 | +93.95 |
| leakage (cell_leakage_power) | pW | 3199.73 | 368.54 | +2831.19 | 20242.20 | 1700.59 | +18541.61 |
| area | um2 | 273.97 | 30.84 | +243.13 | 273.97 | 30.84 | +243.13 |

The hardened latch holds 90 devices and 121.8 um of device width, against 18 devices and 13.4 um in the kit's CDL netlist of its plain latch, and most of its cost is in size and power. It takes 151 sites against 17 (8.9 times the area), leaks 8.7 times as much at typ and 11.9 times at slow, and spends 6.2 times the clock energy per enable cycle at typ (5.9 times at slow). The enable pin loads the clock tree with 2.2 times the kit's capacitance, as CK drives a buffer of 2.0 and 1.0 um where the kit's GATE drives an inverter of 0.84 and 0.74 um. NCK behind that buffer runs to the pmos of all six transmission gates and to the four local clock inverters along the cell, which is the likely source of the clock energy, though no run has separated it. The D pin is within 0.32 fF of the kit's, because its input stage is the kit's (Devices above).

In timing, the P-DICE is slower on every delay and loses the most in capture. D to Q is 31 to 58 % longer and CK to Q 28 to 93 % longer over both corners and edges, the worst being Q rising from the opening edge at slow. The setup for D falling is 425 ps against 45 ps at typ, because D = 0 writes a 1 into the five shared nodes, the harder write (Write above). The window in which D must hold still around the closing edge, setup plus hold, is 138 ps (D rising) and 254 ps (D falling) at typ against 10 ps and 9 ps for the kit, and 290 ps and 332 ps at slow against 15 ps and 14 ps. The least high pulse of the enable is 470 ps against 206 ps at typ. Most of that difference lies in the table entry at 18.6 ps slew (394 ps against 80 ps). At 516 ps slew the WEFT file gives 861 ps at typ, the length of its enable ramp and so the shortest pulse that reaches VDD, and the kit's gives 852 ps.

Both files are interpolated alike, but they are not made alike. The kit's Liberty comes from its own extraction and characterisation, and the bias of the WEFT method measured on the kit's mux (weft_ckmux2_2, Bias of the method) reached 21 % there (leakage at typ). No such run has been made for a latch. `tests/test_compare.py` checks every kind of figure in this table against hand interpolation on a small made-up latch and on sg13g2_dlhq_1 at typ, and the D falling setup, the pulse width and the clock energy of the committed weft_pdice_lat_1 at typ and slow.

## Checks of the bench figures

`tests/test_pdice_benches.py` and `tests/test_stability.py` compare each kind of figure on this page with a second simulation at tt unless named otherwise, and run in CI. The write time from `.meas` at a 10 ps step (406.5 ps) agrees to 5 % with the last crossing read from the waveforms of a 2 ps run (407.1 ps). The D pin capacitance from the charge over an edge (2.80 fF) agrees with the small-signal capacitance integrated over the swing in 25 AC runs (2.80 fF), to 5 %. D to Q is read again from the waveforms of a 2 ps run, to 5 %, and so is CK to Q, from the CK edge that opens the latch at 10 ns to the fall of Q (156.6 ps from `.meas`, 156.5 ps from the waveforms). The CK pin capacitance from the charge over the rising edge (5.66 fF) agrees with the small-signal capacitance integrated over the swing with D low (5.69 fF), to 5 %. The keeper deck's settled X at fs agrees within 10 mV between its transient and an operating point. {N1, N2} with D = 1 is recovered at tt at both steps, and blocked at sf at both steps with the CCEs of the first sizes. At 2 ps and with the stated loads the latch writes both values at 75 % of the transmission gate and last driver widths and fails at 69 %, around the 72 % of the write bench. Without the keeper and with the stated loads, X crosses VDD/2 at sf with D = 1 after 0.777 us at the bench's 10 ns step and 0.775 us at 2 ns, which the Function table gives as 0.8 us. The recovery time of one one-stage-wrong state agrees within 5 ps between the bench's 10 ps step and a 1 ps step. The mismatch draws give a gate-voltage sigma of 11.9 and 11.5 mV (seeds 1001 and 1002) on 40 diode-connected CCE nmos at 1 uA, against 13.0 mV from the kit's parameters (3.9 mV um over the square root of W L). The window edges and the sigma margin are arithmetic on those figures, which unit tests check against hand values, and the verdict is tested with margins of 4.99 and 5.00 % on each side, the worst corner picked from unequal margins in both orders, a failing cold corner, a failing mismatch sample and the sweep's exit status.

## Running the benches

Export the schematic first with `make netlists`. To run on the extracted netlist, run `make extract` and add `SIZING_NETLIST=build/extracted/weft_pdice_lat_1.spice LOADS=none`. Each target then writes its report to `build/sizing/<bench>/report.md` and prints it, and fails if the bench cannot run or if a check fails.

| target | runs |
|---|---|
| `make sizing-stability` | the five one-stage-wrong and five two-stage-wrong states at both data values and five corners, 100 runs |
| `make sizing-contention` | the DNU classes, 176 runs; add `RATIOS=2.2,2.3` to sweep the CCE ratio, and the drawn ratio is always included |
| `make sizing-write` | both writes at four corners and the strength margin search, about 70 runs |
| `make sizing-function` | transparent and hold at four corners, the keeper for 1 ms at three corners with and without it, and the strike on X, 24 runs |

`JOBS` sets the number of workers, one ngspice run at a time each. The 1 ms keeper runs take a few minutes each, so the function bench is the slowest. The stability bench's window search (`--sweep`, `--range`) and mismatch samples (`--mismatch`), the contention bench's `--pairs all` and the write sweep over candidate sizes (`--sweep`) run with `python benches/sizing/<bench>.py`.

## Not done here

The sizing benches are not part of CI. The stability width margin (4.8 % and 4.4 % against 5 %), the cold corner, the mismatch result, the area goal and the extracted runs that fail are listed in `signoff/pending`. Four shared nodes carry more than 10 fF of wiring and the five C-element inputs more than 3 fF; these are listed. The passive energy of D is not characterised (listed). The upset model, the DNU, MNU and SNU benches and the critical charge study are not built.
