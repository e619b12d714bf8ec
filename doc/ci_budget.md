# CI budget

CI must end within 60 minutes on a 2-core machine. Each landing that adds a cell records its measured step times here, and when their sum passes 50 minutes the next piece of work is a budget repair.

The times are wall-clock seconds from one run of `.ci/run` on a fresh clone of main with an empty HOME, pinned to two cores with `taskset -c 0,1` on the 8-core `chip` machine. The install step is the rest of the total after the timed `make check` steps, so it holds the apt and pip installs.

## Foundation and weft_ckmux2_2

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` at the commit that added the foundation and weft_ckmux2_2, total 1 min 54 s.

| step | budget on 2 cores | measured |
|---|---|---|
| install and unit tests | 4 min | 49 s install, 26 s unit tests (133 tests) |
| netlists, layouts, LEF, extraction | 4 min | 6 s (template 1 s, netlists 0 s, layouts 3 s, LEF 0 s, extraction 2 s) |
| Liberty, ten cells at two corners | 20 min | not built yet |
| register bank | 5 min | not built yet |
| `signoff run` | 25 min | 33 s |
| total | 60 min | 1 min 54 s |

The sign-off step holds DRC and the abutment array of one cell, the skew bench at two corners and the planted fault `cut_select_ckmux2_2`. Characterisation and the register bank, which the budget expects to be the largest steps, are not in this run.

## Pin access for weft_ckmux2_2

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at the commit that redrew the pins of weft_ckmux2_2 and added `make pinaccess`, total 2 min 34 s. No cell was added, and the new step is the pin access run.

| step | budget on 2 cores | measured |
|---|---|---|
| install and unit tests | 4 min | 59 s install, 47 s unit tests (145 tests) |
| netlists, layouts, LEF, pin access, extraction | 4 min | 10 s (template 0 s, netlists 1 s, layouts 3 s, LEF 0 s, pin access 4 s, extraction 2 s) |
| Liberty, ten cells at two corners | 20 min | not built yet |
| register bank | 5 min | not built yet |
| `signoff run` | 25 min | 37 s |
| total | 60 min | 2 min 34 s |

At that commit the pin access tests ran OpenROAD fourteen times on the clock mux, about 20 s, which is most of the growth of the unit tests. The next commit cut this to eight runs by not running the first LEF twice.

## P-DICE schematic and sizing benches

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at the commit that added the weft_pdice_lat_1 schematic and its sizing benches (5a4185c), total 4 min 7 s. The cell has no layout yet, so it adds only its export to the netlists step. The sizing benches do not run in CI, but their unit tests do, and so do the second simulations that check their figures, which take about 60 s of the unit test step.

| step | budget on 2 cores | measured |
|---|---|---|
| install and unit tests | 4 min | 66 s install, 101 s unit tests (198 tests) |
| netlists, layouts, LEF, pin access, extraction | 4 min | 15 s (template 1 s, netlists 1 s, layouts 5 s, LEF 1 s, pin access 5 s, extraction 2 s) |
| Liberty, ten cells at two corners | 20 min | not built yet |
| register bank | 5 min | not built yet |
| `signoff run` | 25 min | 65 s |
| total | 60 min | 4 min 7 s |

The sign-off step took 65 s against 37 s at the last landing, with the same configuration, cells and checks, and this single run does not show what made it slower. The install and unit test step is at 2 min 47 s of its 4 minutes.

## P-DICE layout

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at the commit that drew weft_pdice_lat_1 (e64243c), total 3 min 57 s. The cell's routes are read from the committed `.routes` file, so its layout step takes seconds; `make routes`, which is not part of CI, takes several minutes on eight cores.

| step | budget on 2 cores | measured |
|---|---|---|
| install and unit tests | 4 min | 52 s install, 81 s unit tests (215 tests) |
| netlists, layouts, LEF, pin access, extraction | 4 min | 53 s (template 0 s, netlists 0 s, layouts 7 s, LEF 1 s, pin access 44 s, extraction 1 s) |
| Liberty, ten cells at two corners | 20 min | not built yet |
| register bank | 5 min | not built yet |
| `signoff run` | 25 min | 51 s |
| total | 60 min | 3 min 57 s |

Pin access grew from 5 s to 44 s, because OpenROAD now places the 91-site P-DICE cell with its Metal2 and Metal3 obstructions between the kit cells. The sign-off step adds DRC, LVS, extraction, the LEF check and the abutment array of the second cell, and the fault `swap_d_ck`.

## P-DICE resized by the stability bench

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at the commit that resized and redrew weft_pdice_lat_1 (a4672db), total 6 min 29 s. No cell was added. The cell grew from 91 to 120 sites, and the unit tests gained the stability bench's tests, two of which run ngspice.

| step | budget on 2 cores | measured |
|---|---|---|
| install and unit tests | 4 min | 72 s install, 135 s unit tests (255 tests) |
| netlists, layouts, LEF, pin access, extraction | 6 min | 107 s (template 1 s, netlists 0 s, layouts 12 s, LEF 1 s, pin access 90 s, extraction 3 s) |
| Liberty, ten cells at two corners | 20 min | not built yet |
| register bank | 5 min | not built yet |
| `signoff run` | 23 min | 75 s |
| total | 60 min | 6 min 29 s |

Pin access grew from 44 s to 90 s with the wider cell and its larger Metal2 and Metal3 obstructions, and the install and unit test step is at 3 min 27 s of its 4 minutes.

## Power-grid band and make pdngrid

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at the commit that described the power-grid band and the routed word (974b37d), total 10 min 8 s. No cell was added. `make check` gained the `pdngrid` step, and the unit tests gained the band, grid and word tests, of which the band test draws every cell and the template test builds the grid with OpenROAD.

| step | budget on 2 cores | measured |
|---|---|---|
| install and unit tests | 5 min | 66 s install, 192 s unit tests (336 tests) |
| netlists, layouts, LEF, pin access, power grid, extraction | 9 min | 287 s (template 1 s, netlists 1 s, layouts 12 s, LEF 1 s, pin access 73 s, power grid 197 s, extraction 2 s) |
| Liberty, ten cells at two corners | 20 min | not built yet |
| register bank | 5 min | not built yet |
| `signoff run` | 21 min | 63 s |
| total | 60 min | 10 min 8 s |

The install and unit test step passed its 4 minutes, so it now has 5, and the step with the power grid has 9, both taken from the sign-off step, which has used at most 75 s so far. `make pdngrid` places 184 instances, each cell in N and FS under both stripes and shifted by three sites at a time, and most of its time is the one run of the kit DRC on that block.

## Liberty of weft_ckmux2_2

`make liberty` characterises the clock mux at typ and slow. Made with `taskset -c 0,1 make liberty JOBS=2` on 2026-12-21, on two cores of the 8-core machine while other simulations ran on the rest, so the wall-clock time is an upper bound:

| corner | runs | CPU seconds | simulated ns | device ns | CPU ms per device and ns |
|---|---|---|---|---|---|
| typ | 44 | 159.8 | 680 | 85964 | 1.86 |
| slow | 44 | 125.6 | 680 | 85964 | 1.46 |

The step took 2 min 29 s of wall-clock time for both corners. Device ns counts every copy of the cell in a run, because a run holds one copy per load: it is the sum over the runs of copies, devices and simulated time.

The other nine cells cannot be taken from the mux, which has 16 devices and no searches. Each latch and clock gate will need its delay tables (about 14 runs with 7 copies and some 15 ns each) and its setup, hold and pulse-width searches (about 200 runs of one copy and some 8 ns each), which gives roughly 3,100 device ns per device and corner. With the devices of each cell (the P-DICE latch 90, weft_icgdice_1 about 36, weft_cgdice_lat_1 32, weft_dice_lat_1 28, weft_icgtp_4 26, weft_icgtp_2 24, weft_dlhq_4 22, weft_dlhq_2 20, and the two clock muxes at about 86,000 device ns each), the library comes to about 1.0 million device ns per corner and 2.0 million for both, or about 3,400 CPU seconds at 1.66 ms per device and ns. That is about 28 minutes on 2 cores, past the 20 minutes of the Liberty step, and the P-DICE latch alone would take about 8 of them. The estimate is redone from the latch's own run plan when the latch is characterised.

## Solid abstracts, the Liberty of the clock mux and the repairs of the checks

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at commit 87de002, total 18 min 30 s, while sizing benches ran on the other six cores. No cell was added. `make check` gained `make wiring`, `make liberty` and `make verilog`, and the unit tests gained the characteriser's tests, two of which characterise the clock mux on a small grid.

| step | budget on 2 cores | measured |
|---|---|---|
| install and unit tests | 8 min | 82 s install, 438 s unit tests (777 tests) |
| netlists, layouts, LEF, pin access, power grid, extraction, wiring | 9 min | 275 s (template 1 s, netlists 0 s, layouts 13 s, LEF 1 s, pin access 16 s, power grid 240 s, extraction 3 s, wiring 1 s) |
| Liberty and Verilog | 20 min | 165 s (liberty 163 s, verilog 2 s) |
| register bank | 5 min | not built yet |
| `signoff run` | 18 min | 150 s |
| total | 60 min | 18 min 30 s |

Pin access fell from 73 s to 16 s, because the abstracts now write a cell's Metal1 and Metal2 as a few solid obstructions. The unit tests passed their 5 minutes, so that step now has 8, taken from the sign-off step, which has used at most 150 s so far.

## Liberty of weft_pdice_lat_1

`make liberty` now characterises the P-DICE latch besides the clock mux. Made with `taskset -c 0,1 make liberty JOBS=2` on 2026-12-21, on two cores of the 8-core machine while other runs used the rest:

| cell | corner | runs | CPU seconds | device ns | CPU ms per device and ns |
|---|---|---|---|---|---|
| weft_ckmux2_2 | typ | 44 | 167.7 | 87882 | 1.91 |
| weft_pdice_lat_1 | typ | 161 | 1469.6 | 665125 | 2.21 |
| weft_ckmux2_2 | slow | 44 | 140.3 | 87882 | 1.60 |
| weft_pdice_lat_1 | slow | 177 | 1520.9 | 693972 | 2.19 |

The step took 29 min 13 s of wall-clock time, against the 20 minutes that the budget gives the Liberty of all ten cells. The device count is that of the extracted netlist, in which the P-DICE latch has 166 devices, its fingers counted apart. Its 42 setup, hold and pulse-width searches took 362 and 392 trials, run up to eight to an ngspice process, and its 14 delay runs hold seven copies of the cell each.

The latch's own figures give about 4,100 device ns per extracted device and corner. The other latches and clock gates will need the same tables and searches. With their extracted devices estimated at 1.3 times their schematic devices (weft_icgdice_1 about 45, weft_cgdice_lat_1 42, weft_dice_lat_1 34, weft_icgtp_4 34, weft_icgtp_2 30, weft_dlhq_4 30 and weft_dlhq_2 24), and the second clock mux as the first, the library comes to about 1.84 million device ns per corner and 3.7 million for both, some 8,100 CPU seconds at 2.2 ms per device and ns, or about 67 minutes on 2 cores. That is more than three times the Liberty step, and the whole of CI on 2 cores with these two cells was estimated at about 55 minutes and measured at 52 min 31 s in the run below, past the 50 minutes at which the next piece of work is a budget repair.

## CI with the Liberty of both cells

Run: `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run` on a fresh clone at commit 3b323d9 on 2026-12-21, total 52 min 31 s, while unit tests ran on the other six cores. No cell was added since the last CI record, but `make liberty` now characterises the P-DICE latch.

| step | budget on 2 cores | measured |
|---|---|---|
| install and unit tests | 8 min | about 80 s install (the total less the timed steps), 612 s unit tests (828 tests) |
| netlists, layouts, LEF, pin access, power grid, extraction, wiring | 9 min | 297 s (template 1 s, netlists 0 s, layouts 12 s, LEF 1 s, pin access 16 s, power grid 264 s, extraction 3 s, wiring 0 s) |
| Liberty and Verilog | 20 min | 1973 s (liberty 1970 s, verilog 3 s) |
| register bank | 5 min | not built yet |
| `signoff run` | 18 min | 189 s |
| total | 60 min | 52 min 31 s |

The sum has passed 50 minutes, so the next piece of work is a budget repair, before another cell is added. Two steps are past their budget: Liberty at 32 min 50 s of its 20 minutes, and the unit tests at 10 min 12 s, which with the install passes the 8 minutes of that step. The Liberty step took 3 min 37 s longer than the run of `make liberty` alone recorded above. The unit tests run in one process. The four slowest, which characterise or search on the extracted cells (`tests/test_latch_rule.py` and `tests/test_characterise.py`), took 181 s of a 597 s run with `--durations=30` on 2026-12-21, on six cores that were not shared.

In the same run, `make pinaccess` gave the P-DICE latch's own cost as 1.53 s in N and 2.81 s in FS, where the pin-access benchmark on the P-DICE page gives 1.29 and 1.43 s for the same abstract. The figure depends on the load of the machine, and in FS it came within 0.19 s of the 3 s target.

