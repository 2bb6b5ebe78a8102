Characterisation method
=======================

Liberty comes from our own ngspice runs (``whetsync/char/``) on the netlist that ``signoff extract`` writes into ``build/extracted/``, at the tt and ss corners of the specification, with the kit's ``libs.tech/combined/sky130.lib.spice``.

Jobs
----

- Each job is one ngspice process with one thread in its own folder, ``build/char/CORNER/CELL/JOB/``. A process pool with one worker for each core that ``nproc`` gives runs them. A table is swept inside its process with ``alterparam`` and ``reset``, so the models load once a job.
- A combinational cell has two jobs at each corner. The delay job runs 25 transients, one for each entry, and each transient holds a rising and a falling input edge. The pin job runs one transient for the input capacitance and one operating point for each input state.
- Records go to ``build/char/CORNER/CELL.json``. ``make`` deletes a cell's records before it characterises, so nothing is carried over from an earlier run. ``whetsync/views/liberty.py`` reads only these records.
- The model header is the corner's section of ``sky130.lib.spice`` with its includes given directly. ngspice took about 9 s to load the models through ``.lib`` and about 1 s this way.

The tables follow hd. The input is a straight ramp whose 20% to 80% time is the slew, delays are taken at 50% of the swing and slews from 20% to 80%. An output edge is timed at its last 50% crossing in its window, and the output must end the window within 10% of its rail.

===============  ========================================================
figure           how
===============  ========================================================
delay and slew   5 input slews (0.01, 0.04, 0.15, 0.5 and 1.5 ns) by 5
                 loads (0.5, 2, 8, 30 and 120 fF)
internal energy  energy drawn from VPWR over each edge's window, less
                 leakage, and less C VDD\ :sup:`2` of the load on a
                 rising output
pin capacitance  charge delivered by the input source over a full edge,
                 over the swing, at 0.04 ns and 0.5 fF, both edges
leakage          power from VPWR at an operating point for each input
                 state
===============  ========================================================

ngspice 45 sometimes stops a transient on its very last point with a timestep too small, when the time that it has summed ends a few hundred zeptoseconds short of the end time. The runner lets such a stop through only where the reported time is the end of that transient and its raw file reaches it. Any other error line, a missing raw file or a truncated one fails the job.

Sequential cells
----------------

A synchroniser has three jobs at each corner.

==========  ==================  ========================================================
job         runs                figures
==========  ==================  ========================================================
delay       25 transients       CLK to Q delay, slew and internal energy, 5 clock slews
                                by 5 loads, with the capacitance and energy of CLK and D
pin         8 operating points  leakage in each state of CLK, D and Q, with the inner
                                nets set to that state
constraint  about 125           setup and hold of D for both data edges by search, and
                                the full sweep of each
==========  ==================  ========================================================

- In each delay transient D stays high for two clock edges, so Q rises with D still high and falls with D low. signoff names these the slower side states of the two edges. A third long cycle in which nothing moves gives the clock's own energy.
- Q's internal energy is the energy of its cycle less that of the idle cycle, less C VDD\ :sup:`2` on a rising Q. It also holds the first stage's edge a cycle earlier, because every edge of Q has one, so a power tool that counts Q's edges counts the whole cell.
- D moves 0.5 ns before the next rising clock edge. At ss the clock's own current still flows then, so D's energy is taken less that of the same stretch of a low phase in which D stays.
- The CLK capacitance is charge over swing on the idle cycle, at 0.04 ns and 0.5 fF. D's is taken while the clock is low and the first stage's master is open, which is the larger of its two states.

Setup and hold
--------------

Setup and hold follow Lecture 11 ("Characterizing Delays") and refer to the first stage. They are timed on clock-to-q1, because Q moves a whole cycle after q1 and shows no pushout until the first stage misses outright.

