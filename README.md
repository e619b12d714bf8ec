# WEFT

WEFT is a library of upset-tolerant latches, clock gates and clock muxes for the IHP SG13G2 process. Every cell sits in sg13g2_stdcell rows: it is 3.78 um high on the 0.48 um CoreSite, carries VDD and VSS on Metal1 rails, has its signal pins on Metal1 and ties its own wells, so kit cells and WEFT cells abut in any order and flip. All devices are sg13_lv_nmos and sg13_lv_pmos for a 1.2 V supply, at L = 0.13 um except the P-DICE latch's cross-coupled elements, whose 0.20 um gates are set by its stability bench. The lead cell is a P-DICE latch that tolerates quadruple-node upsets.

## Cells

| cell | function | pins | area | state |
|---|---|---|---|---|
| weft_ckmux2_2 | balanced clock mux, X = S ? A1 : A0, drive 2 | X A0 A1 S VDD VSS | 12 sites (21.77 um2) | drawn, clean in DRC, LVS, abutment, LEF, pin access, the power-grid band and `make pdngrid`; characterised at typ and slow, and passes the liberty, logic and arcs checks of sign-off at both |
| weft_pdice_lat_1 | P-DICE latch, transparent while CK is high | Q D CK VDD VSS | 151 sites (273.97 um2) | drawn with every transmission gate beside its stages and wired in poly, Metal1 and Metal2 only; clean in DRC, LVS, abutment, LEF, pin access, the power-grid band and `make pdngrid`; four shared nodes carry 11 to 15 fF of wiring against the 10 fF of the sizing, and five other storage nodes 3.2 to 3.8 fF against 3 fF (listed); sized on the schematic by the stability, contention, write and function benches; on the extracted netlist every double upset recovers within 2.54 ns at tt, ss, sf and fs, and the cold corner misses the 3 ns stability limit (listed); over its 72-site goal; characterised at typ and slow, and passes the liberty, logic and arcs checks of sign-off at both |

The other cells of the plan are listed in `signoff/pending` until they are built. `doc/ckmux2.md` describes the clock mux and its sizing, and `doc/pdice.md` the P-DICE latch, its CCE table and its sizing.

## Set-up

You need the tools of the `chip` machine (KLayout, xschem, Magic, Netgen, ngspice, OpenROAD, Icarus Verilog), the kit under `$PDK_ROOT/ihp-sg13g2`, OpenROAD-flow-scripts under `$FLOW_HOME` for its ihp-sg13g2 platform files, and the project's sign-off command `signoff`, which judges the library. The last line that `signoff` prints decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, `signoff/pending`.

On a fresh machine, to build every cell that exists and run the sign-off, enter:

```
python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && make
```

To pass the tests, which is what CI runs, enter:

```
python3 -m venv .venv && .venv/bin/pip install -e ".[test]" && make check
```

`.ci/run` does the same from an empty HOME and prints the pending list at the end. All Python packages that the project imports come from PyPI, including `liberty-parser`, which is served there under that name.

## Build

The Makefile is the only entry point, and each target writes into its own folder under `build/`. `make CELLS=weft_ckmux2_2 layouts` limits any target to some cells. Layout, LEF, pin access and extraction take only the cells that have a layout script. The sizing benches run ngspice on one thread per run in a pool of `JOBS` workers (default `nproc`), each in its own folder under `build/sizing/`.

