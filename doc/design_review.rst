Design review findings
======================

The plan of WEFT was reviewed before any design work and again after each of its changes, and two more cases were raised by reading the plan and the specification. This page tracks each finding in the project's terms: what fails, how it was fixed, and which test or run covers it. A finding whose test or run is not built yet says so, and the part it waits for is a row of ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - P-DICE with equal minimum widths leaves a stage flipped after {N1, N3} with the shared nodes high (45 of 105 pairs at typ and ss). At Wp:Wn = 3:1 some pairs flip Q at sf, and at 4:1 Q flips at ss.
     - high
     - The CCE ratio is set by a contention bench on the extracted netlist at tt, ss, sf and fs, at both data values and for every DNU class, with the window and margin reported. The upset model takes one contested-node rule for each polarity.
     - At L = 0.13 um no CCE ratio held at all four corners. The CCEs are now sized by the stability bench (findings 18 and 21), and the contention bench (``make sizing-contention``) runs all 105 pairs at both data values and four corners with recovery times. On the schematic with the stated wiring loads every run recovers, the slowest in 2.52 ns at sf. On the netlist extracted from the present floorplan, whose shared nodes carry 8.0 to 15.1 fF, all 840 runs recover, the slowest in 2.54 ns at sf (run of 2026-12-21). The floorplan before it, with up to 22.7 fF, left 5 runs blocked at the read. Not built yet: the ``dnu_pdice`` rows and ``make upset-corners``.
   * - 2
     - One 0.9/1.5 um DN inverter cannot write a 1 into the P-DICE ring at ss, while Q already looks right.
     - high
     - A tapered D driver is sized together with the transmission gates by a write bench at four corners, with the D pin held near the kit's 2.3 fF and its devices counted in the area goal.
     - The write bench (``make sizing-write``) writes both values at tt, ss, sf and fs on the schematic with the stated wiring loads, with the transmission gates and last driver stage still writing at 74 % of their width and the D pin at 2.65 to 2.80 fF. The stronger CCEs of finding 18 made the write harder, so these devices grew instead of shrinking. Not built yet: the ``logic`` and ``arcs`` checks of the P-DICE latch.
   * - 3
     - Blocked TNU and QNU states leave X held only by its capacitance, and X crosses VDD/2 within microseconds at 125 C, while a bench that reads Q after 5 ns sees no flip.
     - high
     - A weak clock-gated keeper holds X, and flips are read after 1 ms of hold with D toggled.
     - The function bench (``make sizing-function``) holds X for 1 ms with the C-element held blocked and D toggled at ss, sf and fs. On the schematic with the stated wiring loads, X holds for 1 ms with the keeper in all six runs. Without the keeper X crosses VDD/2 after 0.8 to 6.7 us in four of the six runs (ss and sf with D = 1, fs at both data values). At ss and sf with D = 0 it holds for the full 1 ms without the keeper too, so there the keeper check cannot fail, and the bench's report names those cases. The keeper's stack length is set by ``benches/keeper_fight.sp``, in which a keeper of two devices holds X against the C-element at tt, ss and fs and the drawn keeper of four loses at every corner. Not built yet: the ``mnu_pdice`` and ``snu_pdice_lat_1`` rows.
   * - 4
     - The rule "output within 10 % of the nominal delay" passes P-DICE setup points 100 ps too early, because the sixth transmission gate writes X before the ring flips.
     - high
     - A setup or hold point passes only if the output and every storage node still hold the new value 2 ns after the closing edge, for every latch and clock gate.
     - The latch characteriser reads Q and every storage node of the cell's description 2 ns after the closing edge. ``tests/test_latch_rule.py`` runs the extracted P-DICE latch 100 ps before its setup for D rising (166 ps) and D falling (383 ps) at typ: the rule fails both points, which Q alone would pass. A hold trial must also keep Q from crossing VDD/2, as sign-off asks, because data that moves while the enable is open reaches Q through the open latch. Not built yet: the clock gates, to which the rule will apply too.
   * - 5
     - A clock gate whose GCLK NAND reads one DICE node gives a full-swing GCLK pulse after a 40 fC strike, while the node itself recovers.
     - high
     - Every DICE-based cell reads its state through a guard gate, and the single-node upset benches also count output glitches, with CLK high and low for the clock gate.
     - Not built yet: the ``snu_*_output_glitches`` rows and the DICE cells.
   * - 6
     - The flow reads no ``ADDITIONAL_LIBS`` on ihp-sg13g2, so WEFT instances are undefined or swapped for kit latches.
     - high
     - Liberty goes in through ``ADDITIONAL_TYP_LIBS`` and ``ADDITIONAL_SLOW_LIBS``, and ``make block`` fails unless both netlists hold every WEFT row cell.
     - Not built yet: the register bank and the ``routed`` check.
   * - 7
     - Characterising ten cells at two corners with full searches takes 35 to 58 min on 2 cores against a 20 min step, and CI runs over 60 min.
     - high
     - Coarser time steps checked once against a fine run, shared decks, bounded searches, a run cap per cell and corner, measured run counts and CPU time, and step times recorded with each landing.
     - The characteriser runs a 20 ps maximum step, checked against a 1 ps step in ``tests/test_characterise.py``, puts one copy of the cell per load in each run and writes the runs and CPU seconds of each cell and corner into ``build/lib/runs.txt``. The clock mux takes 44 runs per corner and 286 CPU seconds for both corners. The P-DICE latch and the clock mux took 32 min 50 s of the Liberty step in CI on 2 cores, and the whole CI run took 52 min 31 s (run at 3b323d9 on 2026-12-21). ``doc/ci_budget.md`` estimates the ten cells at about 67 minutes of Liberty on 2 cores from the latch's own cost, so CI passes 60 minutes before the library is characterised, and a budget repair comes next.
   * - 8
     - ``qcrit_pdice`` in CI needs 660 runs and most of the sign-off step.
     - high
     - CI runs end 1 ns after the strike and stop at 0.5 fC; ``make upset`` refines to 0.1 fC.
     - Not built yet: the ``qcrit_pdice`` bench.
   * - 9
     - A deleted CCE cannot make a double upset flip Q, because the C-element needs all five inputs wrong, so a fault bound to an output flip is never caught.
     - medium
     - The fault is caught on ``dnu_pdice_unrecovered`` (and ``dnu_pdice_disagreements``), and ``make cce-search`` tries all twenty deletions.
     - Not built yet: the two ``delete_cce`` faults and ``make cce-search``.
   * - 10
     - A glitch bench with 48 enable points across the cycle passes or fails by the grid's phase near the setup and hold window.
     - medium
     - 64 points outside the cell's own setup and hold window plus 20 ps are held to the limit, and 16 points inside it are printed as a stretch row.
     - Not built yet: the ``glitch_*`` benches.
   * - 11
     - Global Activ density fails on the routed bank whatever is placed, because the platform's fill covers metals only.
     - medium
     - The kit's own filler script fills Activ, GatPoly and the metals over the whole die before the density run.
     - Not built yet: ``make shuttle-drc``.
   * - 12
     - The stretch area of the P-DICE latch was stated in two units that disagree, and the device count already exceeded it.
     - medium
     - The bars are 72 sites (130.64 um2) with a stretch of 60, and the DICE-based cells carry their guard gates in their budgets.
     - The locked ``[[goal]]`` rows, judged by the ``goals`` check. weft_ckmux2_2 meets its 12-site goal. weft_pdice_lat_1 measures 151 sites against 72 (``make layouts``, run of 2026-12-20) and is listed. The other cells have no layout yet.

