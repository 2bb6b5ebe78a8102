# whetsync

whetsync is an add-on standard-cell library for SKY130 that abuts sky130_fd_sc_hd. It will hold double-height synchronisers, a metastability-hardened flop and Schmitt-input buffers, each with a CDL netlist, layout, LEF, Liberty from our own ngspice runs, a Verilog model and a datasheet.

Three cells are drawn so far. Each has its Liberty at tt and ss, a Verilog model with a specify block and a datasheet in `docs/datasheets/`, and each is placed and routed in the 16-input block of `block/`.

| cell | function | rows | site |
|---|---|---|---|
| whs_schmittbuf_1 | X = A with hysteresis, the six-transistor CMOS Schmitt trigger of Lecture 11 ("CMOS Schmitt Trigger") and an output inverter | 1 | unithd |
| whs_sync2_1 | Q follows D after two rising CLK edges, two transmission-gate master-slave stages with static feedback, the first stage's loops at one finger with pfet_01v8 | 2 | whs_dbl |
| whs_sync2r_1 | as whs_sync2_1, with both stages cleared while RESET_B is low | 2 | whs_dbl |

## Setting up and testing

Two commands do all the set-up on a fresh machine, from the repository's root:

```
make         # sets up .venv, builds every layout and LEF, characterises, writes Liberty and Verilog, measures the kit references, splits the idle energy, builds the block and writes build/report.md
make check   # runs the tests, builds, runs signoff, writes and checks the datasheets, and prints signoff's verdict and signoff/pending
```

The project needs these tools on PATH, as the chip machine provides them:

| tool | used for |
|---|---|
| signoff | sign-off of the library (`signoff run signoff/whetsync.toml`) |
| magic | writing LEF from GDS |
| ngspice | characterisation, the kit references and the benches, and used by signoff |
| netgen, klayout | used by signoff |
| OpenROAD-flow-scripts under `FLOW_HOME`, with openroad and yosys on PATH | the 16-input block |
| /usr/bin/python3, 3.12 or newer | the virtual environment in .venv |

The kit is sky130A under `PDK_ROOT` (default /opt/pdk). The Python packages (lclayout, klayout, gdstk, numpy, liberty-parser, pytest) are pinned in `pyproject.toml` and installed into .venv by `make`. Python 3.12 or newer is needed because lclayout's routing order depends on the hash of None, which older Pythons take from its address, so the same placement routed twice gave different cells under 3.11.

Every `make` step prints its time and `.ci/run` prints the total. `doc/build.rst` gives each step's time in clean-clone runs held to two cores by `taskset -c 0,1`, beside the plan's budget, the saving of each cut of issue 23 and the projection for the whole library. The last pair of runs, on the slower machine of issue 30, took 1473 s on commit 6ace47b and 1378 s on commit 77b2dce, which has the design point of whs_sync2_1. whs_schmittbuf_1's figures in this README come from the run on commit bf8614a, which later datasheet checks found unchanged, whs_sync2_1's from the `make` and `make check` runs of issue 30 on the 8-core machine, and whs_sync2r_1's from the `make` and `make check` runs of issue 31, as each section and note says. The run of issue 31 on a clean clone of commit d804e22, held to two cores, took 2578 s, within the plan's 60 minutes; `doc/build.rst` gives its steps, and `signoff/pending` keeps the budget open because the whole library, at about 15 more minutes a synchroniser, would not fit it.

The specification, `signoff/whetsync.limits.toml`, is a copy of the locked one, and `signoff run` compares the two. When the lock changes it is copied again from the repository's root with `rsync -rl --exclude pending ../shared/lock/ .`.