| target | does |
|---|---|
| `make template` | reads the kit's cells and the platform's power grid into `build/template/sg13g2_row.json`, which `signoff run` compares with the committed `template/sg13g2_row.json` |
| `make netlists` | exports every schematic with xschem into `build/netlist/` |
| `make layouts` | runs every layout script under KLayout into `build/gds/` |
| `make routes` | routes the cells whose layout script uses the maze router and writes their committed `.routes` files; run it after a placement change |
| `make lef` | writes LEF from the GDS into `build/lef/` |
| `make verilog` | writes a Verilog model of each cell in `LIBERTY_CELLS` (now weft_ckmux2_2 and weft_pdice_lat_1) into `build/verilog/`, with the body from its description `cells/<cell>/<cell>.toml` and a specify block from `build/lib/weft_typ_1p20V_25C.lib`, whose delays and limits are the table entries at the second value of each index |
| `make pinaccess` | places each cell of `lef/` between sg13g2_dlhq_1 and sg13g2_mux2_2 with OpenROAD, in N and FS, and fails if a signal pin has no access point |
| `make pdngrid` | places every drawn cell in N and FS under a VDD and a VSS stripe of the platform's power grid in one block, streams it with the kit GDS and runs the kit DRC without density once |
| `make extract` | runs `signoff extract signoff/weft.toml` into `build/extracted/` |
| `make liberty` | characterises the cells of `LIBERTY_CELLS` on their extracted netlists with ngspice into `build/lib/weft_typ_1p20V_25C.lib` and `build/lib/weft_slow_1p08V_125C.lib`, with the runs and CPU seconds of each cell and corner in `build/lib/runs.txt` |
| `make wiring` | sums the extracted wiring on each storage node of the P-DICE from `build/extracted/` and fails on a node over the load that the sizing benches assume (10 fF on a shared node, 3 fF on any other storage node) unless the node has a row in `signoff/pending`; a listed node within its limit fails too, so that its row goes |
| `make signoff` | `signoff run signoff/weft.toml` |
| `make views` | copies the rebuilt template, LEF, Liberty and Verilog models over the committed ones |
| `make sizing-stability` | every one-stage-wrong state of the P-DICE latch in hold at tt, ss, sf, fs and tt at -40 C, with its recovery time; the bench's `--sweep` and `--mismatch` find the CCE width window and its margin in mismatch sigma |
| `make sizing-contention` | double-node upsets of the P-DICE latch at tt, ss, sf and fs with their recovery times; `RATIOS=2.5,3` sweeps the CCE width ratio |
| `make sizing-write` | writes of both values into the P-DICE latch at four corners, with the strength margin of the transmission gates and D driver |
| `make sizing-function` | transparent and hold behaviour at four corners, the keeper over 1 ms at 125 C, and a strike on X |
| `make sizing` | the four sizing benches; on the schematic they put 10 fF on each shared node and 3 fF on every other storage node, and the stability, contention and write benches run on the extracted netlist, which carries its own wiring, with `LOADS=none` |
| `make test` | the unit tests |
| `make check` | what CI runs: tests, template, netlists, layouts, LEF, pin access, power grid, extraction, wiring and sign-off, timed step by step |

## Layout

Row geometry comes only from `template/sg13g2_row.json`, which `weft/template.py` reads from the kit's sg13g2_inv_1, sg13g2_mux2_2 and sg13g2_dlhq_1. Each layout script in `cells/<cell>/` draws with `weft/layout/`, which places the row frame (rails, both tap strips over the full width, NWell and pSD) and shared-diffusion device stacks on the kit's layers. A unit test compares a device from the stack generator with the SG13_dev PCell of the same size.

## Pin access

A cell is only useful if the router can reach every pin. Each signal pin must hold a Via1 landing, whose Metal1 pad is 0.29 by 0.21 um, clear of the other Metal1 of the cell. `make pinaccess` places every cell of `lef/` in a one-row block between sg13g2_dlhq_1 and sg13g2_mux2_2, once in N and once in FS, with the platform's tech LEF, kit LEF and tracks from `$FLOW_HOME`. Every signal pin of the three cells is on a net of its own, because OpenROAD's `pin_access` skips a pin with no net. It then counts the access points of each pin in the database and prints them beside those of the two kit cells. A pin that stops `pin_access` with DRT-0073 is counted as zero, and the block is run again without it so that the other pins are still counted. The target fails if any signal pin of a WEFT cell has no access point, and `build/pinaccess/summary.txt` holds the tables.

The summary also gives the CPU time of `pin_access` in each block, read from the process's own `/proc/self/stat` around the command and checked against OpenROAD's whole-second DRT-0267 figure, and a cell's own cost is its block's time less that of a block in the same orientation that holds only the two kit cells. This own cost, taken from the finer /proc figure, is a benchmark figure against a target of at most 3 s of one core per placement and never makes `make pinaccess` fail, but a log that lacks either figure does, and so do two figures more than 1 s apart beyond the rounding.

## Power grid

The platform's `pdn.tcl` drops a Metal1 to TopMetal1 via stack onto both rails wherever a TopMetal1 stripe crosses them. The stripes are 2.2 um wide, and VDD and VSS stripes lie 37.8 um apart, so any cell wider than that always has a stack over it, at an x that the placer chooses. `make template` builds that grid with OpenROAD on a small floorplan, measures the Metal2 pad of the stacks (1.84 by 0.29 um on the rail centre line) and adds the Metal2 space from the platform's tech LEF. The result, a band of 0.355 um on either side of each rail centre line, is written to `template/sg13g2_row.json` under `power_grid`. No cell may put Metal2 or Via1 inside the band at any x. `python -m weft.band` and `tests/test_band.py` check every drawn cell's GDS against it, and `make pdngrid` runs the kit DRC on a block in which every drawn cell sits under both stripes, in both orientations and at several offsets. The P-DICE layout script reads the band from the template and limits its router's Metal2 to the rows between the two bands.

