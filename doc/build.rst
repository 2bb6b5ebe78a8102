Build times
===========

CI runs ``make check`` on a clean clone through ``.ci/run``, which must end within 60 minutes on a 2-core machine. We time it on the 8-core work machine held to two cores by ``taskset -c 0,1``, and every ``make`` step prints its own time. The work machine is shared with other work, and its speed moves by more than a small cut saves. The same commit 90bf2e8 took 485 s in one run and 578 s in another on the same afternoon, and the run on commit bf8614a took 884 s. So the two columns below come from runs made one after the other with nothing else on the machine, and each cut is also timed alone, one job on one core, old code and new one after the other.

Runs of issue 31
----------------

A clean clone of commit d804e22 (whs_sync2r_1 with every step of this issue, and the documents of the first commits) ran ``.ci/run`` with an empty HOME and CI=true, held to cores 0 and 1 of the 8-core machine of issue 31's session, while two lclayout trials ran on cores 4 and 5 for the first 8 and 12 minutes. It passed in 2578 s.

.. list-table::
   :header-rows: 1

   * - step
     - d804e22
     - 77b2dce, issue 30
     - budget on 2 cores
   * - .venv
     - 73.4 s
     - 60.9 s
     - 2 min
   * - tests
     - 59.9 s (1274)
     - 46.6 s (1017)
     - 1 min
   * - layout, stitching, LEF and extraction of three cells
     - about 12 s
     - about 8 s
     - 2 min
   * - the block, through OpenROAD-flow-scripts
     - 139.8 s
     - 126.4 s
     - 6 min
   * - characterisation
     - 858.9 s (1030 runs)
     - 340.9 s (515 runs)
     - 12 min
   * - kit references of dfxtp_1 and dfrtp_1, metastability at both corners
     - 399.3 s
     - 188.5 s (dfxtp_1)
     - 10 min, with the clock chains
   * - kit references, clock at both corners
     - 18.6 s
     - 10.2 s
     - (with the metastability references)
   * - ``signoff run``, with the benches and five faults
     - 984.6 s
     - 565.1 s
     - 8 min, and 18 min for the benches
   * - all of ``.ci/run``
     - 2578 s
     - 1378 s
     - 60 min

- whs_sync2r_1's characterisation took 231 and 244 runs and 511.8 s and 543.0 s of ngspice at tt and ss, twice whs_sync2_1's 247.9 s and 249.9 s, with the clear table, the pulse search and the recovery and removal searches (Characterisation method, "Cells with a clear").
- The metastability references took 1.67 and 2.63 minutes for dfxtp_1 and 2.29 and 3.89 minutes for dfrtp_1 at tt and ss, one after the other, each with its two corners side by side.
- Inside ``signoff run`` the spec check took 768 s and the faults check 215 s. The metastability benches took 1.96 and 2.72 minutes (whs_sync2_1) and 2.30 and 3.20 minutes (whs_sync2r_1) at tt and ss, the race benches 2.37 and 1.96 minutes, and the clock benches 0.12 to 0.16 minutes a corner.

The run fits the hour with 17 minutes to spare, but with three of the library's ten cells. At this machine's rate characterisation alone passed its 12-minute line, and each further synchroniser adds about 8 minutes of characterisation on 2 cores, a metastability reference or bench of about 5 minutes and a few minutes of other benches. The whole library does not fit the hour at this rate, and row O2 of Design review stays open.

Runs of issue 30
----------------

Both runs are clean clones with an empty HOME and CI=true, on commit 6ace47b (before issue 30, the resolution sizing) and on commit 77b2dce (the design point, with every step of this issue but the documents), on the machine of issue 30's session. They ran at the same time, 77b2dce held to cores 0 and 1 and 6ace47b to cores 2 and 3, with 6ace47b started 8 minutes later, and nothing else ran on the machine.