Cases raised from the plan and the specification
-------------------------------------------------

These cases were raised by reading the plan. Their rules are written here so that the characteriser is built with them, and each stands as a row of ``signoff/pending`` until a test covers it. Case 2 is covered by the latch characteriser, and case 1 waits for the clock gates.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - rule for the part
     - covered by
   * - 1
     - E falls just before CLK rises, the enable latch captures 0 in time but reaches the NAND after CLK, and GCLK gives a runt pulse. The delay and 2 ns hold rule still pass the point, so Liberty states too short a falling-E setup.
     - high
     - At every setup and hold point of a clock gate, GCLK must also stay within 60 mV of low when the gate is disabled and give one full-width pulse when it is enabled.
     - Not built yet (``weft-plan:case:icg-setup-runt``).
   * - 2
     - A setup or hold search that starts 32 ps from its neighbour's result can miss a limit that moved by more, converge on a bracket end and return a failing value.
     - high
     - Each bisection needs one passing and one failing end before it starts, widens the bracket until both exist, fails the characterisation if they are not found, and has a run cap that leaves room for this.
     - Every search starts from both ends of its bracket, widens it by doubling at most six times until one end passes and the other fails, and stops the characterisation with the point named otherwise; the run cap holds both ends, the five bisection steps and a reserve of four trials for every search. ``tests/test_latch_search.py`` finds a limit 83 ps on either side of the point before and fails on a cell with no end within the widenings.