Both drawn cells keep to the band and pass `make pdngrid`. `make lef` writes a cell's Metal2 as one solid obstruction from band to band and from one cell edge to the other, with a landing at each signal pin, and refuses Via2 and any layer above Metal2. `python -m weft.lef gaps` checks that the obstruction has no other opening wider than a Metal2 track, and `tests/test_lef_edge.py` that no Metal2 track over a cell passes within a space of it without entering it, at any offset of the platform's track grid. The cell's Metal1 is written the same way, as a solid obstruction between the rails less a ring of one Via1 pad and the Metal1 space around each signal pin, inside which the cell's own Metal1 stays as drawn, and each power pin is its rail alone. This keeps pin access cheap: a P-DICE placement costs 1.3 to 1.4 s of one core in `pin_access`, against 36 to 42 s with every wire in the abstract (`make pinaccess` of 2026-12-21). The LEF of a cell without Metal2 carries the comment `# No Metal2 in the cell` in its macro. The gap check fails a macro that has neither this comment nor a channels comment, because such a LEF may have lost its obstruction, and it fails on any line it cannot read.

## Routed block

`block/word16/` holds a 16-bit latch word for a routed trial of the cells among kit cells: 16 weft_pdice_lat_1 clocked by a weft_ckmux2_2, with kit buffers on the inputs and kit AND gates on the outputs, and the same block with sg13g2_dlhq_1 and sg13g2_mux2_2 for comparison. `make -C block/word16` places and routes both with OpenROAD on the ihp-sg13g2 platform's own files and `pdn.tcl`, at about 75 % utilisation for the WEFT block and on the same die for the kit block, streams the merged GDS as the flow does, runs the kit DRC without density and writes `block/word16/report.md`. It reads `lef/` and `build/gds/`, so run `make layouts` first. OpenROAD links the cells from their LEF alone, so no timing is run. The block is not part of CI.

## Characterisation

`make liberty` runs `python -m weft.characterise` on the netlist that `signoff extract` writes for each cell, the same netlist that sign-off simulates again. Each cell has a description beside its schematic, `cells/<cell>/<cell>.toml`, that gives its kind, nearest kit cell, drive, pins and output functions, so nothing in the characteriser is written for one cell. The index grid is the nearest kit cell's 7 input slews by 7 loads, with the loads scaled by drive except the least. An input edge is a straight ramp from 0 to 100 % of VDD whose 20 to 80 % time is the slew, delays are taken at 50 % and slews from 20 to 80 %, and the Liberty header states this.

The decks are jinja2 templates in `weft/characterise/decks/`. One ngspice run covers one input pin, one side state and one slew, with a copy of the cell on its own supply for each load, so the mux needs 44 runs per corner. Every side state that makes the output follow an input is run. An input whose side states all give one sense gets one arc, whose delay at each point is that of the slowest side state; an input of both senses, such as S of the mux, gets one arc per side state under its `when` and a non-unate arc that is the slowest of them, as in the kit's own Liberty. Internal energy is the supply energy of each output edge less leakage and, for a rising output, the load's CV2. Input capacitance is the charge drawn over each input edge, leakage is read in every input state, and an input gets passive energy in the side states that leave the output still. Runs use a 20 ps maximum step with a truncation tolerance of 0.05, which keeps delays within 1 ps and slews within 2 ps of a 1 ps step (`tests/test_characterise.py`). The characteriser prints each cell's run plan before it starts and stops at the first run beyond it, or at any failed measurement, crashed run or missing netlist, naming the cell, corner and deck. The runs go through the workers in a fixed order, so the Liberty does not depend on `JOBS`.

A latch gets its D to Q arc with the enable open, its enable to Q arc on the opening edge, setup and hold of D against the closing edge on a 3 by 3 grid of D and enable slews (the kit's first, second and last constraint slews), the least high pulse of the enable, and the `latch` group of the kit's sg13g2_dlhq_1. The cell's description names every storage node and the value it holds, and a setup, hold or pulse-width trial passes only if every one of them and Q hold the right value 2 ns after the enable closes. A setup or pulse-width trial must also bring Q to its new value within 10 % of the nominal delay, and a hold trial must not carry Q across VDD/2, because data that moves while the enable is still open reaches Q through the open latch. Each search is a bisection to 1 ps from a 32 ps bracket around a result earlier in a fixed order: points along the first data slew and the first clock slew start from the point before them, every other point from the sum of the points of its row and column less the first point, the first hold point from the inverse of the first setup point, and pulse widths from the clock slew before. The bracket is widened by doubling, at most six times, until one end passes and the other fails, and the characterisation stops with the point named if it cannot find both. A pulse shorter than the enable's ramp never reaches VDD and counts as failing without a run. The trials of one round are spread over the workers, up to eight to an ngspice process as one analysis after another, which saves the process's start-up for each, and every deck uses the KLU solver.

## Sign-off

`signoff/weft.toml` is the project's configuration. It includes `signoff/weft.limits.toml`, a locked copy of the specification's limits that the project never edits. Every limit that is not met yet, and every cell, bench, fault and study of the plan that is not built yet, stands as a row in `signoff/pending` with its reason. No release is cut while that list holds a row.