.. list-table::
   :header-rows: 1

   * - step
     - 6ace47b
     - 77b2dce
     - budget on 2 cores
   * - .venv
     - 66.3 s
     - 60.9 s
     - 2 min
   * - tests
     - 35.5 s (856)
     - 46.6 s (1017)
     - 1 min
   * - the block, through OpenROAD-flow-scripts
     - 125.8 s
     - 126.4 s
     - 6 min
   * - characterisation
     - 405.5 s (502 runs)
     - 340.9 s (515 runs)
     - 12 min
   * - cross-checks
     - 5.9 s
     - 4.2 s
     - (in characterisation)
   * - kit references of dfxtp_1, metastability at both corners
     - 195.2 s
     - 188.5 s
     - 10 min, with the clock chains
   * - kit references of dfxtp_1, clock at both corners
     - 9.2 s
     - 10.2 s
     - (with the metastability references)
   * - idle energy split at tt
     -
     - 13.6 s
     - (with the kit references)
   * - ``signoff run``, with the benches and four faults
     - 609.2 s
     - 565.1 s
     - 8 min, and 18 min for the benches
   * - all of ``.ci/run``
     - 1473 s
     - 1378 s
     - 60 min

Inside ``signoff run`` the spec check (the benches) took 394 s and 338 s, and the faults check 213 s and 224 s. The metastability bench of whs_sync2_1 took 1.89 and 2.52 minutes before and 1.63 and 2.04 after, the race bench 1.81 and 1.54 minutes, and the clock bench 0.11 to 0.15 and 0.08 minutes a corner.

- whs_sync2_1's jobs took 159 and 158 runs at tt and ss against 146 and 162, and each capture now runs 8.1 ns where it ran 6.1 ns, because the loading phases are 2 ns (Characterisation method). Its ngspice time still fell, from 284.7 s and 316.9 s to 236.2 s and 251.4 s, probably because the one-finger cell has 40 devices against 58.
- The tests now draw and extract a variant of whs_sync2_1 through ``signoff extract`` (``tests/test_sizing.py::test_drawn_variant_is_extracted``), and the suite grew by 161 tests.
- The block did not change in time, though its cell is 9 sites narrower.

This machine is slower than the one of issue 23. The block, whose flow did not change, took 125.8 s here against 44.1 s and 50.4 s there, and commit 6ace47b took 1473 s in all, where commit 1464164, an earlier commit of issue 23, took 551 s on that machine. At this machine's rate the projection below comes to about 2.7 times 50 minutes, well over the hour, and row O2 of Design review stays open.

Step times
----------

Both runs are clean clones with an empty HOME, on commit 90bf2e8 (before issue 23) and on commit 1464164 (its code, with every cut that was taken), made back to back on the same two cores.

.. list-table::
   :header-rows: 1

   * - step
     - 90bf2e8
     - 1464164
     - budget on 2 cores
   * - .venv
     - 36.6 s
     - 34.3 s
     - 2 min
   * - tests
     - 13.0 s (816)
     - 15.0 s (853)
     - 1 min
   * - GDS and LEF of both cells
     - 0.9 s
     - 0.9 s
     - 1 min
   * - extraction of both cells, dfxtp_1 and inv_1
     - 4.0 s
     - 3.7 s
     - 1 min
   * - the block, through OpenROAD-flow-scripts
     - 50.4 s
     - 44.1 s
     - 6 min
   * - characterisation (484 runs before, 502 after)
     - 145.3 s
     - 136.7 s
     - 12 min
   * - cross-checks
     - 3.2 s
     - 2.7 s
     - (in characterisation)
   * - kit references of dfxtp_1, metastability at both corners
     - 67.3 s
     - 72.7 s
     - 10 min, with the clock chains
   * - kit references of dfxtp_1, clock at both corners
     - 6.2 s
     - 3.4 s
     - (with the metastability references)
   * - ``signoff run``, with the benches and four faults
     - 247.3 s
     - 233.4 s
     - 8 min, and 18 min for the benches
   * - datasheets
     - 1.2 s
     - 1.2 s
     - (with the tests)
   * - all of ``.ci/run``
     - 578 s
     - 551 s
     - 60 min