Only a run of `signoff run signoff/whetsync.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed, with its reason, in `signoff/pending`, and CI passes on it. No release is made while `signoff/pending` holds a row.

## Layout

Cells are placed and routed by LibreCell's lclayout with our technology file `whetsync/tech/sky130_hd.py`, which describes one hd row (2.72 um high, gates on a 0.69 um pitch, li1 rails under 0.48 um met1 rails, pins on li1, the kit's layers and device names). `whetsync/layout/generate.py` drives lclayout with a committed placement file, and `whetsync/layout/postpass.py` meets the kit's end enclosures and minimum areas and then finishes the row with the same gdstk code as the drawn cells (`whetsync/layout/draw.py`: rails, well, implants, hvtp, npc, outline padded to whole 0.46 um sites, supply pins). The kit's layers and the row's rules are kept once, in `whetsync/kit.py`.

Where lclayout can't give a clean cell, a gdstk script `cells/CELL/draw.py` draws it with the helpers in `whetsync/layout/draw.py`, and its `REASON` goes into `build/report.md`.

| cell | drawn by | why |
|---|---|---|
| whs_schmittbuf_1 | gdstk | lclayout could not route it clean on one 0.34 um track grid shared by li1 and met1 (see Cell layout, "whs_schmittbuf_1") |
| whs_sync2_1, lower half | gdstk | lclayout's own LVS refused its route of the half, and the post-pass does not draw the loops' pfet_01v8 (see Cell layout, "Halves of whs_sync2_1") |
| whs_sync2_1, upper half | gdstk | lclayout left met1 pads closer than m1.2 allows, and the post-pass could not mend them (see Cell layout, "Halves of whs_sync2_1") |
| whs_sync2r_1, lower half | gdstk | lclayout routed the half in 35 s and its own LVS passed, but the post-pass draws hvt p-devices only, and the loops and phase drivers are pfet_01v8 (review W2) |
| whs_sync2r_1, upper half | gdstk | lclayout routed the half in 472 s and its own LVS refused the result, and on the half's first netlist the post-pass found no room to extend met1 around a cut, as on whs_sync2_1's upper half |

whs_schmittbuf_1 is 3.22 um (7 sites) wide, 8.76 um2, against 3.76 um2 for buf_1, so its area stretch row is not met. It routes in li1 alone, with met1 only in the rails.

The engineering note Cell layout (`doc/layout.rst`) holds the lclayout attempts on whs_schmittbuf_1 and on both halves of whs_sync2_1, with their times and what was and was not run, the stitcher's rules and the arrangement of both halves of whs_sync2_1.

## Double-height cells

A synchroniser is two rows high on the site whs_dbl (0.46 by 5.44 um, `lef/whs_site.lef`). The lower half is an hd row and the upper half is the same row mirrored about x, so VGND runs along both outer edges and both p rows share the VPWR rail in the middle.

The lower half holds the first stage, ending at q1, and the upper half the second stage and the output driver. The phase drivers (clk_n, clk_p) go to the right end of whichever half is narrower without them, the lower one for whs_sync2_1. Their GDS is written to `build/halves/CELL_lower.gds` and `build/halves/CELL_upper.gds`, and their netlists are in `cells/CELL/halves.sp`. Each net that crosses between the halves (clk_n, clk_p and q1 in whs_sync2_1) has a feed-through column at the same x in both halves, at the left edge, and `whetsync/layout/stitch.py` runs it on li1 through a gap in the middle li1 rail. Both halves of whs_sync2_1 are drawn by gdstk (`cells/whs_sync2_1/draw_lower.py` and `draw_upper.py`) from the stage helpers in `whetsync/layout/stage.py`, in the frame that the lower half's netlist asks for, and Cell layout ("Stitching" and "Drawing of whs_sync2_1") gives the details.

| drawing of whs_sync2_1 | lower half | upper half | cell | area (um2) |
|---|---|---|---|---|
| sized for resolution, issue 18 | 27 sites | 24 sites | 12.42 um (27 sites) | 67.56 |
| design point, issue 30 | 18 sites | 18 sites | 8.28 um (18 sites) | 45.04 |
| whs_sync2r_1, issue 31 | 20 sites | 20 sites | 9.20 um (20 sites) | 50.05 |

Two dfxtp_1 take 40.04 um2, and two dfrtp_1, the reference of whs_sync2r_1, 50.05 um2, so whs_sync2r_1 meets its goal of at most their area. A half's own width is its last contact column plus 0.26 um to the edge, rounded up to whole sites, and the narrower half is padded to the wider. signoff's stretch row measures the cell at its GDS bounding box, 51.27 um2 with the n-well's overhang and the rails' met1.

In `make check`, whs_sync2_1 passes signoff's drc, lvs, pex, lef, original and abutment checks. drc places it between the kit's tap cells, which `tap` in `signoff/whetsync.toml` names because whs_dbl is no kit site.

`build/report.md` gives the length and the extracted wiring capacitance of q1: 7.73 um and 1.41 fF in the `make` run of issue 30, against 2.34 fF in the extraction of the resolution sizing that a `make` run on commit 6ace47b wrote during the same issue. The length is q1's li1 area over the 0.17 um li1 width plus any met1 area over the 0.23 um line width, followed from the labelled li1 through every mcon. The capacitance is the sum of the capacitors on q1, to every other net, in the netlist that `signoff extract` writes.

LEF is written from the GDS by Magic (`whetsync/layout/write_lef.tcl`, driven by `whetsync/layout/lef.py`) with SITE unithd (whs_dbl for a double-height cell), CLASS CORE and SYMMETRY X Y, signal pins on li1, rails on met1 and all other li1 and met1 as obstructions. The writer stops and leaves no file when Magic fails or writes no MACRO of the cell. It judges nothing else, because signoff's lef check judges the LEF. `make` writes `build/lef/`, and `make update-views` copies it to the committed `lef/`, which signoff's rebuilt check holds to the fresh build.

## The clear of whs_sync2r_1

whs_sync2r_1 is whs_sync2_1 at its design point with an asynchronous clear: while RESET_B is low, q1 and Q are low whatever CLK does, and the first capture after release starts from cleared stages. An inverter on RESET_B makes rst, and each clear device is an n-device that pulls one loop node to ground beside its loop, so that none sits in series with a loop.

| node | clear devices | drawn |
|---|---|---|
| m1, stage 1 master | m1 to ground through a clk_p device, then an rst device, so that it acts only while the master holds and never drives against D | under the columns of the lower half, on a thin met1 line over the n row from m1 |
| q1, stage 1 slave | one rst device | under the columns of the upper half, on q1's own diffusion |
| m2, stage 2 master | two rst devices, with no clock device because an open master takes the cleared q1 | under the columns of the upper half, on a thin met1 line from m2 |
| s2_b, stage 2 slave | one rst device | between stage 2 and the output driver |

Each device wins against the one or two p-devices that hold its node until the loop turns over. `python -m whetsync.study.clear corners` clears the extracted cell from both stages high, with CLK held low and high, at tt, ss, ff, fs and sf, each at -40, 25 and 125 C: all 60 runs end with q1, Q and the held master within 60 uV of ground and at most 91 nA drawn from VPWR.

The alternatives were measured by `python -m whetsync.study.clear loops`, which adds each placement's devices (one 0.42 um finger, no wiring) to the extracted whs_sync2_1 and measures the isolated loops of the first stage with the metastability bench's code. In the run of issue 31, at tt:

| placement | master loop (ps) | slave loop (ps) |
|---|---|---|
| none, whs_sync2_1 | 54.63 | 58.13 |
| NAND in the master's inverter (series n, p on m1_b) | 59.19 | 58.13 |
| clocked NOR in the master's feedback (series p) | 64.25 | 58.13 |
| beside the master, clk_p device next to m1 (drawn) | 60.18 | 58.13 |
| beside the master, rst device next to m1 | 56.52 | 58.13 |
| clocked NAND in the slave's feedback (series n, p on s1) | 54.55 | 63.67 |
| NOR in the slave's inverter (series p, n on q1) | 54.45 | 66.55 |
| beside the slave, q1 to ground (drawn) | 54.60 | 59.46 |
| whs_sync2r_1 as drawn and extracted | 66.50 | 60.06 |

The devices in series cost 8% to 18% of a loop's tau. The drawn master loop costs more than its placement alone, because m1 reaches its clear devices over a 4.6 um line under the clk_n bus, where a stack beside m1 would have made the cell two sites wider. The clk_p device sits next to m1, although the rst device there costs less, because with the rst device next to m1 clock-to-q1 against the release of RESET_B fell by 0.6 ps in the middle of the recovery curve at ss and the characteriser refused it. A p-device pulling s1 high costs little but never turned the slave over against its feedback in scratch runs at 15 process and temperature corners. The engineering note The clear of whs_sync2r_1 (`doc/clear.rst`) gives both tables at tt and ss, the corner runs and the other choices that the drawn cell forced: two clk_p fingers with pfet_01v8 in the phase drivers, which keep clock-to-q1 monotonic, and a second clear finger on m2 for the race bench.

## Characterisation

Liberty comes from our own ngspice runs (`whetsync/char/`) on the netlist that `signoff extract` writes into `build/extracted/`, which is the netlist that signoff's arcs check simulates again. The models are the kit's `libs.tech/combined/sky130.lib.spice`, at each corner of the specification.

| corner | process | VDD | temperature | Liberty |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | `lib/whetsync__tt_025C_1v80.lib` |
| ss | ss | 1.60 V | 100 C | `lib/whetsync__ss_100C_1v60.lib` |

Each job is one ngspice process with one thread, and `make` deletes a cell's records in `build/char/` before it characterises it. The tables follow hd, with 5 input slews from 0.01 to 1.5 ns by 5 loads from 0.5 to 120 fF. Setup and hold of a synchroniser are timed on clock-to-q1 and refer to its first stage. They are scalars at the block's slews, because D only ever takes asynchronous data. The clock-to-q1 curve of whs_sync2_1 dips before its knee, so the 5% rule takes the least value of the whole curve. The Liberty gives the two stages as a statetable, and the bench `constraints_sync2_1` stands in for signoff's arcs check, which does not simulate this cell's setup and hold.

The engineering note Characterisation method (`doc/characterisation.rst`) holds the jobs, the table method, the constraint searches, the choice of the statetable, the constraints bench and the cross-checks with their figures.

The Verilog model's specify block is written by `whetsync/views/verilog.py` from the tt Liberty at 0.04 ns input slew and 8 fF, with a synchroniser's scalar setup and hold as signed `$setuphold` limits. The rest of `verilog/CELL.v` is kept as source and is not generated. The model of whs_sync2_1 follows hd: a plain two-stage body under `` `ifdef FUNCTIONAL ``, and otherwise a body clocked on the delayed copies of CLK and D that `$setuphold` drives, with a notifier that makes q1 unknown on a violation. Icarus Verilog, which signoff's logic check runs, copies the delayed signals and never fires a timing check, so that check exercises neither the unknown level nor the negative window. Yosys must read the model with `-DFUNCTIONAL`, because it leaves the delayed copies undriven. `make` writes both views under `build/`, and `make update-views` copies them to `lib/` and `verilog/`, which signoff's rebuilt check holds to the fresh build.