- The data-to-clock offset is one signed quantity, from D's 50% point to CLK's, positive where D moves first. One clock cycle of 2 ns high and 2 ns low loads q1 with the level opposite to the one that the capturing edge must give it, and the capturing cycle then runs at 250 MHz. The loading phases were 1 ns each until issue 30, when the one-finger cell's q1 at ss was still 0.16 V short of its rail 1 ns into the low phase, because it shares its charge with stage 2's master as that gate opens.
- A point is a failed capture where q1 ends that cycle more than 10% of VDD from the level it must reach. Clock-to-q1 runs to q1's last 50% crossing in the cycle, so a runt does not count.
- Setup is the offset at which clock-to-q1 has risen 5% above its least value. Hold is found the same way on the other side, where D moves after the clock and the old level must be kept, and it is minus that offset. The aperture of a data edge is the signed sum of its setup and hold.
- The curve of whs_sync2_1 is not monotonic far from the critical offset. Coming in from far, clock-to-q1 of a rising D rises by up to 9 ps and falls to a dip some 20 to 50 ps before the knee, and only then rises steeply. Data switching near the clock edge delays the clock phases, and late data still passes the master's p-device until clk_p rises (Sizing of the first stage, "Layout trials for energy"). So the 5% rule takes the least value of the whole curve, and a job fails where the curve falls by more than 0.1 ps between that least point and the critical offset. A hump before the least point is accepted.
- Each constraint is found by a false-position search (``whetsync/char/constraint.py``). The delay at 0.8 ns on the working side first stands in for the least value. A scan of six offsets, 6 to 192 ps on the working side of the first result, then finds the dip, and the search goes on against the least delay that any of its points shows. Setup is searched from the clock edge, and hold from the setup of the same data edge, its neighbour across the critical offset.
- Every search and sweep of a constraint job runs in one ngspice session (``CaptureSession`` in ``whetsync/char/sequential.py``), driven through a pipe as the metastability bench is, so the models and the netlist are read once a job. The data levels and the offset are deck parameters, set by ``alterparam`` before each ``reset``. Each batch removes its raw files before it runs, and a failed batch leaves no plot and no raw file behind. Until issue 23 every search point was its own ngspice process, and the session gives the same figures to the last bit on whs_sync2_1 at both corners.
- A search takes 13 to 25 runs, not the 6 that the plan budgets. The scan costs six, and a start on the wrong side of the target costs about four to bracket it.
- dfxtp_1's searches go on from the same points to the 10% pushout of its Liberty's ``violation_delay_degrade_pct``, with 12 more runs allowed for it. ``build/char/kitpair.md`` sets both of our figures beside the kit's tables.
- The full sweep runs all four curves at the one entry, 13 offsets each, as the second simulation of every constraint. Its points lie around the searched figure, one of them 0.25 ps past it, and ``build/char/crosscheck.txt`` holds both figures, which must agree within 2 ps. The point just past the figure came with issue 30: the hold of D falling of the one-finger cell at tt climbs from 508.6 ps to 566.8 ps over its last picosecond before the failed captures, and the near points, 1.5 ps apart, went straight from under the target to a failed capture, so the sweep found no point at or above the target.
- D only ever takes asynchronous data, so STA never uses the slew dependence of its constraints. Setup and hold are scalars found at the block's slews, 0.15 ns on CLK and 0.04 ns on D, and the comment above them in the Liberty says that they refer to the first stage.

The constraint searches may take 32 runs each (24 before). The hold of D falling at ss took 25 runs on the resolution sizing of issue 18, because its clock-to-q1 rises by 30 ps over the last 6 ps before the critical offset and the false-position chord creeps in from one side. The search still stops at the same 0.5 ps bracket. In the ``make`` run of issue 30 the full sweep agrees with each searched constraint of the design point within 0.33 ps (``build/char/crosscheck.txt``), and the constraint job took 159 runs at tt and 158 at ss with the delay and pin jobs.

dfxtp_1 against the kit's Liberty
---------------------------------

The README ("Characterisation", "whs_sync2_1") sets dfxtp_1's searched setup and hold at 10% pushout beside the kit's Liberty. At 10% our searches lie within 5 ps of the kit's table for three of the four figures. Hold of D falling is 21.7 ps larger than the kit's in the ``make`` run of issue 30 (21.8 ps in that of issue 23). The kit's table is interpolated there between 0.01 and 0.5 ns on both slews, and at the kit's own entry for 0.01 ns on both, where nothing is interpolated, a one-off run of the same searches gave -33.6 ps against the kit's -46.8 ps, 13.2 ps apart. So about 9 ps of the difference is probably the interpolation, and the rest the netlist and the simulator, because the kit's timing groups carry ``sim_opt : "runlvl=5 accurate=1"``, options of another simulator, and we have neither its netlist nor its simulator. The same one-off run put setup of D rising 21.3 ps and setup of D falling 11.0 ps above the kit's entry. The full sweep at the same entry, read at 10% above its least value, gave 41.16 ps for setup of D rising against the search's 40.94 ps.

Two-stage state in Liberty
--------------------------

A two-stage cell has two state variables, one more than a Liberty ``ff`` group holds. Both forms were tried on whs_sync2_1 with the same tables, in a scratch copy of the project.

+------------------------------------+------------------------------------+-----------------------------+------------------------------------+------------------------------------+
| form                               | OpenSTA                            | Yosys ``read_liberty -lib`` | signoff logic                      | signoff arcs                       |
+====================================+====================================+=============================+====================================+====================================+
| ``ff`` with next_state D, the      | reads it                           | reads it                    | fails: 13 of 23 steps differ,      | sees no Q edge within one clock    |
| latency in Verilog alone           |                                    |                             | because Q moves an edge earlier    | edge, so every delay and           |
|                                    |                                    |                             | than the cell's                    | constraint fails                   |
+------------------------------------+------------------------------------+-----------------------------+------------------------------------+------------------------------------+
| statetable of IQ1 and IQ2, Q from  | reads it with no warning, and      | reads it                    | passes, with the start state below | simulates delays, slews,           |
| IQ2                                | times CLK to Q as a register's     |                             |                                    | capacitance, energy and leakage,   |
|                                    | clock-to-Q arc with setup and hold |                             |                                    | but not setup and hold             |
|                                    | checks on D                        |                             |                                    |                                    |
+------------------------------------+------------------------------------+-----------------------------+------------------------------------+------------------------------------+