Inside ``signoff run`` the spec check (the benches) took 172 s and 160 s, the faults check 74 s and 72 s. The metastability bench of whs_sync2_1 took 0.74 and 1.04 minutes before and 0.69 and 0.99 after, and the race bench 0.80 minutes in both. The metastability reference of dfxtp_1 took 0.67 and 1.10 minutes before and 0.72 and 1.18 after, with no change to its code, which shows the size of the machine's drift between two runs. An earlier pair of runs of the same two commits, with other work on the remaining six cores, took 485 s and 530 s, and a later run of the same code on commit 348aa99, alone on the machine, took 523 s with characterisation at 126.5 s.

Cuts
----

Constraint points in one ngspice session
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

Each constraint job now drives one ngspice process through a pipe (``CaptureSession`` in ``whetsync/char/sequential.py``), so the models and the netlist are read once a job and not once a search point. The Liberty files and the Verilog models came out byte for byte the same as the committed ones, and every searched constraint of whs_sync2_1 is the same to the last bit at both corners.

.. list-table::
   :header-rows: 1

   * - constraint job of whs_sync2_1, alone on one core
     - before
     - after
     - saving
   * - tt, 113 runs
     - 78.3 s
     - 65.5 s
     - 16%
   * - ss, 129 runs
     - 100.8 s
     - 77.0 s
     - 24%

Before, the job started 49 ngspice processes at tt and 65 at ss: one for each single search point, one for each scan of six offsets and one for each sweep. Each start cost about 0.27 s at tt and 0.37 s at ss, of which about 0.24 s is reading the models and the extracted netlist (a deck with no analysis took 0.24 s at tt). In the two CI runs above the characterisation step fell from 145.3 s to 136.7 s (6%) and whs_sync2_1's ngspice time from 226.7 s to 204.1 s (10%), though dfxtp_1's job now runs 18 more points for the kit's 10% pushout (138 runs in 30.3 s, against 120 in 38.4 s). The constraints bench of ``signoff run`` uses the same session, one process a corner where it had four, and took about 7.4 s and 18.3 s against 8.9 s and 22.8 s.

Metastability points above the fit at ordinary tolerances
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

This cut was not taken. The ten capture points from 10 ps down to 10 fs past the critical offset were run at ordinary tolerances, in the bench's own session, on each subject at the critical offset of its committed record, beside the same points at tight tolerances. The tight runs gave the committed clock-to-q1 to the last printed digit.

.. list-table::
   :header-rows: 1

   * - offset past critical
     - whs_sync2_1 tt
     - whs_sync2_1 ss
     - dfxtp_1 tt
     - dfxtp_1 ss
   * - 1 ps
     - 472.22 / 471.93 ps
     - 829.32 / 828.50 ps
     - 473.15 / 472.16 ps
     - 947.14 / 944.65 ps
   * - 100 fs
     - 543.15 / 539.69 ps
     - 984.67 / 975.16 ps
     - 638.85 / 626.14 ps
     - 1343.33 / 1315.51 ps
   * - 21.5 fs
     - 611.55 / 589.21 ps
     - 1145.99 / 1077.13 ps
     - 840.49 / 731.67 ps
     - 1782.96 / 1567.30 ps
   * - 10 fs
     - other side / 614.87 ps
     - other side / 1128.85 ps
     - other side / 784.97 ps
     - other side / 1694.12 ps

Each cell is ordinary / tight. At ordinary tolerances the critical offset lies more than 10 fs further out than the tight one, so the 10 fs point resolves to the other rail on every subject, and from 100 fs down the points are pushed out by 3.5 to 216 ps. Even the top decade alone (10 ps to 1 ps), whose points move by 1% or less, moves the printed local tau by 0.38% to 1.08% (dfxtp_1 at tt, 34.68 ps to 35.05 ps), and the datasheet check allows 1%. The ten points took 1.7 to 2.3 s at ordinary tolerances against 3.3 to 4.5 s tight, so the cut would have saved 1.5 to 2.3 s of a subject's 40 to 70 s at a corner, about 4%. The points stay at tight tolerances.

Shorter clock bench
^^^^^^^^^^^^^^^^^^^

``python -m whetsync.study.clock lengths whs_sync2_1`` ran the bench at 5 settling and 20 measured cycles and at 3 and 8, on the cell and on its pair of dfxtp_1, at both corners, on the netlists of ``build/extracted`` with the characteriser's model header. whs_sync2_1 is the only synchroniser landed.