### whs_schmittbuf_1

The figures are those of the CI run named in "Setting up and testing". The kit's buf_1 is read from its own tt Liberty, interpolated linearly to the same slew and load.

| figure | tt | ss | buf_1 at tt |
|---|---|---|---|
| A to X delay, rise and fall, at 0.04 ns and 8 fF (ns) | 0.195, 0.279 | 0.292, 0.432 | 0.120, 0.110 |
| X slew, rise and fall, at 0.04 ns and 8 fF (ns) | 0.122, 0.075 | 0.173, 0.115 | 0.105, 0.055 |
| A capacitance, rise and fall (fF) | 3.87, 3.83 | 3.78, 3.73 | 2.19, 2.02 |
| leakage, A low and high (pW) | 25.7, 23.0 | 32.2, 33.2 | 1.18, 1.18 |
| internal energy, X rise and fall, at 0.01 ns and 0.5 fF (fJ) | 12.6, 23.2 | 10.1, 18.4 | |
| ngspice runs, and ngspice seconds | 28, 20.4 s | 28, 24.1 s | |

Against buf_1 the cell is 75 ps slower on a rising edge and 169 ps slower on a falling one at that entry, and A is 1.75 fF heavier on average. A drives four gates, and the trigger's input devices are stacked in pairs. signoff's liberty, logic and arcs checks pass for the cell at both corners.

### whs_sync2_1

The figures are those of the `make` run of issue 30 on the 8-core machine, at the design point. The kit's dfxtp_1 comes from its own Liberty, interpolated linearly, and a synchroniser replaces two of them.

| figure | tt | ss | dfxtp_1 at tt |
|---|---|---|---|
| CLK to Q delay, rise and fall, at 0.04 ns and 8 fF (ns) | 0.560, 0.434 | 0.972, 0.762 | 0.332, 0.311 |
| Q slew, rise and fall, at 0.04 ns and 8 fF (ns) | 0.139, 0.105 | 0.225, 0.177 | 0.088, 0.049 |
| CLK capacitance (fF) | 1.62 | 1.58 | 1.79 |
| D capacitance, rise and fall, CLK low (fF) | 5.13, 5.13 | 5.21, 5.27 | 1.67, 1.68 |
| clock energy with nothing else moving, rise and fall, at 0.04 ns (fJ) | 28.6, 41.5 | 22.7, 32.8 | |
| leakage, least and greatest of 8 states (pW) | 111.6, 146.1 | 339.2, 455.2 | 8.0, 9.2 |
| ngspice runs | 159 | 158 | |