Review of the plan change
-------------------------

The plan was reviewed again after it changed (the pending-list prefix, the clock mux exception, the layout idiom, ``make pinaccess`` and the two steps of the characteriser). Only finding 14 has its check built so far.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 13
     - The P-DICE latch needs about 190 characterisation runs per corner against a cap of 160, and ten cells come to about 32 minutes against the 20-minute Liberty step. An estimate taken from the clock mux would show the budget met.
     - high
     - Each cell's run cap comes from a run plan that the characteriser prints, each edge gets the simulated time its rule needs, and the budget is estimated per device and simulated ns from the P-DICE latch and re-split if it passes 20 minutes.
     - The characteriser prints each cell's run plan before it starts and stops at the first run beyond it (``tests/test_characterise.py`` has a cell just past its cap), and ``doc/ci_budget.md`` estimates the library from the cost per device and simulated ns measured on the clock mux (1.46 to 1.86 ms of CPU, run of 2026-12-21) with the latch at 90 devices and about 200 runs per corner, not from the mux alone. The latch now has its plan: 42 searches of at most 462 trials and 22 other runs per corner, with 362 and 392 trials used at typ and slow. The P-DICE latch and the clock mux took 29 minutes on 2 cores for both corners (run of 2026-12-21), and the estimate of the ten cells from the latch's own cost is about 67 minutes, past the 20-minute step. Both are recorded in ``doc/ci_budget.md``, and a budget repair comes next.
   * - 14
     - ``make pinaccess`` with unconnected pins finds nothing, because OpenROAD's pin access skips a pin with no net, so the first A0 of weft_ckmux2_2 would pass.
     - high
     - Every signal pin of each WEFT cell and of its kit neighbours is on a net, and access points are read per instance pin from the database, supply pins left out.
     - ``make pinaccess`` and ``tests/test_pinaccess.py``. The first committed LEF of weft_ckmux2_2 is kept as ``tests/cases/weft_ckmux2_2_short_a0.lef`` and fails with A0 at zero access points in both orientations, while sg13g2_dlhq_1 and sg13g2_mux2_2 show at least one on every pin.
   * - 15
     - A CK pulse that lets the sixth transmission gate write X but not the ring gives Q right and then wrong after the close, so a pulse-width rule that reads Q alone states a width about 100 ps too short.
     - high
     - Pulse-width points pass only if Q and every named storage node hold 2 ns after the closing edge.
     - ``tests/test_latch_rule.py`` runs the extracted P-DICE latch with a CK pulse 100 ps shorter than its least width with D low (394 ps at the first CK slew, typ): the rule fails it, while Q alone would pass it.
   * - 16
     - A search that starts from whichever neighbouring point finished first can take another path at another ``-j``, and one differing decision moves a hold time beyond what ``[[rebuilt]]`` allows.
     - medium
     - Grid points are searched in a fixed order, each from earlier results only.
     - The runs go through the workers in a fixed order and each table is made from its own runs only, ``tests/test_characterise.py`` characterises the clock mux at ``-j 1`` and ``-j 2`` and compares the two Liberty files byte for byte, and ``[[rebuilt]]`` compares the committed Liberty with a fresh build. Not built yet: the setup and hold searches, which must keep the same order.
   * - 17
     - No floorplan of five equal tiles closes the P-DICE ring with equal wires, so "the first pair of each class" may always strike the strongest pair and never the weakest.
     - medium
     - CI strikes, for each DNU class, the pair with the least extracted capacitance on its two nodes, and ``make dnu-sweep`` runs all 105. Finding 19 replaces this fix.
     - Not built yet: the ``dnu_pdice`` bench and ``make dnu-sweep``.

