Design review
=============

The plan of whetsync was read once for ordinary operation (O), for limits, errors and mode changes (L) and for the budgets (B), a second reading after the first landing gave four more cases (S), a third reading after the central cell was drawn gave five more (T), a fourth after its metastability and clock studies had landed gave five more (U), and a fifth on the change of design point gave four more (V), each with a row here. The findings are those of the Design review of the whetsync plan. We keep one row for each, with the case that fails without the fix, how bad that failure is, the fix, and the test or run that shows the fix works. A finding that nothing covers yet names the part that will cover it and its key in ``signoff/pending``, so it stays on the pending list until that part lands.

Severity is one of two grades.

- high: without the fix a wrong figure or a broken cell can be signed off or printed on a datasheet.
- medium: without the fix a correct design fails, or CI or a session runs out of time. Work stops, but nothing wrong is shipped.

.. list-table::
   :header-rows: 1
   :widths: 7 28 8 31 26

   * - finding
     - failing case
     - severity
     - fix
     - covered by
   * - O1, synchroniser constraints taken at Q
     - whs_sync2_1 with D 90 ps before the clock edge. q1 settles 15 ps late, but Q still moves one period later with its usual delay. Clock-to-Q shows no pushout until the first stage misses outright, so setup and hold both land on the critical offset and the aperture reads near zero.
     - high
     - Every constraint of a multi-stage cell is timed on clock-to-q1 from the capturing edge, and the delays of Q come from the last stage. Where signoff's arcs check, which simulates at Q, can't see the 30% disturbance, the item is pending with a ``tool:`` reason and our own re-simulation of q1 at 0.7 times the constraint stands in.
     - ``whetsync/char/sequential.py`` times every constraint of whs_sync2_1 on clock-to-q1 through the extracted net q1, and Q's tables from the last stage. signoff's arcs check does not simulate this cell's setup and hold, so the bench ``constraints_sync2_1`` (``whetsync/study/constraints.py``) simulates q1 at each Liberty limit and 30% short of it at tt and ss, under the spec rows ``constraints_sync2_1_capture`` and ``constraints_sync2_1_disturbed``, with the pending row ``tool:arcs:whs_sync2_1/constraints``. The fault setup_hold_exchanged is caught by the first row in ``signoff run``. ``tests/test_study_constraints.py`` holds the bench's verdicts just inside and just past 5% and its reading of the Liberty.
   * - O2, CI time
     - The characterisation, the metastability benches and the datasheets as first planned run far past 60 minutes on 2 cores (B1 to B3).
     - medium
     - The fixes of B1 to B3. Every ``make`` step prints its time and ``.ci/run`` prints the total, so each issue that lands a step reports it against the plan's budget.
     - Partly. Every ``make`` step prints its time, and ``doc/build.rst`` gives each step of the clean-clone runs held to two cores by ``taskset`` beside its budget. The last pair took 578 s on commit 90bf2e8 and 551 s on commit 1464164, with characterisation at 145.3 s and 136.7 s and ``signoff run`` at 247.3 s and 233.4 s. The same commit took 485 s in another run that afternoon, and the run on commit bf8614a took 884 s, so the machine's speed moves by up to 1.6 times from day to day. At the rates of the run on 1464164 the whole library, with the block, comes to about 50 minutes on 2 cores, with characterisation at about 15.5 minutes against 12 and the drawn checks and faults at about 11 against 8 (row U2). At the rate of the run on bf8614a it comes to about 80 minutes, so the margin does not cover the machine's spread, pending key ``todo:review:O2``. In issue 30 the same ``.ci/run`` on a slower machine took 1473 s on commit 6ace47b and 1378 s on 77b2dce, and the block alone 126 s against 44 s, about 2.7 times the rate above.
   * - O3, no li1 path for nets that cross between halves
     - lclayout places the q1 pin wherever it finds room. A li1 wire from there to the middle rail must cross the p-device row, where contacted columns on the 0.46 um pitch leave 0.29 um between li1 strips and a wire with its spacing needs 0.51 um. q1 stays open and lvs fails.
     - medium
     - Each crossing net gets a feed-through column at the same x in both halves, held by the committed placement files, with the net's pin in its column next to the rail. The stitcher stops with a clear message when a column is missing or the columns don't line up. The columns count in the area estimate.
     - The stitcher ``whetsync/layout/stitch.py`` takes a crossing net's column from its pin, which must end next to the VPWR rail in a site with no p diffusion, and stops when the pin or the site is missing or the columns of the two halves differ in x. ``tests/test_stitch.py`` holds a case for each stop. The three crossings of whs_sync2_1 (clk_n, clk_p and q1) pass lvs, drc and abutment in ``signoff run signoff/whetsync.toml``, which ``make check`` runs. Since issue 30 the three columns sit at the left edge at li1's pitch of 0.34 um, each with a whole site clear of p diffusion about its centre, and take the first 1.17 um of the cell's 8.28 um width (1.38 um of 12.42 um at the resolution sizing of issue 18). A piece of the middle li1 rail left between a gap and the cell's edge with no mcon is taken out, and ``tests/test_stitch.py`` holds one at each edge.
   * - O4, the flow removes or swaps our cells
     - The flow's buffer removal and timing repair take out whs_schmittbuf_1 as a plain buffer and may swap whs_dfmh_1 for dfxtp_1. The routed check then fails, or passes with the hysteresis gone.
     - high
     - Every whs\_ cell is in DONT_USE_CELLS, a script sourced before floorplanning sets dont_touch on every whs\_ instance, and our own check fails unless the routed netlist holds every expected whs\_ instance by name.
     - ``block/config.mk`` puts every whs\_ cell in DONT_USE_CELLS, and ``block/keep_cells.tcl``, sourced before floorplanning, connects the supplies and then sets dont_touch on every whs\_ instance. ``block/cts_open.tcl`` and ``block/cts_close.tcl`` lift it from the synchronisers for clock tree synthesis alone. The instance check, ``python -m whetsync.block instances``, which ``make`` runs on the routed netlist, fails unless every whs\_ instance of the RTL is there by name and master, with each pin but CLK and RESET_B on the RTL's net, CLK and RESET_B on a net that kit buffers lead back to the RTL's net, and no whs\_ instance added. ``tests/test_block.py`` holds a missing instance, a master swapped for dfxtp_1, a Schmitt buffer removed as a plain buffer, an extra instance, a kit buffer in front of a Schmitt buffer, a reset through an inverter, a gate or a loop of buffers, open pins and garbled or missing netlists. In a probe run without ``keep_cells.tcl`` and DONT_USE_CELLS, global placement's ``remove_buffers`` took out all 16 whs_schmittbuf_1 and the instance check failed on them and on the 16 D pins moved to the inputs. The synchronisers were not swapped in that run. The fault unkept_cells plants the missing ``keep_cells.tcl`` in every ``signoff run``, where the routed check must fail on whs_schmittbuf_1.
   * - O5, energy cross-check against extracted capacitance
     - The extracted netlist holds wiring capacitance only. A sum of C V\ :sup:`2` over its nodes leaves out the device charge and differs from the VPWR integral by a large factor on a correct cell.
     - medium
     - The second method runs the same integration code on the kit's inv_1 driving an ideal 100 fF capacitor at 100 MHz, where C VDD\ :sup:`2` is known, and must agree within 5% once the unloaded inverter's own energy is added.
     - ``whetsync/char/crosscheck.py``, which ``make`` runs into ``build/char/crosscheck.txt``. It drives the kit's inv_1, extracted by ``signoff extract``, with the characteriser's own deck and ``measure.supply_energy`` through one 100 MHz cycle at tt, unloaded and into 100 fF, and fails the build when the loaded cycle is more than 5% from C VDD\ :sup:`2` plus the unloaded one. In the clean-clone CI run of this landing it gave 331.12 fJ against 324.00 + 5.68 fJ (+0.4%). ``tests/test_crosscheck.py`` holds a case just inside and just past 5% on each side. The same energy code gives the internal power of whs_schmittbuf_1, which signoff's arcs check compares with its own simulation at tt and ss.
   * - L1, negative setup or hold can't be found
     - The hold of dfxtp_1 ranges from +141 ps to -518 ps. A sweep that moves D only after the edge finds no 5% point and reports zero, which fails the arcs check's 30% probe and gives a false aperture.
     - high
     - One signed data-to-clock offset is swept through the edge, the aperture is the signed sum of setup and hold, the Verilog models use ``$setuphold`` and ``$recrem``, and synthetic test curves carry negative setup and hold.
     - ``whetsync/char/constraint.py`` sweeps and searches one signed data-to-clock offset. ``tests/test_constraint.py`` holds synthetic curves whose 5% point lies at -40 ps and +30 ps on both sides, through the sweep figures and the search, and curves just past and just short of 5%. whs_sync2_1 has a negative setup for D rising (-124.3 ps at tt), and dfxtp_1 run through the same searches has a negative hold for D rising (-9.5 ps). The Verilog model carries both signs in ``$setuphold``.
   * - L2, runt pulses and non-monotonic curves near the critical offset
     - q1 crosses 50% in a runt and falls back. Clock-to-q1 comes out falsely short and the curve's minimum is a glitch.
     - high
     - A failed capture is q1 ending the cycle at the wrong level, clock-to-q1 is timed at the last 50% crossing within the cycle, and a job fails when the curve does not rise monotonically to within 0.1 ps.
     - ``constraint.capture`` counts a capture only where q1 ends the cycle within 10% of its new rail, and times it at the last 50% crossing. ``constraint.sweep_figures`` fails where clock-to-q1 falls by more than 0.1 ps between the curve's least point and the critical offset. whs_sync2_1 dips up to 2% before its knee, so the rule starts at the least point, and a hump before it is accepted. ``tests/test_constraint.py`` holds a runt before the real edge, a runt that falls back, falls of 0.11 ps and 0.09 ps, and a hump before the least point. Every make run sweeps all four curves of whs_sync2_1 at both corners.
   * - L3, the metastability sweep goes below the solver's floor
     - At 10 fs past the critical offset the loop imbalance is under a millivolt, close to ngspice's own error at default tolerances. Clock-to-q1 flattens and tau comes out low. A 1 uV start on the isolated pair can land on either side of its balance point.
     - high
     - The deck states its tolerances. The smallest offset is run again ten times tighter and only stable points past the knee enter the fit. The bisection stops at a tenth of the smallest offset, about 20 steps. The pair's balance point is bisected on v(m1) - v(m1_b), and each pair run is timed to 10% from the rail.
     - The bench ``meta_sync2_1`` and the kit reference (``whetsync/study/meta.py``) state three sets of tolerances. Points that resolve to the other side at tight tolerances leave the fit with every point below them, and from the smallest offset up each point is run again ten times tighter until one moves by less than 1%. The bisection runs below a tenth of the smallest offset. Each isolated loop is bisected on the starting value of its first net and timed to 10% from the rail. The trials behind the tolerances are in the README: with ngspice's own step control runs below about 2e-17 s resolved to either side in no order, so the tight runs take a fixed time grid. ``tests/test_meta.py`` leaves out points whose tighter rerun moves (rerun critical offset 2e-18 s off) and points that resolve to the other side, and holds the rerun limit at 0.99% and 1.01% on both sides. In the runs named in the README, dfxtp_1 left out its 1e-18 s point at both corners (1.08% and 2.01%) and whs_sync2_1 none.
   * - L5, the cut stage net can be missed
     - whs_sync2_1 drawn whole by gdstk, or with both stages in one half. The patch that cuts q1 in the stitcher applies but changes nothing, lvs passes and the faults check does not catch it.
     - medium
     - gdstk draws halves only, and the split is fixed (clock phases and first stage below, later stages above). The stitcher reads the crossing nets from ``halves.sp`` and stops when one has no column, and the fault is planted in that crossing code.
     - The split is fixed in ``cells/whs_sync2_1/halves.sp``, and gdstk draws the halves only (``draw_lower.py`` and ``draw_upper.py``). The stitcher reads the crossing nets from ``halves.sp`` and stops when none crosses or one has no column (``tests/test_stitch.py``). The fault cut_stage_net leaves q1's crossing out in the stitcher's crossing code, and the faults check of ``signoff run`` sees lvs fail on whs_sync2_1.
   * - L6, pending rows for faults not built yet
     - A row under signoff's own key for a fault with no ``[[fault]]`` entry has nothing failing under it. signoff asks for the row to be removed, and the missing fault drops off the list.
     - high
     - Such rows use the project's own key, ``todo:fault:NAME``.
     - The ``todo:fault`` rows in ``signoff/pending``, which signoff leaves alone and every ``make check`` prints. The row of cut_stage_net left when its ``[[fault]]`` entry came.
   * - B1, characterisation run count
     - Setup and hold tables of 3 by 3 for both data edges, each entry a 20-offset sweep, come to about 3,000 runs a corner for wave 1. That is 64 minutes for both corners on 2 cores against a budget of 15.
     - medium
     - A secant search started from the neighbouring entry finds each entry in about 6 runs, and the full sweep runs only at the entry the datasheet quotes. The asynchronous pins of the synchronisers get scalar constraints at the block's slews (the README gives the reason), and only whs_dfmh_1 keeps 3 by 3 tables. There is one job for each cell, corner and kind of table, nothing is cached, and the budget is stated in runs.
     - ``whetsync/char`` runs one ngspice process with one thread for each cell, corner and kind of table in its own folder, sweeps inside the process with ``alterparam`` and ``reset``, deletes a cell's records before it runs, and prints the runs and ngspice seconds of each record. whs_schmittbuf_1 takes 28 runs a corner. The sized whs_sync2_1 takes 146 at tt and 162 at ss: 25 delay transients, 8 leakage points, four scalar constraints found by a false-position search (the bracketed form of the secant search) in 13 to 25 runs each, and the full sweep of its four curves in 48 runs. A search costs more than the 6 runs planned, because a scan of 6 offsets finds the dip before the knee. Until issue 23 each search point of the constraint job was its own ngspice process, and now the whole job is one session (U2). ``doc/build.rst`` gives the time of each step.
   * - B2, metastability benches fill the signoff run
     - A 40-step bisection for the cell and again for its kit reference in every bench takes about 7 minutes a cell and corner, 51 minutes for the library on 2 cores.
     - medium
     - About 20 bisection steps with only the last 8 tight, and three offsets a decade. Each kit reference is measured once a corner by ``make`` into ``build/study/``, and a cell bench fails when that file is missing or was made at another corner.
     - Partly. ``make`` measures dfxtp_1 once a corner into ``build/study/dfxtp_1_CORNER.json`` (``build/study/done``), and the bench reads it and fails when it is missing or made at another corner, process, VDD or temperature (``tests/test_meta.py``). The bisection starts from the characteriser's points and runs ordinary to 100 fs, then tight below 1e-19 s: 31 to 35 runs, not 20, because T1 took the fit to 1e-18 s. A subject takes 145 to 148 runs a corner with both loops. The minutes are under T4.
   * - B3, benches run twice for the datasheets
     - ``make`` writes the datasheets from bench figures, and ``signoff run`` then runs the same benches again.
     - medium
     - The benches run once, inside ``signoff run``. ``make check`` then writes the datasheets from its ``report.json``, ``spec/values.csv`` and the benches' run folders.
     - Every bench of the library is a ``[[bench]]`` entry that only ``signoff run`` starts, and no ``make`` target runs one. Each writes ``record.json`` into its run folder, and ``make check`` writes the datasheets after ``signoff run`` from those records, ``report.json`` and ``spec/values.csv`` (``whetsync/datasheet.py``). ``make`` measures only the kit references. ``tests/test_datasheet.py`` writes the pages from a figure set taken from a signoff run, and fails a missing record, a record from another corner, a garbled ``report.json`` and a garbled values table.
   * - B4, faults that rebuild everything
     - The patch that cuts q1 in ``stitch.py`` makes ``make`` stitch every synchroniser again, characterise again and route the block again, about 22 minutes. A failed extraction inside that build counts as a crash, not a catch.
     - medium
     - Each fault has a narrow build (one GDS, the Liberty from ``build/char``, or the datasheet writer on a figure set in ``tests/cases``) and one named check, about a minute each. A GDS target pulls in no extraction.
     - Partly. A GDS target draws and stitches the halves and nothing more, which ``test_gds_target_pulls_in_no_extraction`` in ``tests/test_make.py`` holds with a dry run of ``make``. The fault cut_stage_net builds only ``make build/gds/whs_sync2_1.gds`` and is judged by lvs alone. The fault setup_hold_exchanged writes only the Liberty from ``build/char``. The fault tau_halved_datasheet builds nothing and runs the datasheet writer and check on the figure set in ``tests/cases/datasheet``, which took 33 s for all three faults in the CI run on commit bf8614a. swapped_reset_d comes with whs_sync2r_1, pending key ``todo:fault:swapped_reset_d``.
   * - B5, issues larger than a session
     - The first landing with a row cell would need the technology file, the lclayout driver, LEF, a characteriser, the Liberty writer, the flow and the configuration at once, well over three hours of work.
     - medium
     - Wave 1 is split into issues of one step each: the foundation with the Schmitt layout, the stitcher with whs_sync2_1, characterisation, benches, the block, then the reset cells and whs_dfmh_1. Each works through ``signoff run --only`` while the rest stays pending.
     - The issue list, in which issues 3, 4, 9 and 15 to 18 each take one step. The foundation issue landed in one session.
   * - S1, MTBF takes the master loop's tau for the whole period
     - Master tau 40 ps and slave tau 80 ps at 100 MHz and 50% duty. The exponent is 5000/40 + 5000/80 = 187.5, but the master's tau over the whole period gives 250. MTBF is overstated by about e\ :sup:`62` and no row sees the slave loop.
     - high
     - The slave loop's tau is measured with CLK low in the cell and in the kit reference. Each loop's tau counts for its own clock phase, and the slower loop of the two is held to the tau_vs_ref row.
     - ``meta.mtbf_exponent`` takes the slope's tau for the high phase and the slave loop's for the low phase less the next stage's setup, and ``meta.summary`` holds the slower of the two. ``test_the_two_phase_exponent_of_review_s1`` gives 187.5 for this case and 250 for one tau, and ``test_summary_holds_the_slower_loop_in_either_order`` holds both orders. The bench measures the slave loop with CLK low in whs_sync2_1 and in dfxtp_1, and at both corners the slave loop is the slower one of whs_sync2_1.
   * - S2, the tight bisection inherits a bracket that may not hold the critical offset
     - Twelve halvings of 100 ps leave a 24 fs bracket. The tight tolerances move the critical offset 30 fs outside it, the search converges on the bracket's edge, and tau comes out about 17% low while the agreement row still passes.
     - high
     - On the change to tight tolerances both bracket ends are run again and the bracket is widened until they resolve to opposite rails. The bench fails when they never do.
     - ``meta.bracket_ends`` runs both ends at tight tolerances and widens the bracket by its own width up to six times, and fails when they never resolve to opposite rails. ``tests/test_meta.py`` moves a stand-in's tight critical offset 130 fs and 300 fs above and below the ordinary one, outside the bracket that the ordinary bisection leaves, and finds it each time. A stand-in whose tight critical offset lies 1 ns away fails, and so does a bracket that resolves the wrong way round.
   * - S3, the reset synchroniser's toggling stimulus never lets Q rise
     - With RESET_B asserted one cycle in two, Q of two chained dfrtp_1 never rises, so the toggling energy holds no output transition.
     - high
     - RESET_B is asserted one cycle in four, with its edges half way between CLK edges, for the cell and the reference alike. The bench fails unless Q rises and falls once in each pattern.
     - Not covered yet. The clock bench of whs_rstsync2_1, pending key ``todo:case:rstsync_toggle``. Scratch ngspice runs of the foundation issue showed the case at tt (1.8 V, 25 C) on two chained dfrtp_1 with a 100 MHz clock and 2 fF on Q. One cycle in two gave no Q edge in 20 cycles (highest 0.002 V) and 64.4 fJ a cycle. One cycle in four gave a rise and a fall in each pattern and 58.4 fJ a cycle. Those decks were not kept.
   * - S4, three-stage MTBF credits a whole extra period
     - Tau 50 ps, clock-to-Q 300 ps and setup 100 ps at 100 MHz. Crediting the third stage with a whole period puts 8 too much in the exponent, so MTBF comes out about 3,000 times too long.
     - high
     - Each stage after the second adds the clock period less that stage's least clock-to-Q and the next stage's setup. One point is checked against a separately derived two-step probability.
     - Not covered yet. whs_sync3_1 and its metastability bench, in wave 2, pending key ``todo:case:sync3_mtbf``.
   * - T1, the slope still bends where the fit is taken
     - The slope of clock-to-q1 against ln(offset) of whs_sync2_1 is 43, 55, 65, 73 and 78 ps a decade from 10 ps down to 0.1 fs, while two dfxtp_1 are straight at 69 to 71 ps from 1 ps down. A fit from 10 ps to 10 fs gives the cell 60 ps against the pair's 68 ps (88%, passes), where the settled slopes put the cell above the pair (fails), and MTBF at 100 MHz comes out about a million times too long.
     - high
     - Offsets go down to 1e-18 s past the critical offset, the fit takes the deepest two decades, and the bench fails when their local slopes differ by more than 5%. The bisection resolves the critical offset below a tenth of the smallest offset.
     - ``meta.fit`` takes the deepest two decades that are left after the reruns and fails where their local slopes differ by more than 5% of the deeper one. ``tests/test_meta.py`` fails a curve of 78, 73 and 65 ps in its deepest decades, passes decades 4.99% apart and fails 5.01% apart in both orders, and fails a stand-in whose knee lies at 1e-17 s. The bench prints every decade's local tau. In the CI run on commit 25182aa, before the first stage was sized, whs_sync2_1 gave 40.9, 54.3, 63.8, 72.4, 77.3, 79.3 and 80.3 ps at tt from 10 ps down to 1e-18 s, and dfxtp_1 34.7, 67.0, 69.0, 70.0, 70.4, 70.7 and 71.2 ps. The fit gave the cell 79.8 ps against the pair's 70.8 ps (112.6%), and the row held to the slower loop 126.9% (pending key ``whetsync:spec:sync2_1_tau_vs_ref``).
   * - T2, a datasheet can't name the commit that holds it
     - A page committed in commit C can't name C. A check that reads the pages that ``make check`` has just written always passes, so a resized cell keeps its old tau on the committed page. A check that looks for the run that a committed page names finds none on a clean clone. A tolerance of 0.5 ps on a tau of 60 ps moves an MTBF exponent of 168 by 1.4, a factor of 4.
     - high
     - Pages name their run by a digest of its inputs, are written into ``build/datasheets`` and compared with the committed pages as a rebuilt view. MTBF is compared as its exponent with a tolerance that follows from tau's. Every issue that changes a cell writes its pages again.
     - Each bench hashes its extracted netlist, its model section, every ``whetsync`` module that it loaded and the corner's name into its ``record.json`` (``whetsync/study/runrecord.py``), and each page names a digest of its benches' digests for each corner. ``make check`` writes the pages into ``build/datasheets`` and ``python -m whetsync.datasheet check`` compares them with ``docs/datasheets`` figure by figure, within 1% or 0.5 ps, with the run digests and the text exactly, and ln(MTBF) within E r plus T0's share, where r is tau's share. ``tests/test_datasheet.py`` holds figures just inside and just past 1% and 0.5 ps on both sides, an MTBF just inside and just past its tolerance on both sides, a figure on one page only, a figure that can't be read as a number, a page that names another digest and a missing committed page.
   * - T3, a faster first stage races stage 2
     - Sizing the phase drivers and giving the first stage's slave loop pfet_01v8 moves q1 earlier, towards the closing of stage 2's input gate, which opens on the same phases. About 85 ps of margin is left at tt, less at ff and -40 C, and no row runs those corners. If q1 gets through, Q follows D after one edge and nothing fails.
     - high
     - An internal race bench on the extracted cell at ff, fs and sf, hot and cold, with 50 ps to 1.5 ns clock edges, fails unless stage 2 keeps its old level through the capturing edge (m2 under 10% of VDD, Q unchanged before the next edge). It comes with the resized cell.
     - The bench ``race_sync2_1`` (``whetsync/study/race.py``) runs the extracted cell that signoff hands it at ff (1.95 V), fs and sf (1.80 V), each at -40 and 125 C, with CLK slews of 50 ps, 400 ps and 1.5 ns and D rising and falling a whole period before the capturing edge, 36 runs. The rows ``race_sync2_1_m2`` (m2's largest move towards the new level until stage 2 opens again, at most 10% of VDD), ``race_sync2_1_q`` and ``race_sync2_1_q_missing`` hold it. ``tests/test_race.py`` fails a synthetic m2 just past 10% at each process's worst point and passes one just under, in both senses, fails Q early or missing and a missing or garbled raw file, and picks the worst run in either order. The README gives the least margin and its run.
   * - T4, kit references do not fit their budget
     - One metastability reference is about 33 tight runs at about 4 s, 1.7 minutes at least. Four references at two corners and seven clock chains do not fit 4 minutes on 2 cores, and the budget table already summed to 60 with nothing for the venv.
     - medium
     - The kit references get 12 minutes, the layout line 1 minute and the venv its own line. Bisections start from the characteriser's critical offset. The first cut, if a step passes its line, is the clock bench's length.
     - Partly. A run takes about 1 s on the 8-core machine, not 4, on the fixed time grid with early stops, but a subject takes 145 to 148 runs a corner, not 33, with 55 to 58 for the slope and 45 for each loop. In the 2-core CI run on commit bf8614a the metastability reference of dfxtp_1 took 1.6 minutes at tt and 2.6 at ss side by side and its clock reference 0.2 a corner (172.8 s for both make steps, against 12 minutes for all references), and the metastability bench of whs_sync2_1 1.6 and 2.8 minutes and its clock bench 0.23 and 0.16 minutes inside ``signoff run``, which took 299.6 s against 22 minutes. Counting each subject's core minutes over two cores, the four metastability references take about 8 minutes of their 12 and the seven clock chains under 2, and the seven metastability benches about 15 minutes of the signoff line's 22 and the seven clock benches under 2. The earlier run on commit eeb5c38 was about a third slower (11 and 21 minutes on the same count), so the margin is small, pending key ``todo:review:O2``.
   * - T5, the tau-halved fault fails a clean copy
     - The fault runs the datasheet check in a copy of the project where no ``report.json`` exists, so the check fails with or without the patch, and signoff's faults check refuses a fault that fails a clean copy.
     - medium
     - The writer and the check both take the figure set in ``tests/cases`` explicitly, and a test shows the unpatched writer passing the check on it.
     - The ``[[fault]]`` entry tau_halved_datasheet runs the writer on ``tests/cases/datasheet`` and the check against the pages in ``tests/cases/datasheet/pages``, which the unpatched writer made from the same set (``make datasheet-figures``). ``test_the_unpatched_writer_passes_the_check_on_the_figure_set`` runs the same two commands and passes, and ``test_a_halved_tau_fails_the_check`` halves the figure on a built page and fails. In ``signoff run`` the faults check caught the patched writer: the command exited with 1 and printed the tau of the slower loop at tt and ss beyond its tolerance.
   * - U1, removal has no clock-to-q1 curve
     - whs_sync2r_1 with D high and RESET_B released after the critical offset. q1 stays low for the whole cycle, so there is no clock-to-q1, no least value and no 5% point on the removal side. A search stops, or returns the critical offset itself, where the first stage is exactly metastable, and ``$recrem`` and OpenSTA accept that release.
     - high
     - Removal is the earliest release after the critical offset at which q1 stays within 10% of VDD of its reset level through the capturing cycle, by a secant search on q1's peak. The 5% and monotonic rules hold for recovery only. The constraints bench expects q1 low at the Liberty removal and disturbed 30% short.
     - Covered for whs_sync2r_1. ``whetsync/char/sequential.py`` finds recovery by the 5% pushout of clock-to-q1 with D high and the monotonic rule on the search's own points (``recovery`` job), and removal by a search on q1's peak (``removal`` job, ``constraint.removal_search``), both at a 1.5 ns RESET_B slew. ``tests/test_constraint.py`` holds the peak search to synthetic peaks just under and just over 10% in both orders (``test_removal_bracket_of_peaks_just_under_and_just_over_the_limit``, ``test_removal_search_stops_on_a_peak_just_under_the_limit``, ``test_removal_search_goes_on_past_a_peak_just_over_the_limit``) and fails a run with no peak (``test_removal_search_fails_on_a_run_with_no_peak``). The bench ``constraints_sync2r_1`` simulates q1 at the Liberty recovery and removal and 30% short of each, under four spec rows, and ``tests/test_study_constraints.py`` holds its verdicts. whs_rstsync2_1 is not built yet (``whetsync:spec:rstsync2_1_*``).
   * - U2, the library does not fit CI's hour
     - The budget table sums to 59 minutes, but at the rates of the 2-core run on commit bf8614a (2.8 minutes for one metastability bench at ss, about 25 minutes of characterisation for seven synchronisers) the whole library takes about 67 minutes on 2 cores.
     - medium
     - Budget lines from measured rates, and three cuts chosen before the reset cells land: constraint points in one ngspice session a job, the metastability points above the fitted decades at ordinary tolerances, and the shorter clock bench once it agrees within 1%.
     - Partly. Two of the three cuts are taken, each timed alone and in back-to-back clean-clone runs on two cores, and ``doc/build.rst`` gives the figures. Every constraint job is one ngspice session (``CaptureSession`` in ``whetsync/char/sequential.py``), which took whs_sync2_1's constraint job from 78.3 s to 65.5 s at tt and from 100.8 s to 77.0 s at ss on one core, with every Liberty figure the same to the last bit. The clock bench measures 8 cycles after 3, because ``python -m whetsync.study.clock lengths`` moved no figure of whs_sync2_1 or its pair by more than 0.046% at either corner. The metastability points above the fit stay tight: at ordinary tolerances the 10 fs point resolved to the other rail on whs_sync2_1 and dfxtp_1 at both corners, and the top decade's local tau moved by up to 1.08%, for a saving of about 4% of a bench. ``tests/test_constraint.py`` counts one model load in the log of a search on stand-in devices, fails a batch mid-session and finds no raw file and no plot left for the next point, and fails the constraint job when ngspice is killed in it. The clean clone took 578 s on commit 90bf2e8 and 551 s on 1464164. At that run's rates the whole library comes to about 50 minutes on 2 cores, and to about 80 at the rate of the run on commit bf8614a, so the row stays open as ``todo:review:O2``.
   * - U3, a kit reference's bisection starts 100 ps wide
     - A kit reference has no characteriser sweep, so its bisection starts from a 100 ps bracket at the edge. dfrtp_1's critical release lies about +230 to +300 ps after the edge at tt by the kit's Liberty, so both ends resolve alike, and the bracket is widened through many tight runs or the reference fails.
     - medium
     - A reference's bracket starts from the kit's Liberty for that pin and corner (minus setup to hold, minus recovery to removal), padded by a few ps, and both ends must resolve to opposite rails at ordinary tolerances before the first step.
     - Covered for D. Every reference (dfxtp_1 and dfrtp_1) starts its bisection between minus hold and setup of D from the kit's own Liberty for the corner, padded by 5 ps, and stops with a message unless both ends resolve to opposite rails at ordinary tolerances (``meta.kit_bracket``). ``tests/test_meta.py`` stops a reference whose kit window resolves alike (``test_a_reference_whose_kit_window_resolves_alike_stops``) and one whose kit Liberty lacks a group before it simulates (``test_a_reference_whose_kit_liberty_lacks_a_group_stops_before_simulating``). The release bracket of RESET_B (minus recovery to removal) comes with whs_rstsync2_1, not built yet.
   * - U4, the input drivers' energy cancels or doubles
     - The drivers' energy integrated over whole cycles like VPWR comes out near zero, because the charge of each rise returns on each fall, and counted on both edges it is doubled. Either error is about 12% of the total, is the same for cell and pair, and passes every check. whs_rstsync2_1 has no D.
     - high
     - VDD times the charge that each source delivers on its rising edges, over the cycles: one CLK edge a cycle, one D edge in two, one RESET_B edge in four for whs_rstsync2_1. The same code on an ideal 10 fF capacitor must give 32.4 fJ (like CLK) and 16.2 fJ (like D) within 2%.
     - Covered for CLK and D. ``whetsync/char/clockload.py`` takes VDD times each source's charge from each rising edge to the next falling one over the measured cycles, and ``whetsync/char/crosscheck.py`` runs the bench's own deck on ideal 10 fF capacitors in ``make`` (32.400 fJ like CLK and 16.200 fJ like D at 1.8 V). ``tests/test_crosscheck.py`` holds it to capacitors just inside and just past 2% on both sides (``test_driver_energy_just_inside_and_past_2_percent``) and catches the whole-cycle and both-edge errors (``test_driver_energy_over_whole_cycles_or_both_edges_is_caught``). Every synchroniser's datasheet gives the energy with the drivers' share beside the pair's. The RESET_B edge in four cycles comes with whs_rstsync2_1, not built yet.
   * - U5, recovery and removal taken at a fast RESET_B slew
     - whs_sync2r_1's RESET_B is driven by whs_rstsync2_1 through the block's reset tree and timed by OpenSTA. At a 1.5 ns RESET_B slew dfrtp_1's removal grows from 0.30 to 0.70 ns by the kit's Liberty, so scalars at a fast slew make the block's slack optimistic.
     - high
     - Recovery and removal of whs_sync2r_1 and whs_sync2s_1 are taken at a 1.5 ns slew, the hd max_transition, where both are largest, and the block report fails when a routed RESET_B slew at one of them is larger.
     - Covered for whs_sync2r_1. Its recovery and removal are scalars at a 1.5 ns RESET_B slew (``RESET_SLEW_NS`` in ``whetsync/char/sequential.py``), and the block report fails when a routed RESET_B slew at a whs_sync2r_1, by OpenSTA at tt, is above 1.5 ns, and gives the worst. ``tests/test_block.py`` holds it to slews just under and just over 1.5 ns (``test_a_reset_slew_just_past_1_5_ns_fails``), unequal slews in both orders (``test_the_worst_of_unequal_reset_slews_is_given``, ``test_every_reset_slew_past_the_limit_is_named``), a missing or garbled slew (``test_a_missing_or_garbled_reset_slew_fails``) and a block with no whs_sync2r_1 (``test_a_layout_listing_with_no_whs_sync2r_1_fails``). In the ``make`` run of issue 31 the worst was 0.432 ns at sync_14. whs_sync2s_1 is a wave 2 cell.
   * - V1, ties broken on one wiring pick a wider cell
     - Ranked by idle energy on the 27-site cell's wiring, the points under 90% lie within 0.24 fJ of each other, while each site of wiring costs about 0.8 fJ once drawn. The rule picks a cell three sites wider to save 0.01 fJ.
     - medium
     - The narrowest drawable point that meets the rules wins, and idle energy with the drivers' share, on wiring scaled to the point's own width, only breaks ties.
     - ``whetsync/study/choice.py`` ranks admitted points by sites, then by the clk_p driver's fingers, then by idle energy with C VDD2 of the CLK pin at tt and at ss, and ``tests/test_sizing_choice.py`` holds unequal widths, fingers and energies in both orders (``test_narrowest_wins``, ``test_narrowest_wins_either_name``, ``test_fewest_clk_p_fingers_win_at_equal_width``, ``test_least_idle_energy_wins_at_equal_width_and_fingers``, ``test_drivers_share_decides_at_equal_vpwr_energy``). ``whetsync/study/sizing.py`` scales each point's borrowed wiring by its sites over the drawn cell's (``tests/test_sizing.py::test_wiring_scaled``). The sweep of issue 30 is recorded in Sizing of whs_sync2_1.
   * - V2, only odd finger counts are drawn
     - The stage generator draws odd counts only, and the odd points under 90% were as wide as the resolution sizing, because the p fingers set the gate columns. Every narrower point under 90% had an even group.
     - medium
     - The sweep takes odd mixes that narrow the loops, or the generator draws even counts with the break counted. Only points the generator can draw are ranked.
     - ``sizing.frame_of`` tells a point that the generator can draw (one odd count for the loops' inverter and data devices, n and p alike, one finger for the clock devices and the clk_n driver, one to three clk_p fingers, phase drivers in the lower half) and gives the sites of the narrowest frame for one it can't, and ``choice.py`` refuses a point that is not drawn (``tests/test_sizing.py::test_sites_and_drawing``, ``tests/test_sizing_choice.py::test_undrawable_point``). The sweep of issue 30 runs the one-finger loops with one to three clk_p fingers beside mixes at 1/3, 2/2 and 3/3 on the inverters, which the generator does not draw, and the narrowest, one finger everywhere, is within 90% at both corners.
   * - V3, a point outside the bench's own rules ranks first
     - The cheapest point under 90% had a bend of 5.4% between its two fitted decades, where the bench fails above 5%, and its slope was 16% under its isolated master loop. Drawn, it fails tau_vs_ref and tau_agreement, and its MTBF is about six million times too long.
     - high
     - A point is admitted only when it passes the bench's own rules at both corners: the 5% bend, the 25% agreement and every run converged. The sweep runs with the bench's 5% bend limit.
     - ``sizing.measure_point`` fits every curve with ``meta.BEND``, so an unsettled point is recorded with its error, as svt_i13_d11 was at tt in the sweep of issue 30, and ``choice.py`` refuses a bend past 5%, an agreement past 25%, a point that did not finish and a point with a record at one corner only (``tests/test_sizing_choice.py``: ``test_bend_past_the_limit``, ``test_bend_at_the_limit_passes``, ``test_agreement_past_the_limit``, ``test_error_record_is_refused``, ``test_point_at_one_corner_only``). The drawn point passes sync2_1_tau_vs_ref (82.3% and 58.6%) and sync2_1_tau_agreement (10.6% and 4.4%) in the ``make check`` run of issue 30.
   * - V4, whs_dfmh_1's goal from one dfxtp_1
     - One dfxtp_1 has the pair's tau, so 40% is 28.3 ps at tt, and the resolution sizing gave 38.39 ps extracted at tt. More fingers did not help.
     - medium
     - whs_dfmh_1's goal is 50% at tt and 40% at ss against the specification's 75%, in a compact single-height frame, and beyond that the load on the loop nodes must fall.
     - Not covered yet. It comes with whs_dfmh_1, whose rows stand in ``signoff/pending`` as ``whetsync:spec:dfmh_1_*``.