Setup, hold and aperture are those of the first stage, from `build/char/kitpair.md`. dfxtp_1 is also run through the same searches at tt, on the netlist that `signoff extract` writes from the kit's layout, at our 5% pushout and at the 10% of its own Liberty (violation_delay_degrade_pct). The 10% column is the characteriser against a table that we did not make.

| figure (ps) | tt | ss | dfxtp_1 at tt, our searches at 5% | the same at 10% | dfxtp_1 at tt, kit Liberty |
|---|---|---|---|---|---|
| setup, D rising | -128.8 | -186.6 | 53.4 | 40.9 | 37.9 |
| setup, D falling | 3.6 | 10.5 | 91.6 | 82.0 | 83.8 |
| hold, D rising | 171.1 | 284.2 | -9.5 | -11.5 | -16.4 |
| hold, D falling | 36.4 | 44.9 | 12.2 | -6.1 | -27.8 |
| aperture, D rising | 42.3 | 97.6 | 43.9 | 29.4 | 21.5 |
| aperture, D falling | 39.9 | 55.4 | 103.8 | 75.9 | 56.0 |
| offset of least D-to-q1, D rising | -125.8 | -162.6 | 50.4 | | |

At 10% our searches lie within 5 ps of the kit's table for three of the four figures, and hold of D falling is 21.7 ps larger. Characterisation method ("dfxtp_1 against the kit's Liberty") gives the probable causes.

The one-finger clk_p driver rises about 230 ps after clk_n falls at tt, and until it does, the master's p-device still passes a rising D. So a rising D is captured when it comes up to 129 ps after CLK (63 ps at the resolution sizing of issue 18), and an old low level is kept only when D rises 171 ps or more after CLK. CLK to Q at 0.04 ns and 8 fF is 0.560 ns rising and 0.434 ns falling, 228 ps and 123 ps slower than dfxtp_1. D is 5.13 fF, against 8.2 fF at the resolution sizing and 1.67 fF for dfxtp_1, because it drives the master loop's inverter through the transmission gate while CLK is low. signoff's liberty, logic and arcs checks pass at both corners, apart from setup and hold, which the constraints bench stands in for.

### whs_sync2r_1

The figures are those of the `make` runs of issue 31 on the 8-core machine. RESET_B is held high in the runs of the CLK, D and leakage tables, and the constraints refer to the first stage, as for whs_sync2_1. The kit's dfrtp_1 is read from its own tt Liberty at the same entry.

| figure | tt | ss |
|---|---|---|
| CLK to Q delay, rise and fall, at 0.04 ns and 8 fF (ns) | 0.421, 0.440 | 0.700, 0.779 |
| RESET_B to Q clear delay, at 0.04 ns and 8 fF (ns) | 0.700 | 1.239 |
| setup and hold of D rising, on q1 (ps) | -57.4, 128.5 | -54.3, 190.5 |
| setup and hold of D falling, on q1 (ps) | 10.7, 35.8 | 24.1, 47.5 |
| recovery and removal of RESET_B against CLK, on q1, at a 1.5 ns RESET_B slew (ns) | -0.150, 0.334 | -0.139, 0.415 |
| least RESET_B low pulse (ns) | 0.406 | 0.699 |
| CLK, D and RESET_B capacitance (fF) | 1.64, 6.57, 1.55 | 1.60, 6.70, 1.51 |
| leakage, least and greatest of 12 states (pW) | 157.0, 198.4 | 546.7, 857.8 |
| ngspice runs | 231 | 244 |

- Recovery follows the lecture's method: the release of RESET_B, with D high, at which clock-to-q1 has risen 5% above its least value, under the same monotonic rule as setup. It is negative, so RESET_B may rise up to 0.150 ns after the clock's 50% point at tt and still let the edge capture.
- Removal has no clock-to-q1 curve, because a release after the critical offset leaves q1 low all cycle (review U1). It is the earliest release after the critical offset at which q1 stays within 10% of VDD of ground through the capturing cycle, found by a search on q1's peak. With RESET_B held low q1 still rises to 7.3% of VDD at the capturing edge, while the clocked clear turns the master over.
- Both are scalars at a 1.5 ns RESET_B slew, the hd pins' max_transition, where both are largest, because whs_sync2r_1's RESET_B comes from a reset synchroniser through the block's reset tree and is timed by OpenSTA (review U5). The block report holds the routed RESET_B slews to 1.5 ns.
- The least RESET_B pulse is the shortest low pulse, on 0.05 ns edges, that clears q1 and Q from high, CLK low being the longer case. It is found by halving a 0 to 1 ns bracket 8 times.
- The clear arc is taken from the slower of CLK low and CLK high at each entry. The statetable of whs_sync2_1 gains a clear row, `- - L : - - : L L`, and the Verilog model takes `$recrem` and `$width` from the tt Liberty beside `$setuphold`.
- The bench `constraints_sync2r_1` simulates q1 at the Liberty setup and hold of D and at the recovery and removal of RESET_B, and 30% short of each, because signoff's arcs check does not simulate constraints whose effect reaches Q a cycle later.

whs_sync2r_1 has 49 devices, whs_sync2_1's 40 with eight clear devices and a second clk_p finger. Its leakage at tt is 157 to 198 pW against 112 to 146 pW. Against whs_sync2_1, CLK to Q is 139 ps faster rising at tt, because the phase drivers of whs_sync2r_1 have two clk_p fingers with pfet_01v8 (see The clear of whs_sync2r_1). The clear delay is about three times that of dfrtp_1 (234.5 ps at tt at the bench's slew and load, in a scratch run of this issue), because rst reaches Q through the cleared stage 2.