Review of the third plan change
-------------------------------

Measurements on the first P-DICE layout changed the plan: a routed block of P-DICE latches failed the kit DRC at the power grid's via stacks, no CCE width at L = 0.13 um made the one-stage-wrong state unstable at all four corners, and extracted double upsets took up to 290 ns to recover. The plan now sizes the CCEs by a stability bench with longer gates, reads recovery 5 ns after a strike, keeps cell Metal2 out of the grid's band over the rails and adds ``make pdngrid``. The review of that change raised five findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 18
     - Instability is not speed. With L = 0.30 um, Wp = 0.47 um and 20 fF on every shared node, the one-stage-wrong state takes about 4.9 ns to recover at ss and sf, and a double upset that writes a whole stage wrong is back after the 5 ns read.
     - high
     - The stability bench loads the nodes as the layout does and requires every one-stage-wrong state to recover within 3 ns at every corner, with 5 % width margin on each side. The floorplan keeps the shared nodes light.
     - ``make sizing-stability`` with 10 fF on every shared node and 3 fF on every other storage node. At the drawn CCE sizes (L = 0.20 um, Wp = 1.135 um, Wn = 0.45 um) every one-stage-wrong state recovers within 1.90 ns at tt, ss, sf and fs. The width margin is 4.8 % below and 4.4 % above, short of 5 %, and listed (sweep of 2026-12-21). On the netlist extracted from the present floorplan, which puts every transmission gate beside its stages and leaves 8.0 to 15.1 fF on the shared nodes, every one-stage-wrong state recovers within 2.88 ns at tt, ss, sf and fs. At tt and -40 C the five states with D = 0 take 4.96 to 16.23 ns, and each is listed.
   * - 19
     - The member of a DNU class with the least capacitance is the fastest, not the weakest, and members of one class split at sf, so neither one sample pair nor a model that is the same under rotation can stand for a class.
     - high
     - ``make dnu-sweep`` writes the slowest member of each class per corner and data value into ``tests/cases/`` with a digest of the extracted netlist, CI runs those, and a stale digest fails a test. Late runs and split classes are listed as disagreements with their recovery times.
     - The contention bench reports the recovery time of every run and the slowest at each corner. Not built yet: ``make dnu-sweep``, the digest test and the ``dnu_pdice`` bench.
   * - 20
     - A sampled power-grid check misses a stray Metal2 shape that only a via stack at one offset finds, and forty separate DRC runs would take about 70 minutes.
     - medium-high
     - A geometric test finds no Metal2 or Via1 in the band over either rail at any x, the cell router reads its allowed region from the template, ``make pdngrid`` checks one block with every cell in both orientations under both stripes, and a LEF test finds no obstruction gap wider than a track except named landings and channels.
     - The band test (``tests/test_band.py``) finds no Metal2 or Via1 in the band of either drawn cell and fails on the planted case ``tests/cases/metal2_in_band.py``. ``make pdngrid`` runs in ``make check`` and finds no kit DRC error on 228 placed instances (run of 2026-12-20). ``python -m weft.lef gaps`` finds no opening wider than a Metal2 track in either LEF, and the P-DICE layout script reads the band from the template.
   * - 21
     - The window was not checked over temperature or mismatch. At tt and -40 C an extracted double upset took 12.7 us to recover, and the kit's mismatch models give 4 to 6 % of current sigma on a small CCE device against a window of 6 to 8.5 %.
     - medium-high
     - The stability bench also runs tt at -40 C and gives the margin in mismatch sigma at the two corners that bound the window.
     - ``make sizing-stability`` runs tt at -40 C, where the one-stage-wrong states with D = 0 take 3.02 to 3.05 ns on the present schematic, just over the 3 ns limit. Its mismatch mode drew 16 samples of the kit's mismatch models at tt and sf, the corners that bound the window: the drawn width failed in 3 of the 32 edge searches and sits 1.5 and 1.1 sigma inside the two edges over the samples that passed. Both shortfalls are listed.
   * - 22
     - Longer CCE gates cost area that the plan did not budget, and banning Metal3 while keeping Metal2 out of the rail bands leaves fewer tracks than the present Metal3 trunks use.
     - medium
     - The area budget counts gate columns, and the transmission gates and last driver stage shrink to pay for the longer gates, beside their stages.
     - The CCE gates grew to 0.20 um, which adds 1.4 um over the twenty columns. The transmission gates and last driver stage grew instead of shrinking (33 to 59 um of device width), because the CCE devices had to grow for the 3 ns recovery and hold the shared nodes harder. The present floorplan puts every transmission gate beside its stages and is wired in poly, Metal1 and Metal2 only, at 151 sites. The area stays listed.

