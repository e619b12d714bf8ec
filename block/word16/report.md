<!-- Made by make -C block/word16 (block/word16/report.py); do not edit -->
# Word16 routed block

The word16 block holds 16 weft_pdice_lat_1 latches clocked by one weft_ckmux2_2, which chooses between clk_a and clk_b. Every data input and the select pass through an sg13g2_buf_1, and each latch output is gated onto q by an sg13g2_and2_1 with the buffered read_enable. word16_kit is the same block with sg13g2_dlhq_1 latches and an sg13g2_mux2_2.

Both blocks were placed and routed with OpenROAD on the ihp-sg13g2 platform's own files from `$FLOW_HOME` on the same die of 113.98 by 115.78 um (core 78.72 by 79.38 um), sized for word16 at 74.9 % utilisation. The power grid is the platform's `pdn.tcl`, and its TopMetal1 stripes lie at VSS at x = 30.26 to 32.46 um, VDD at x = 68.06 to 70.26 um. The merged GDS was checked with the kit's `run_drc.py` without density. The LEF in lef/ and the GDS that `make layouts` built in build/gds/ were used, at commit b0d89ca, with no uncommitted change in lef/ or cells/.

You run it from the repository root with `make -C block/word16` after `make layouts`. Each block keeps its DEF, database, merged GDS, logs and DRC results in its own folder under build/word16/.

## Results

|  | word16 | word16_kit |
| --- | --- | --- |
| cells (fill cells) | 51 (173) | 51 (478) |
| utilisation | 74.9 % | 12.6 % |
| DRT violations at the end | 0 | 0 |
| DRT iterations | 19 | 2 |
| DRC errors without density | 0 | 0 |
| DRC errors within 1.4 um of a TopMetal1 stripe | 0 | 0 |
| wirelength | 1343 um | 1644 um |
| wirelength on Metal2 | 234 um | 728 um |
| wirelength on Metal3 | 892 um | 916 um |
| wirelength on Metal4 | 216 um | 0 um |
| vias | 310 | 228 |
| global route with pin access | 4.1 s | 6.2 s |
| detailed route | 93.5 s | 6.8 s |

DRT iterations are the optimisation iterations that the detailed router ran, without the ones it skipped. A DRC error counts as near a stripe when any of its placements comes within 1.4 um of a TopMetal1 stripe of either net. Route times are wall-clock seconds with 8 OpenROAD threads, and the global route includes pin access.

## What was not run

WEFT has no Liberty yet, so OpenROAD read no Liberty at all and linked every cell from its LEF master. It warns that each master has no Liberty cell and that global routing has no timing, and places and routes the block all the same. No timing figure is reported. Global placement is routability-driven but not timing-driven, and port buffering, repair, clock tree synthesis and antenna repair were not run. The fill cells are the platform's `FILL_CELLS`. Metal and Activ fill and the density rules were not run.