## Schmitt benches

Two benches judge the thresholds of a Schmitt cell. Both are `[[bench]]` entries of `signoff/whetsync.toml` that run our own code (`whetsync/study/`) on signoff's extracted netlist at each corner, and only `signoff run` starts them.

| bench | prints | how |
|---|---|---|
| schmitt_schmittbuf_1 | vt_rise_above_mid_mv, vt_fall_below_mid_mv | a DC sweep of A up and one down, 4,000 steps from rail to rail, each point starting from the last so that the sweep keeps its branch |
| slowedge_schmittbuf_1 | dc_vs_ramp_mv, extra_edges | the same DC sweeps against a 10 us ramp up and down, and the X edges beyond two on a 10 us ramp up and down with a 100 mV peak-to-peak, 20 MHz ripple |

The DC bench holds only the sweeps, because its rows also run in 30 mismatch samples. The slow ramp is the second method for the thresholds. In the same CI run:

| row | tt | ss | limit |
|---|---|---|---|
| rising threshold above VDD/2 (mV) | 252.7 | 230.6 | at least 100 |
| falling threshold below VDD/2 (mV) | 295.4 | 236.6 | at least 100 |
| worst of 30 mismatch samples, rising and falling (mV) | 186.1, 268.9 | | at least 100 |
| DC against the 10 us ramp (mV) | 12.35 | 11.67 | at most 20 |
| extra edges on the rippled ramp | 0 | 0 | 0 |

The ramp's threshold lies about 12 mV beyond the DC one. In scratch runs at tt during this work, ramps 10, 100 and 1,000 times slower gave a rising threshold of 1.1559, 1.1536 and 1.1530 V, closing on the DC fold at 1.1527 V, so the difference is the trigger's lag behind the ramp.

## Studies of whs_sync2_1

Four engineering notes in `doc/` hold the studies of whs_sync2_1. In the `make check` run of issue 30 the cell's slower loop is 82.3% of two dfxtp_1's tau at tt and 58.6% at ss, its idle energy 83.0% and 82.6% of theirs, its CLK capacitance 39.8% and 39.5%, and the race bench's least margin 0.12% of VDD (sf, -40 C, 50 ps, D falling).

| note | holds |
|---|---|
| Sizing of the first stage (`doc/sizing.rst`) | the design point, the sweep and how it is judged, the layout trials for energy, and the design point's targets with the reason for each miss. The sweep's figures and each point's verdict are in Sizing of whs_sync2_1 (`doc/sizing_sync2.rst`), which `whetsync/study/sizing.py` writes. |
| Metastability study (`doc/metastability.rst`) | the method of the bench `meta_sync2_1` and its kit reference, the tolerances and the trials that chose them, tau, T0, MTBF and the critical offset of whs_sync2_1 and two dfxtp_1 at tt and ss, and the local tau of each decade |
| Clock load and energy (`doc/clock_energy.rst`) | the method of the bench `clock_sync2_1`, its time-step trials, the clock pin capacitance and energy a cycle of whs_sync2_1 and two dfxtp_1 at tt and ss, and the split of the idle energy among the phase drivers, the stages and the output driver |
| Internal race (`doc/race.rst`) | the bench `race_sync2_1`, which holds stage 2's old level through the capturing edge at ff, fs and sf, hot and cold, and its figures beside those of earlier drawings |

The idle energy a cycle at tt is split among the phase drivers with clk_n and clk_p, the two stages and the output driver, for the cell and for one dfxtp_1, by `python -m whetsync.study.split`, which `make` runs into `build/study/split_tt.md`. In a copy of the extracted netlist each group's p-devices on VPWR get a supply source of their own, a device belonging to the group of the net that it drives, and the clock bench's own integration takes each source's charge. The parts must add up to the bench's figure on the unsplit netlist within 3%. In the `make` run of issue 30 the phase drivers and the nets they drive took 69.39 fJ of the cell's 68.38 fJ, the stages -0.18 fJ and -0.85 fJ and the output driver 0.00 fJ, against 41.16 fJ of one dfxtp_1's 41.18 fJ in its clock inverters.

The targets of the design point, on the extracted cell in the same run: the slower loop at most 90% of the pair's tau (met), CLK capacitance at most 40% (met), area at most 45.04 um2 (met, 45.04 um2), and idle energy at most 80% of the pair's (missed, 83.0% at tt and 82.6% at ss). Two layout changes brought the idle energy to 79.7% at tt, but the characteriser then refused the clock-to-q1 curve of a rising D, and Sizing of the first stage ("Layout trials for energy") gives the figures.

## Studies of whs_sync2r_1

whs_sync2r_1 runs the benches of whs_sync2_1 with RESET_B held high (`meta_sync2r_1`, `clock_sync2r_1`, `constraints_sync2r_1`, `race_sync2r_1`), beside two chained sky130_fd_sc_hd__dfrtp_1 with RESET_B joined and held high, which `make` measures once a corner into `build/study/`. The loop nets of dfrtp_1 are named from the kit's netlist: M0 and M1 of its master loop are a_543_47 and a_761_289 in the extracted netlist, and s0 and net82 of its slave loop a_1108_47 and a_1283_21. A reference's bisection now starts from the kit's own Liberty for the corner, between minus hold and setup of D padded by 5 ps, and stops with a message unless both ends resolve to opposite rails at ordinary tolerances (review U3). dfxtp_1's reference starts there too, which moved its T0 from 1316.9 to 1267.3 ps at tt and its slope's tau by 0.2%.

In the `make check` run of issue 31:

| figure | tt | ss | two dfrtp_1 at tt | two dfrtp_1 at ss |
|---|---|---|---|---|
| tau from the slope, isolated master and slave loops (ps) | 61.29, 66.50, 60.06 | 113.56, 119.13, 111.76 | 76.90, 78.86, 88.20 | 185.75, 188.68, 268.42 |
| slower loop against the pair | 69.5% | 42.3% | | |
| T0 (ps) | 4581.0 | 4037.6 | 1816.8 | 647.2 |
| MTBF at 100 MHz with 10 MHz of data (years) | 2.2e57 | 2.3e24 | 4.6e38 | 1.2e6 |
| CLK capacitance against the pair | 39.5% | 39.4% | 4.14 fF | 4.05 fF |
| idle and toggling energy a cycle against the pair | 88.9%, 82.3% | 88.3%, 82.5% | 84.50, 168.13 fJ | 67.32, 132.89 fJ |
| the same with the drivers' share | 82.1%, 85.6% | 81.8%, 85.8% | 97.92, 185.07 fJ | 77.69, 145.99 fJ |
| race bench, largest m2 move (sf, -40 C, 50 ps, D falling) | 9.727% of VDD | | | |

The slower loop is within the 90% of the pair's tau that the design point asks of a synchroniser's loops, at both corners. The idle energy is 88.9% of the pair's, against whs_sync2_1's 83.0% of two dfxtp_1, mostly because of the second clk_p finger with pfet_01v8 that the clear's layout forced (see The clear of whs_sync2r_1). With the drivers' share the cell comes to 82.1% idle, because its CLK pin is 39.5% of the pair's. Toggling, the cell's drivers pay more than the pair's (20.17 fJ against 16.94 fJ at tt), because D drives the master loop through the transmission gate.

The metastability bench also runs a case of its own: D at the critical offset, and RESET_B falling 500 ps after CLK while the first stage is unresolved (m1 at 0.869 V at tt). It fails unless q1 and Q are low within the Liberty clear delay plus 10% and stay low until release. Both are already low at the fall, because q1 does not leave ground while the master sits near its balance point, so the margin is the whole limit: 769.3 ps at tt and 1332.0 ps at ss. The master is cleared by the release (m1 within 1 mV of ground), which the bench prints but does not judge, so the case shows that nothing rises during the clear rather than how fast q1 falls. Its tests hold the judging to a synthetic q1 that clears just inside and just past the limit and to one that clears and comes back.

## Datasheets

Each cell has a one-page datasheet in `docs/datasheets/`, with an SVG plot beside it: clock-to-q1 against the data offset for a synchroniser, the DC transfer curves with both thresholds for a Schmitt cell. Both are generated by `whetsync/datasheet.py` and committed, and the page says so.

The benches run once, inside `signoff run` (review B3). Each bench writes `record.json` into its run folder with its figures, and `make check` then writes the pages into `build/datasheets/` from those records, `build/signoff/whetsync/report.json`, `spec/values.csv` of the same run, the committed Liberty and LEF files and the kit's Liberty for the reference areas. A page can't name the commit that holds it, so it names each corner's run by a digest. Each bench hashes its extracted netlist, its model section, every module of `whetsync` that it loaded and the corner's name, and the page's digest is that of the benches' digests at the corner (review T2).

`make check` then compares the pages with the committed ones, as signoff's rebuilt check does for Liberty. The check fails on a missing page, on a table cell or line of text that differs, on a run digest that differs, and on a figure that moves by more than 1% of its committed value or, for a time, 0.5 ps where that is more. MTBF is compared as the natural log of its value, whose tolerance follows from those of tau and T0: a share r of both taus moves the exponent E by E r, and T0's share adds its own, so at 1% the tolerance is 0.01 E + 0.01 (1.19 for E = 118, a factor of 3.3). The plots are not compared point by point, but each must name the same runs as its page.

A change to a cell, a bench or any module that a bench loads therefore changes the digest, and the pages must be written again:

```
make check          # fails at the datasheet check, and leaves the new pages in build/datasheets
make update-views   # copies the views and the pages into the repository
```

`make datasheet-figures` takes the figure set in `tests/cases/datasheet/` from the last signoff run: the parts of the run that the writer reads, the Liberty and LEF files, and the pages that the writer makes from them. The tests and the fault tau_halved_datasheet run the writer and the check on that set, so neither needs a signoff run (review T5).

## The block

`block/` holds a 16-input block that puts every row cell of the library into a real layout. Each input passes through a whs_schmittbuf_1 (`schmitt_00` to `schmitt_15`) and a synchroniser, a whs_sync2_1 on inputs 0 to 11 (`sync_00` to `sync_11`) and a whs_sync2r_1 on inputs 12 to 15 (`sync_12` to `sync_15`), and a 16-bit counter of kit flops counts the clock cycles in which any synchronised input rose. A rise is the synchronised level against a kit flop that holds it one cycle later.

| port | direction | function |
|---|---|---|
| clk | input | 100 MHz clock |
| rst_n | input | clears the counter, the rise flops and sync_12 to sync_15, asserted low |
| in[15:0] | input | asynchronous inputs |
| count[15:0] | output | cycles in which any input rose |

rst_n goes straight to the flops and to RESET_B of the four whs_sync2r_1 until whs_rstsync2_1 is built. The cells are instantiated by name in `block/whetsync_block.v`.

`make` builds the block with OpenROAD-flow-scripts on sky130hd from `block/config.mk`, which adds the committed LEF of every cell, `lef/whs_site.lef`, the typical Liberty and the built GDS, and makes the double-height rows with ADDITIONAL_SITES = whs_dbl. `block/flow.sh` runs the flow's steps one by one into `build/block/`, prints each step's time, and stops on a failed step with its name and the last lines of its log. The flow's own `make lvs` fails as installed and is not used, because signoff's routed check runs DRC and LVS on the block.