Review of the fourth plan change
--------------------------------

Measurements on the redrawn P-DICE moved the register bank to the flow's own Makefile and gave each cell's abstract a pin-access cost: the 16-latch word spent 92 % of its detailed routing in pin access, 7 times the kit block's. The review of that change raised five findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 23
     - One P-DICE placement costs about 41 s of one core in pin access, the bank holds sixteen at distinct track offsets and the flow runs pin access twice, so the bank cannot route in its 5 minutes on 2 cores even with a cost 2 times the kit block's.
     - high
     - Each cell's pin access is held to at most 3 s of one core per placement in ``make pinaccess``, and the whole bank is measured on 2 cores before its budget is fixed.
     - ``make pinaccess`` reports the pin-access CPU time of every placement against a block of the two kit cells alone. With the cell's Metal1 and Metal2 written as solid obstructions, a P-DICE placement costs 1.3 to 1.4 s of one core, against 36 to 42 s with the abstract of commit 393c656 (run of 2026-12-21). Not built yet: the register bank, whose step time is to be measured.
   * - 24
     - CI would build the bank before the views of a cell that it must contain, so the landing that adds a cell stops on a missing GDS.
     - high
     - Netlists, layouts, LEF and extraction of every row cell run before the bank, which reads the committed Liberty, and only Liberty and benches of the remaining cells run after it.
     - Not built yet: the register bank. ``make check`` already runs netlists, layouts, LEF, pin access, the power grid and extraction of every drawn cell before sign-off.
   * - 25
     - The clock gate captures its enable while CLK is low, so GCLK pulses one edge after the address flops launch and each word stores the next cycle's data, which neither static timing nor the routed check sees.
     - medium
     - Data and enables are aligned by design, and ``make block`` simulates the final netlist at gate level, writing every word and reading it back.
     - Not built yet: the register bank and its simulation.
   * - 26
     - A check that the netlists hold every WEFT cell by name passes with one of sixteen latches swapped for a kit latch, and the resizer or synthesis may swap or pick WEFT cells.
     - medium
     - Instance names and masters of the RTL are matched exactly against the synthesised netlist and the final database, and every WEFT cell is in ``DONT_USE_CELLS``.
     - Not built yet: the register bank's netlist check and its tests.
   * - 27
     - The repair of the P-DICE abstract and the register bank asked for conflicting work on ``block/word16``, and the kit comparison kept the word's unequal utilisation.
     - medium
     - The word's lessons move into ``make block`` (one die for both banks, a kit bank at the same utilisation, digests recorded when the route starts), and the abstract repair keeps only its edge case as a geometric test.
     - Not built yet: the register bank. ``block/word16`` stays outside CI.

Open points of the project
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 48

   * - #
     - point
     - severity
     - state
   * - P1
     - weft_ckmux2_2's data pins drive the data devices of its two clocked inverters, as the kit's mux does. This departed from the library rule that no input pin drives a stacked gate.
     - medium
     - Closed. The architecture (Circuits) now accepts a data pin on the data device of a clocked inverter whose enable devices sit at the rails and whose data devices sit at the output node, which is how both stages of weft_ckmux2_2 are built.