The Liberty uses the statetable. The cell has no reset, so signoff's logic and arcs checks need a power-up state, and ``start`` in ``signoff/whetsync.toml`` puts both stages at 0 through the extracted nets q1, s1, s2 and s2_b.

Constraints bench
-----------------

signoff's arcs check does not simulate the setup and hold of whs_sync2_1 ("not simulated, since no allowed input sequence shows them"), because it looks at Q one edge after the capture. The bench ``constraints_sync2_1`` (``whetsync/study/constraints.py``) stands in. At each corner it reads setup and hold from that corner's Liberty and simulates q1 on the netlist that signoff hands it, at the far offset, at each limit and 30% short of it (moved towards failure by 30% of its size, whatever its sign). q1 must capture at every limit, and 30% short it must miss or be pushed out more than 5% above its far value. Its two rows, ``constraints_sync2_1_capture`` and ``constraints_sync2_1_disturbed``, are the project's own, and the pending row ``tool:arcs:whs_sync2_1/constraints`` keeps the gap in sight.

Cells with a clear
------------------

whs_sync2r_1 runs the jobs of whs_sync2_1 with RESET_B tied to VPWR, and four more at each corner. Each clear and pulse run is its own ngspice process, because in one session a waveform's breakpoints carried over into the next run, and a run that stops at the end of a slow RESET_B ramp with "timestep too small" is run again at a fifth of the step.

==========  ==================================================================================================
job         what it finds
==========  ==================================================================================================
clear       RESET_B falling to Q falling, 5 input slews by 5 loads, each entry the slower of a clear with CLK
            low and one with CLK high, and RESET_B's capacitance and energy
recovery    the release of RESET_B, with D high and a 1.5 ns RESET_B ramp, at which clock-to-q1 has risen 5%
            above its least value, by the search of setup with the monotonic rule on the search's own points
removal     the earliest release after the critical offset at which q1's peak through the capturing cycle stays
            within 10% of VDD of ground, by a secant search on the peak with the Illinois rule, which stops
            within 0.01% of VDD under the limit and returns a run that met it
pulse       the shortest RESET_B low pulse, on 0.05 ns edges, that clears q1 and Q from high with CLK low and
            with CLK high, by halving a 0 to 1 ns bracket 8 times (about 4 ps), the longer of the two
==========  ==================================================================================================

In the ``make check`` run of issue 31 on the 8-core machine whs_sync2r_1 took 231 runs and 498.4 s of ngspice at tt and 244 runs and 555.1 s at ss, against 159 and 158 runs for whs_sync2_1. The plan expected about 6 runs each for recovery and removal. The searches took 20 and 11 to 15, and the clear and pulse jobs about 100 s and 60 s a corner of ngspice on top.

The Liberty gives recovery and removal as scalar ``recovery_rising`` and ``removal_rising`` groups on RESET_B against CLK, the pulse as a ``min_pulse_width`` group, and the clear as a ``clear``, ``positive_unate`` arc from RESET_B to Q. The statetable gains a first row, ``- - L : - - : L L``. The bench ``constraints_sync2r_1`` also simulates q1 at the Liberty recovery and removal and 30% short of each. At the recovery q1 must capture D high within the 5% pushout, and at the removal stay within 10% of VDD of ground. Because both limits lie exactly on their rules, the bench allows clock-to-q1 0.5 ps past the pushout and q1's peak 0.1% of VDD past 10% at the limit.

Cross-checks
------------

The pin capacitance and the energy integration are also checked by a second method in ``whetsync/char/crosscheck.py``, which ``make`` runs into ``build/char/crosscheck.txt`` and which fails the build when a limit is passed.

================================  ========================================================  =====
figure                            second method                                             limit
================================  ========================================================  =====
pin capacitance of A              an estimate from the CDL: C\ :sub:`ox` W L plus both      25%
                                  overlaps (cgso, cgdo) of every gate on A, with the model
                                  cards' values, plus the extracted wiring capacitance on
                                  A
energy per cycle                  the kit's inv_1, extracted by ``signoff extract``,        5%
                                  through one 100 MHz cycle into an ideal 100 fF and
                                  unloaded, by the same deck and integration code. The
                                  loaded cycle must equal C VDD\ :sup:`2` plus the
                                  unloaded one.
setup and hold of a synchroniser  the full sweep of each curve at the same entry            2 ps
================================  ========================================================  =====

In the CI run on commit bf8614a, which the README names for the figures of whs_schmittbuf_1, the pin capacitance of A was 3.854 fF by charge over swing and 4.122 fF by the estimate (-6.5%). The inverter took 331.12 fJ a cycle into 100 fF against 324.00 fJ plus 5.68 fJ unloaded (+0.4%).