The SDC (`block/constraint.sdc`) gives a 10 ns clock with 0.1 ns uncertainty, 2 ns input and output delays, buf_4 drivers and 10 fF loads. The sixteen data inputs have no timing relation to clk, and each meets it only at the first stage of its synchroniser, so the paths from `in[*]` to each synchroniser's D are false paths. rst_n's release has no timing relation to clk either. At a whs_sync2r_1 the second stage's D is the cleared q1, so a release near an edge can at worst leave the first stage late or unresolved on a high D, which the second stage resolves as it does a late D. So the paths from rst_n to each RESET_B are false paths too, and the counter's flops still time rst_n's recovery and removal.

### Keeping our cells

The flow must keep every whs_ instance as the RTL has it (review O4).

- Every whs_ cell is in DONT_USE_CELLS, so neither synthesis nor the resizer picks one.
- `block/keep_cells.tcl`, sourced before floorplanning, sets dont_touch on every whs_ instance. The probe runs named here were made on scratch copies of the block before it was committed. In the one without this script, global placement's `remove_buffers` took out all 16 whs_schmittbuf_1, whose Liberty function is a plain buffer's, and each synchroniser took its input port directly. The synchronisers were not swapped in that run.
- The same script connects the supplies before it sets dont_touch. `global_connect` skips an instance with dont_touch (ODB-0383), and in a probe run without those lines the PDN step skipped all 32 instances, their supplies stayed open in the database, and signoff's LVS of the block failed.
- The clock tree builder stops with ODB-0370 where it must reconnect the CLK pin of an instance with dont_touch (sync_15 in a probe run). `block/cts_open.tcl` lifts dont_touch from the whs_ instances that have a CLK pin, and `block/cts_close.tcl` sets it again after the tree and then runs the timing repair that the flow's CTS step skips (SKIP_CTS_REPAIR_TIMING), so that no repair sees a synchroniser without it.
- dont_touch also keeps port buffers off the data inputs, because `buffer_ports` skips an input whose load has it (RSZ-0085). Each whs_schmittbuf_1 is the first cell from its input, and rst_n, whose loads include the four whs_sync2r_1, drives its 36 RESET_B pins from the SDC's buf_4 with no kit input buffer.

The instance check, `python -m whetsync.block instances`, runs after the flow in `make`. It reads the whs_ instances of the RTL and the routed netlist `build/block/6_final.v`, and fails unless each instance is there by name and master, with no whs_ instance added. Every pin must be on the RTL's net except CLK and RESET_B, whose nets the clock tree and the resizer may rebuild, and each of those must be on a net that a chain of kit buffers (kit cells with the pins A and X alone) leads back to the RTL's net. So a kit buffer put in front of a Schmitt buffer fails it, and so does a reset through an inverter or a gate. On the probe run without `keep_cells.tcl` it failed on the 16 missing Schmitt buffers and on the 16 D pins moved to the inputs. The fault unkept_cells removes `keep_cells.tcl` from the flow in every `signoff run`, where the routed check must fail on whs_schmittbuf_1.

### Block report

The second part of `build/report.md` is the block report, written by `python -m whetsync.block report` from the flow's metrics and from `whetsync/block_layout.tcl`, which lists the routed block's rows and whs_ instances and runs OpenSTA on the flow's own parasitics. The report fails when OpenSTA's worst slacks differ from the flow's by more than 1 ps, or the die or core area from the flow's metrics by more than 0.01 um2 from the database's. It also fails when a whs_ instance is turned, lies off its rows, or has a VGND or VPWR rail against a rail of the other net, and when a RESET_B slew at a whs_sync2r_1, by OpenSTA on the routed block's parasitics at tt, is above 1.5 ns, the slew at which its recovery and removal are taken (review U5). It gives the worst such slew, and a whs_sync2r_1 with no slew line, or a slew line that it can not read, fails it. A single-height cell on an R0 row must be R0 or MY and on an MX row MX or R180. A double-height cell must start on an R0 row, in any of the four.

The figures of the `make check` run of issue 31 on the 8-core machine, at tt, with four whs_sync2r_1, beside those of the `make` run of issue 30 with sixteen whs_sync2_1 at its design point and the `make check` run of issue 18 with the resolution sizing (27 sites).

| figure | whs_sync2r_1 on four inputs | design point | resolution sizing |
|---|---|---|---|
| die area | 6723.18 um2 (82.00 by 82.00 um) | 6664.27 um2 (81.64 by 81.64 um) | 7718.50 um2 (87.86 by 87.86 um) |
| core area | 6060.81 um2 | 6025.78 um2 | 6944.16 um2 |
| utilisation of the core | 42.4% | 43.4% | 42.5% |
| worst setup slack | 6.507 ns | 6.504 ns | 6.524 ns |
| worst hold slack | 0.349 ns | 0.372 ns | 0.352 ns |
| worst RESET_B slew at a whs_sync2r_1 | 0.432 ns (sync_14) | | |
| total wire length | 2364 um | 2349 um | 2567 um |
| nets with an antenna violation after routing | 0 | 0 | 0 |
| whs_schmittbuf_1, whs_sync2_1, whs_sync2r_1 | 16, 12, 4 | 16, 16, 0 | 16, 16, 0 |

rst_n now drives its 36 RESET_B pins, of 32 dfrtp_1 and four whs_sync2r_1, straight from the port: the flow logs RSZ-0085, because a whs_sync2r_1 with dont_touch is among its loads, so the resizer does not buffer it. The 0.432 ns slew therefore rests on the SDC's buf_4 driver and the wire, not on a reset tree, and it is judged at tt only, the flow's Liberty.

Every whs_ instance lies on its rows with its rails on rails of the same nets. signoff's routed check found the block using every cell as now drawn, with 2580 devices matching in LVS and no violation in Magic's or KLayout's DRC, in the `make check` run of issue 31 (2374 devices in issue 30, 2835 with the resolution sizing). It does not check the block's timing, antennas or density. The flow's steps took these times with the first drawing, also 18 sites wide.