.. list-table::
   :header-rows: 1

   * - figure, 20 after 5 / 8 after 3
     - whs_sync2_1 tt
     - whs_sync2_1 ss
     - two dfxtp_1 tt
     - two dfxtp_1 ss
   * - CLK capacitance (fF)
     - 1.614 / 1.614
     - 1.568 / 1.568
     - 4.076 / 4.076
     - 3.986 / 3.986
   * - energy, D low (fJ)
     - 80.075 / 80.090
     - 63.426 / 63.441
     - 82.318 / 82.323
     - 65.612 / 65.619
   * - energy, D high (fJ)
     - 77.910 / 77.937
     - 61.651 / 61.680
     - 82.381 / 82.396
     - 65.650 / 65.668
   * - energy, D idle (fJ)
     - 78.993 / 79.014
     - 62.539 / 62.561
     - 82.350 / 82.359
     - 65.631 / 65.644
   * - energy, D toggling (fJ)
     - 163.881 / 163.882
     - 129.523 / 129.524
     - 165.938 / 165.936
     - 130.856 / 130.855

The largest difference is 0.046% (whs_sync2_1's energy with D high at ss), against 1%, so 8 cycles after 3 is the bench's length. The rising and falling CLK capacitances each moved by 0.001% or less. In the CI runs the clock bench took 0.06 and 0.05 minutes a corner against 0.12 and 0.11, and the clock references 3.4 s against 6.2 s. ``signoff run`` compared the new datasheet figures with the committed ones and found every one within 1% (the idle energy moved by 0.03%).

Projection for the whole library
--------------------------------

The library of the plan has seven synchronisers (whs_sync2_1, whs_sync2r_1, whs_rstsync2_1, whs_dfmh_1, whs_sync2_2, whs_sync2s_1 and whs_sync3_1) and three Schmitt cells. The projection takes the rates of the run on 1464164 above and counts each step's work as core time over two cores. Cells that are not built are weighed against whs_sync2_1 by their runs: a reset or set cell has two more searches and their sweeps (1.35), whs_rstsync2_1 has no D and only those two (0.8), whs_sync3_1 has a longer delay transient (1.05), and whs_dfmh_1 has 36 table entries of about 17 runs at the run time of a one-row flop, about 0.29 s a run at tt and 0.36 s at ss (2.2). These weights are estimates.

.. list-table::
   :header-rows: 1

   * - step
     - rate and count
     - projected
     - budget
   * - .venv, tests, layout, extraction, cross-checks and datasheets
     - as measured, with tests, layout and pages five times longer and 15 netlists
     - 2.3 min
     - 5 min
   * - the block
     - 1.5 times the 44 s measured
     - 1.1 min
     - 6 min
   * - characterisation
     - 204 core-s for whs_sync2_1, 8.75 synchroniser weights, 16 core-s a Schmitt cell, 30 core-s for dfxtp_1
     - 15.5 min
     - 12 min
   * - kit references
     - 1.9 core-min a metastability reference, four of them, and 7 clock chains at 7 core-s
     - 4.2 min
     - 10 min
   * - ``signoff run``, benches
     - 1.7 core-min a metastability bench, 0.1 a clock bench, 1.6 a race bench and 0.45 a constraints bench, seven of each, 1.5 core-min of Schmitt benches a Schmitt cell, 0.5 for the reset cases
     - 16.0 min
     - 18 min
   * - ``signoff run``, drawn and model checks and faults
     - the 2-cell check times (114 s) five times over, run one after the other, the routed check 1.5 times over, and five faults at 18 s
     - 11.3 min
     - 8 min
   * - all
     -
     - 50 min
     - 60 min

At these rates the whole library fits the hour with about 10 minutes to spare, though characterisation and the drawn checks each pass their own line. The margin is smaller than the spread of the machine's own speed. At the rate of the run on commit bf8614a, about 1.6 times slower for the same steps (884 s against 554 s on 9607e7d), the same count comes to about 80 minutes. The largest single term that no run has measured yet is whs_dfmh_1's 36 searched entries, which the plan expected to cost 6 runs each when started from their neighbours, and which our searches take 13 to 25 runs to find.