| step | 2 cores, CI run on 9607e7d | 8 cores, local run |
|---|---|---|
| synthesis | 4.4 s | 3.4 s |
| floorplan | 5.5 s | 5.1 s |
| placement | 6.6 s | 5.8 s |
| clock tree | 3.9 s | 3.2 s |
| routing | 18.3 s | 11.9 s |
| finishing | 8.1 s | 7.3 s |
| in all | 46.9 s | 36.8 s |

With the resolution sizing, placement took 6.6 s in the 2-core CI run on commit 2253b08, and 44.9 s and 46.0 s in two local runs that shared the machine with characterisation (`make -j4`), as placement did at times before. In the `make` run of issue 30, which shared the 8-core machine with the sizing sweep, the steps took 13.5, 16.8, 67.7, 12.7, 49.3 and 21.7 s. doc/build.rst gives the 2-core run of the issue.

## Faults

Each `[[fault]]` in `signoff/whetsync.toml` is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff's faults check applies it to a copy of the project, runs the entry's narrow build there and expects the named check, or the entry's own command, to fail. A command must pass on a clean copy.

| fault | patch | build | must fail |
|---|---|---|---|
| the net between the two stages cut | `cut_stage_net.patch`, in the stitcher's crossing code | `make build/gds/whs_sync2_1.gds` | lvs of whs_sync2_1 |
| RESET_B and D swapped on whs_sync2r_1 | `swapped_reset_d.patch`, which exchanges the two pin labels in the half scripts | `make build/gds/whs_sync2r_1.gds` | lvs of whs_sync2r_1 |
| setup and hold exchanged in Liberty | `setup_hold_exchanged.patch`, in the Liberty writer | both Liberty files written again from `build/char` | the spec row `constraints_sync2_1_capture`, because signoff's arcs check does not simulate the synchronisers' setup and hold |
| tau halved in a datasheet | `tau_halved_datasheet.patch`, in the datasheet writer | none, the writer runs on the figure set in `tests/cases/datasheet` | the datasheet check on the same figure set, against the pages that the unpatched writer made from it, as the entry's command |
| the flow given no `keep_cells.tcl` | `unkept_cells.patch`, in `block/config.mk` | the flow again, `block/flow.sh build/block` | the routed check, which finds no whs_schmittbuf_1 in the block |

## Views

| view | path | state |
|---|---|---|
| CDL | `cells/CELL/CELL.cdl` | kept as source, never derived from layout |
| half netlists | `cells/CELL/halves.sp` | kept as source, for a double-height cell |
| GDS | `build/gds/CELL.gds` | built by `make`, not committed |
| LEF | `lef/CELL.lef`, `lef/whs_site.lef` | the cells' LEF committed and rebuilt by `make`, the site written once |
| Verilog | `verilog/CELL.v` | behavioural model kept as source, with its specify block written from the tt Liberty |
| Liberty | `lib/whetsync__tt_025C_1v80.lib`, `lib/whetsync__ss_100C_1v60.lib` | written from `build/char` and committed |
| datasheet | `docs/datasheets/CELL.md`, `docs/datasheets/CELL.svg` | written from the signoff run by `make check` and committed |

## Repository

| path | contents |
|---|---|
| whetsync/tech/ | the lclayout technology file |
| whetsync/layout/ | lclayout driver, post-pass, gdstk helpers, synchroniser stage, stitcher, Magic LEF script, build report |
| whetsync/cdl.py | CDL reader, which stops the build on a garbled netlist with its file and line |
| whetsync/char/ | ngspice runner, figure extraction, combinational and sequential jobs with the clear, recovery, removal and pulse width of a cell with a clear, constraint searches and sweeps, the clock pin's charge and the drivers' energy (`clockload.py`), the cross-checks, the comparison with dfxtp_1 |
| whetsync/views/ | Liberty and Verilog writers |
| whetsync/datasheet.py | datasheet writer and check |
| whetsync/block.py, whetsync/block_layout.tcl | the block's instance check and report |
| block/ | the block's RTL, flow configuration, SDC, flow script and the scripts that keep our cells |
| docs/datasheets/ | generated datasheets and their plots |
| whetsync/study/ | the Schmitt benches, the constraints bench, the metastability bench, the clock bench and the race bench that signoff runs, with their common plumbing (`bench.py`), the kit references that `make` measures with the metastability and clock code, the run record that every bench writes for the datasheets, the sizing sweep of whs_sync2_1 with the choice of its design point (`choice.py`), the split of the idle energy (`split.py`), and the study of the clear's placement and its runs at 15 corners (`clear.py`) |
| cells/CELL/ | CDL, half netlists and, where lclayout fails, the gdstk scripts |
| lef/, lib/, verilog/ | committed views |
| doc/build.rst, doc/layout.rst, doc/characterisation.rst | engineering notes: Build times, Cell layout and Characterisation method |
| doc/sizing.rst, doc/metastability.rst, doc/clock_energy.rst, doc/race.rst | the studies of whs_sync2_1 (see Studies of whs_sync2_1) |
| doc/clear.rst | the clear of whs_sync2r_1, with `doc/clear_loops.rst`, which `python -m whetsync.study.clear loops --rst` writes |
| doc/design_review.rst | the review table: each finding's failing case, severity, fix, and the test or run that covers it |
| doc/sizing_sync2.rst | the sizing sweep of whs_sync2_1 and the choice, written by `whetsync/study/sizing.py` from `doc/sizing_sync2.json` and `doc/sizing_sync2_choice.rst` |
| signoff/ | whetsync.toml, the locked whetsync.limits.toml, pending |
| tests/ | pytest, cases/ (test inputs), faults/ (patches that plant a deliberate bug) |
