# whetsync

whetsync is an add-on standard-cell library for SKY130 that abuts sky130_fd_sc_hd. It will hold double-height synchronisers, a metastability-hardened flop and Schmitt-input buffers, each with a CDL netlist, layout, LEF, Liberty from our own ngspice runs, a Verilog model and a datasheet.

Two cells are drawn so far. Both have their Liberty at tt and ss, a Verilog model with a specify block and a datasheet in `docs/datasheets/`, and both are placed and routed in the 16-input block of `block/`.

| cell | function | rows | site |
|---|---|---|---|
| whs_schmittbuf_1 | X = A with hysteresis, the six-transistor CMOS Schmitt trigger of Lecture 11 ("CMOS Schmitt Trigger") and an output inverter | 1 | unithd |
| whs_sync2_1 | Q follows D after two rising CLK edges, two transmission-gate master-slave stages with static feedback, the first stage's loops sized for resolution | 2 | whs_dbl |

## Setting up and testing

Two commands do all the set-up on a fresh machine, from the repository's root:

```
make         # sets up .venv, builds every layout and LEF, characterises, writes Liberty and Verilog, measures the kit references, builds the block and writes build/report.md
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

Every `make` step prints its time and `.ci/run` prints the total. `doc/build.rst` gives each step's time in clean-clone runs held to two cores by `taskset -c 0,1`, beside the plan's budget, the saving of each cut of issue 23 and the projection for the whole library. The last pair of runs took 578 s on commit 90bf2e8 and 551 s on commit 1464164, which has the cuts. whs_schmittbuf_1's figures in this README come from the run on commit bf8614a, which later datasheet checks found unchanged, and whs_sync2_1's from the `make check` runs of issues 18 and 23 on the 8-core machine, as each section says.

The specification, `signoff/whetsync.limits.toml`, is a copy of the locked one, and `signoff run` compares the two. When the lock changes it is copied again from the repository's root with `rsync -rl --exclude pending ../shared/lock/ .`.

Only a run of `signoff run signoff/whetsync.toml` whose last line is SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN means that every failing item is listed, with its reason, in `signoff/pending`, and CI passes on it. No release is made while `signoff/pending` holds a row.

## Layout

Cells are placed and routed by LibreCell's lclayout with our technology file `whetsync/tech/sky130_hd.py`, which describes one hd row (2.72 um high, gates on a 0.69 um pitch, li1 rails under 0.48 um met1 rails, pins on li1, the kit's layers and device names). `whetsync/layout/generate.py` drives lclayout with a committed placement file, and `whetsync/layout/postpass.py` meets the kit's end enclosures and minimum areas and then finishes the row with the same gdstk code as the drawn cells (`whetsync/layout/draw.py`: rails, well, implants, hvtp, npc, outline padded to whole 0.46 um sites, supply pins). The kit's layers and the row's rules are kept once, in `whetsync/kit.py`.

Where lclayout can't give a clean cell, a gdstk script `cells/CELL/draw.py` draws it with the helpers in `whetsync/layout/draw.py`, and its `REASON` goes into `build/report.md`.

| cell | drawn by | why |
|---|---|---|
| whs_schmittbuf_1 | gdstk | lclayout could not route it clean on one 0.34 um track grid shared by li1 and met1 (see below) |
| whs_sync2_1, lower half | gdstk | lclayout's own LVS refused its route of the half (see Double-height cells) |
| whs_sync2_1, upper half | gdstk | lclayout left met1 pads closer than m1.2 allows, and the post-pass could not mend them (see Double-height cells) |

whs_schmittbuf_1 is 3.22 um (7 sites) wide, 8.76 um2, against 3.76 um2 for buf_1, so its area stretch row is not met. It routes in li1 alone, with met1 only in the rails.

`make lclayout-trial CELL=whs_schmittbuf_1` repeats the lclayout attempt. With li1 and poly alone none of 20 placements routed, at 0.69 or 0.92 um gate pitch. With met1 it routes, but met1's mcon pads on adjacent 0.34 um tracks end 0.11 um apart (m1.2 asks 0.14 um), they can't be given the 0.06 um end enclosure of m1.5 in place, and when the technology file asks lclayout for 0.06 um pads its router leaves the input A in two pieces, each with its own pin, which lclayout's own LVS rejects. Met1 wires as wide as the pads, so that the router keeps the pads apart, gave the same split input at 0.23 um and no routed placement at 0.29 um. An inverter does go through lclayout and the post-pass, and a test builds it. The kit's KLayout deck found nothing on that inverter in one run during the foundation issue, and no Magic DRC or LVS was run on it.

## Double-height cells

A synchroniser is two rows high on the site whs_dbl (0.46 by 5.44 um, `lef/whs_site.lef`). The lower half is an hd row and the upper half is the same row mirrored about x, so VGND runs along both outer edges and both p rows share the VPWR rail in the middle.

| half | holds | GDS |
|---|---|---|
| lower | clock inverters (clk_n, clk_p) and the first stage, ending at q1 | `build/halves/CELL_lower.gds` |
| upper | the second stage and the output driver | `build/halves/CELL_upper.gds` |

- The half netlists are in `cells/CELL/halves.sp`. A net that the lower half gives out and the upper half takes in crosses between them (clk_n, clk_p and q1 in whs_sync2_1).
- Each crossing net has a feed-through column in both halves at the same x. The column is a site-wide strip with no p diffusion, and the net's li1 pin runs up it to 0.17 um below the VPWR li1 rail.
- `whetsync/layout/stitch.py` places the lower half at the origin and the upper half mirrored at y = 5.44 um. It cuts a gap in the middle li1 rail at each column, takes out the rail mcons there and runs each crossing on li1 through its gap, under the whole met1 rail. It stops when the halves differ in width, when a crossing net has no column in a half, when the columns differ in x, when a half GDS is missing or unreadable, or when a piece of the middle li1 rail is left with no mcon.
- The crossing nets keep their names as labels on the crossings, without pins. The middle rail carries the lower half's VPWR and VPB labels. VGND has a pin on each outer rail, and signoff joins the two pieces (`joined` in `signoff/whetsync.toml`).

Both halves of whs_sync2_1 are drawn by gdstk (`cells/whs_sync2_1/draw_lower.py` and `draw_upper.py`) from the stage helpers in `whetsync/layout/stage.py`. Every device is a 0.42 um finger, so the n and p rows are straight.

- The lower half places the phase drivers at the left, then the clk_n, clk_p and q1 columns, then the sized first stage mirrored in x, so that q1 leaves next to its column and D enters at the right edge.
- The upper half places the same three columns, the second stage from q1 and the output driver after it, so the clock buses and q1 stay as short as in either half alone.
- The n gates of the split columns are contacted on a low row under a met1 clk_n bus and the p gates on a high row under a met1 clk_p bus. In each latch, a poly run under the latch node's li1 joins the latch's two clk_n gates, one in each row.
- Each loop of the first stage has three inverter fingers and three data fingers on shared diffusion, after its one clock device. The fingers' gates are joined by a poly bar along the middle row. The stack nodes between the clock device and the data fingers are joined by met1 over the n row and over the p row, and the loop's two output columns by met1 over the p row.
- The loops' p-devices are pfet_01v8. The hvtp band is left off over each loop, from its clock device's gate to its last inverter's, 0.18 um clear of the gates on either side (hvtp.3 and hvtp.4), and every other p-device stays under hvtp.
- The clk_p driver has three p fingers. The second and third are on the p row alone, beyond the clk_p node, and take their gate from the first along the low poly run.
- The output driver has two fingers of 0.42 um in each row.

lclayout was tried on each half with `make lclayout-trial CELL=whs_sync2_1 HALF=lower` (or `upper`) during issue 3, and the logs were not kept. The times are from one run of each.

| half | lclayout time | where it stopped |
|---|---|---|
| lower | 486 s | lclayout's own LVS refused the route. A rerun with its debug log showed clk_p and D each in pieces, and with a 0.17 um y grid D was still split. |
| upper | 15.6 s | The route passed lclayout's LVS, but mcon pads on neighbouring 0.345 um tracks ended 0.115 um apart (m1.2 asks 0.14 um), and the post-pass found no room to extend met1 around one of them. |

Both times were taken on the 8-core work machine with other jobs running. lclayout 0.0.18 stops at the first placement that routes and judges it only afterwards, so asking for more candidates gave the same placements. In issue 18 both halves were tried again with the same command, the lower half on its sized netlist: it routed in 804 s and lclayout's own LVS again found that the netlists do not match. The upper half, whose netlist did not change, stopped in 5.7 s with no room to extend met1 around the cut at (0.690, 1.700) um. Both runs shared the 8-core machine with two CI runs.

| cell | width (um) | area (um2) | kit reference | area (um2) |
|---|---|---|---|---|
| whs_sync2_1 | 12.42 (27 sites) | 67.56 | two dfxtp_1 | 40.04 |

In `make check`, whs_sync2_1 passes signoff's drc, lvs, pex, lef, original and abutment checks. drc places it between the kit's tap cells, which `tap` in `signoff/whetsync.toml` names because whs_dbl is no kit site.

`build/report.md` gives the length and the extracted wiring capacitance of q1. The length is q1's li1 area over the 0.17 um li1 width plus its met1 area over the 0.23 um line width, followed from the labelled li1 through every mcon, because q1 joins its two output columns in the first stage's slave loop on met1. The capacitance is the sum of the capacitors on q1, to every other net, in the netlist that `signoff extract` writes.

LEF is written from the GDS by Magic (`whetsync/layout/write_lef.tcl`, driven by `whetsync/layout/lef.py`) with SITE unithd (whs_dbl for a double-height cell), CLASS CORE and SYMMETRY X Y, signal pins on li1, rails on met1 and all other li1 and met1 as obstructions. The writer stops and leaves no file when Magic fails or writes no MACRO of the cell. It judges nothing else, because signoff's lef check judges the LEF. `make` writes `build/lef/`, and `make update-views` copies it to the committed `lef/`, which signoff's rebuilt check holds to the fresh build.

## Characterisation

Liberty comes from our own ngspice runs (`whetsync/char/`) on the netlist that `signoff extract` writes into `build/extracted/`, which is the netlist that signoff's arcs check simulates again. The models are the kit's `libs.tech/combined/sky130.lib.spice`, at each corner of the specification.

| corner | process | VDD | temperature | Liberty |
|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | `lib/whetsync__tt_025C_1v80.lib` |
| ss | ss | 1.60 V | 100 C | `lib/whetsync__ss_100C_1v60.lib` |

- Each job is one ngspice process with one thread in its own folder, `build/char/CORNER/CELL/JOB/`. A process pool with one worker for each core that `nproc` gives runs them. A table is swept inside its process with `alterparam` and `reset`, so the models load once a job.
- A combinational cell has two jobs at each corner. The delay job runs 25 transients, one for each entry, and each transient holds a rising and a falling input edge. The pin job runs one transient for the input capacitance and one operating point for each input state.
- Records go to `build/char/CORNER/CELL.json`. `make` deletes a cell's records before it characterises, so nothing is carried over from an earlier run. `whetsync/views/liberty.py` reads only these records.
- The model header is the corner's section of `sky130.lib.spice` with its includes given directly. ngspice took about 9 s to load the models through `.lib` and about 1 s this way.

The tables follow hd. The input is a straight ramp whose 20% to 80% time is the slew, delays are taken at 50% of the swing and slews from 20% to 80%. An output edge is timed at its last 50% crossing in its window, and the output must end the window within 10% of its rail.

| figure | how |
|---|---|
| delay and slew | 5 input slews (0.01, 0.04, 0.15, 0.5 and 1.5 ns) by 5 loads (0.5, 2, 8, 30 and 120 fF) |
| internal energy | energy drawn from VPWR over each edge's window, less leakage, and less C VDD<sup>2</sup> of the load on a rising output |
| pin capacitance | charge delivered by the input source over a full edge, over the swing, at 0.04 ns and 0.5 fF, both edges |
| leakage | power from VPWR at an operating point for each input state |

The Verilog model's specify block is written by `whetsync/views/verilog.py` from the tt Liberty at 0.04 ns input slew and 8 fF, with a synchroniser's scalar setup and hold as signed `$setuphold` limits. The rest of `verilog/CELL.v` is kept as source and is not generated. The model of whs_sync2_1 follows hd: a plain two-stage body under `` `ifdef FUNCTIONAL ``, and otherwise a body clocked on the delayed copies of CLK and D that `$setuphold` drives, with a notifier that makes q1 unknown on a violation. Icarus Verilog, which signoff's logic check runs, copies the delayed signals and never fires a timing check, so that check exercises neither the unknown level nor the negative window. Yosys must read the model with `-DFUNCTIONAL`, because it leaves the delayed copies undriven. `make` writes both views under `build/`, and `make update-views` copies them to `lib/` and `verilog/`, which signoff's rebuilt check holds to the fresh build.

ngspice 45 sometimes stops a transient on its very last point with a timestep too small, when the time that it has summed ends a few hundred zeptoseconds short of the end time. The runner lets such a stop through only where the reported time is the end of that transient and its raw file reaches it. Any other error line, a missing raw file or a truncated one fails the job.

### Sequential cells

A synchroniser has three jobs at each corner.

| job | runs | figures |
|---|---|---|
| delay | 25 transients | CLK to Q delay, slew and internal energy, 5 clock slews by 5 loads; capacitance and energy of CLK and D |
| pin | 8 operating points | leakage in each state of CLK, D and Q, with the inner nets set to that state |
| constraint | about 125 | setup and hold of D for both data edges by search, and the full sweep of each |

- In each delay transient D stays high for two clock edges, so Q rises with D still high and falls with D low. signoff names these the slower side states of the two edges. A third long cycle in which nothing moves gives the clock's own energy.
- Q's internal energy is the energy of its cycle less that of the idle cycle, less C VDD<sup>2</sup> on a rising Q. It also holds the first stage's edge a cycle earlier, because every edge of Q has one, so a power tool that counts Q's edges counts the whole cell.
- D moves 0.5 ns before the next rising clock edge. At ss the clock's own current still flows then, so D's energy is taken less that of the same stretch of a low phase in which D stays.
- The CLK capacitance is charge over swing on the idle cycle, at 0.04 ns and 0.5 fF. D's is taken while the clock is low and the first stage's master is open, which is the larger of its two states.

Setup and hold follow Lecture 11 ("Characterizing Delays") and refer to the first stage. They are timed on clock-to-q1, because Q moves a whole cycle after q1 and shows no pushout until the first stage misses outright.

- The data-to-clock offset is one signed quantity, from D's 50% point to CLK's, positive where D moves first. One clock cycle loads q1 with the level opposite to the one that the capturing edge must give it, and the capturing cycle then runs at 250 MHz.
- A point is a failed capture where q1 ends that cycle more than 10% of VDD from the level it must reach. Clock-to-q1 runs to q1's last 50% crossing in the cycle, so a runt does not count.
- Setup is the offset at which clock-to-q1 has risen 5% above its least value. Hold is found the same way on the other side, where D moves after the clock and the old level must be kept, and it is minus that offset. The aperture of a data edge is the signed sum of its setup and hold.
- The curve of whs_sync2_1 is not monotonic far from the critical offset. Coming in from far, clock-to-q1 rises by up to 8 ps, falls to up to 2% below its far value some 20 to 50 ps before the knee, and only then rises steeply. Early data meets the first stage's slave feedback while the slow clock phases overlap, and late data arrives after that feedback has turned off. So the 5% rule takes the least value of the whole curve, and a job fails where the curve falls by more than 0.1 ps between that least point and the critical offset. A hump before the least point is accepted.
- Each constraint is found by a false-position search (`whetsync/char/constraint.py`). The delay at 0.8 ns on the working side first stands in for the least value. A scan of six offsets, 6 to 192 ps on the working side of the first result, then finds the dip, and the search goes on against the least delay that any of its points shows. Setup is searched from the clock edge, and hold from the setup of the same data edge, its neighbour across the critical offset.
- Every search and sweep of a constraint job runs in one ngspice session (`CaptureSession` in `whetsync/char/sequential.py`), driven through a pipe as the metastability bench is, so the models and the netlist are read once a job. The data levels and the offset are deck parameters, set by `alterparam` before each `reset`. Each batch removes its raw files before it runs, and a failed batch leaves no plot and no raw file behind. Until issue 23 every search point was its own ngspice process, and the session gives the same figures to the last bit on whs_sync2_1 at both corners.
- A search takes 13 to 25 runs, not the 6 that the plan budgets. The scan costs six, and a start on the wrong side of the target costs about four to bracket it.
- dfxtp_1's searches go on from the same points to the 10% pushout of its Liberty's `violation_delay_degrade_pct`, with 12 more runs allowed for it. `build/char/kitpair.md` sets both of our figures beside the kit's tables.
- The full sweep runs all four curves at the one entry, 12 offsets each, as the second simulation of every constraint. Its points lie around the searched figure, and `build/char/crosscheck.txt` holds both figures, which must agree within 2 ps.
- D only ever takes asynchronous data, so STA never uses the slew dependence of its constraints. Setup and hold are scalars found at the block's slews, 0.15 ns on CLK and 0.04 ns on D, and the comment above them in the Liberty says that they refer to the first stage.

A two-stage cell has two state variables, one more than a Liberty `ff` group holds. Both forms were tried on whs_sync2_1 with the same tables, in a scratch copy of the project.

| form | OpenSTA | Yosys `read_liberty -lib` | signoff logic | signoff arcs |
|---|---|---|---|---|
| `ff` with next_state D, the latency in Verilog alone | reads it | reads it | fails: 13 of 23 steps differ, because Q moves an edge earlier than the cell's | sees no Q edge within one clock edge, so every delay and constraint fails |
| statetable of IQ1 and IQ2, Q from IQ2 | reads it with no warning, and times CLK to Q as a register's clock-to-Q arc with setup and hold checks on D | reads it | passes, with the start state below | simulates delays, slews, capacitance, energy and leakage, but not setup and hold |

We use the statetable. The cell has no reset, so signoff's logic and arcs checks need a power-up state, and `start` in `signoff/whetsync.toml` puts both stages at 0 through the extracted nets q1, s1, s2 and s2_b.

signoff's arcs check does not simulate the setup and hold of whs_sync2_1 ("not simulated, since no allowed input sequence shows them"), because it looks at Q one edge after the capture. The bench `constraints_sync2_1` (`whetsync/study/constraints.py`) stands in. At each corner it reads setup and hold from that corner's Liberty and simulates q1 on the netlist that signoff hands it, at the far offset, at each limit and 30% short of it (moved towards failure by 30% of its size, whatever its sign). q1 must capture at every limit, and 30% short it must miss or be pushed out more than 5% above its far value. Its two rows, `constraints_sync2_1_capture` and `constraints_sync2_1_disturbed`, are the project's own, and the pending row `tool:arcs:whs_sync2_1/constraints` keeps the gap in sight.

The pin capacitance and the energy integration are also checked by a second method in `whetsync/char/crosscheck.py`, which `make` runs into `build/char/crosscheck.txt` and which fails the build when a limit is passed.

| figure | second method | limit |
|---|---|---|
| pin capacitance of A | an estimate from the CDL: C<sub>ox</sub> W L plus both overlaps (cgso, cgdo) of every gate on A, with the model cards' values, plus the extracted wiring capacitance on A | 25% |
| energy per cycle | the kit's inv_1, extracted by `signoff extract`, through one 100 MHz cycle into an ideal 100 fF and unloaded, by the same deck and integration code. The loaded cycle must equal C VDD<sup>2</sup> plus the unloaded one. | 5% |
| setup and hold of a synchroniser | the full sweep of each curve at the same entry | 2 ps |

In the CI run named above the pin capacitance was 3.854 fF by charge over swing and 4.122 fF by the estimate (-6.5%). The inverter took 331.12 fJ a cycle into 100 fF against 324.00 fJ plus 5.68 fJ unloaded (+0.4%).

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

The figures are those of the CI run named in "Setting up and testing". The kit's dfxtp_1 comes from its own Liberty, interpolated linearly, and a synchroniser replaces two of them.

| figure | tt | ss | dfxtp_1 at tt |
|---|---|---|---|
| CLK to Q delay, rise and fall, at 0.04 ns and 8 fF (ns) | 0.427, 0.444 | 0.738, 0.792 | 0.332, 0.311 |
| Q slew, rise and fall, at 0.04 ns and 8 fF (ns) | 0.136, 0.110 | 0.222, 0.185 | 0.088, 0.049 |
| CLK capacitance (fF) | 1.61 | 1.57 | 1.79 |
| D capacitance, rise and fall, CLK low (fF) | 8.16, 8.19 | 7.88, 8.22 | 1.67, 1.68 |
| clock energy with nothing else moving, rise and fall, at 0.04 ns (fJ) | 34.5, 46.3 | 27.3, 36.5 | |
| leakage, least and greatest of 8 states (pW) | 178.9, 244.4 | 789.6, 1165.6 | 8.0, 9.2 |
| ngspice runs | 146 | 162 | |

Setup, hold and aperture are those of the first stage, from `build/char/kitpair.md`. dfxtp_1 is also run through the same searches at tt, on the netlist that `signoff extract` writes from the kit's layout, at our 5% pushout and at the 10% of its own Liberty (violation_delay_degrade_pct). The 10% column is the characteriser against a table that we did not make.

| figure (ps) | tt | ss | dfxtp_1 at tt, our searches at 5% | the same at 10% | dfxtp_1 at tt, kit Liberty |
|---|---|---|---|---|---|
| setup, D rising | -63.0 | -43.1 | 53.4 | 40.9 | 37.9 |
| setup, D falling | 10.4 | 95.1 | 91.5 | 81.8 | 83.8 |
| hold, D rising | 123.5 | 159.5 | -9.5 | -11.4 | -16.4 |
| hold, D falling | 20.8 | 89.2 | 12.3 | -6.0 | -27.8 |
| aperture, D rising | 60.5 | 116.4 | 44.0 | 29.5 | 21.5 |
| aperture, D falling | 31.2 | 184.3 | 103.8 | 75.9 | 56.0 |
| offset of least D-to-q1, D rising | -60.0 | -40.1 | 50.4 | | |

At 10% our searches lie within 5 ps of the kit's table for three of the four figures. Hold of D falling is 21.8 ps larger than the kit's. The kit's table is interpolated there between 0.01 and 0.5 ns on both slews, and at the kit's own entry for 0.01 ns on both, where nothing is interpolated, a one-off run of the same searches gave -33.6 ps against the kit's -46.8 ps, 13.2 ps apart. So about 9 ps of the difference is probably the interpolation, and the rest the netlist and the simulator, because the kit's timing groups carry `sim_opt : "runlvl=5 accurate=1"`, options of another simulator, and we have neither its netlist nor its simulator. The same one-off run put setup of D rising 21.3 ps and setup of D falling 11.0 ps above the kit's entry. The full sweep at the same entry, read at 10% above its least value, gave 41.16 ps for setup of D rising against the search's 40.94 ps.

The figures are those of the sized cell (see Sizing of the first stage). The clk_p driver's three p fingers close the first stage earlier than at the first drawing, so a rising D is now captured when it comes up to 63 ps after CLK (124 ps before), and an old low level is kept when D rises 124 ps or more after CLK (171 ps before). The least clock-to-q1 of the constraint searches at tt is 382 ps for a rising q1 and 368 ps for a falling one, against 508 ps and 338 ps at the first drawing. CLK to Q at 0.04 ns and 8 fF is 0.427 ns rising and 0.444 ns falling, 95 ps and 133 ps slower than dfxtp_1. D is now 8.2 fF, because it drives the master's three inverter fingers through the transmission gate, against 1.67 fF for dfxtp_1, and the pfet_01v8 devices of the loops double the leakage at tt and raise it about tenfold at ss. signoff's liberty, logic and arcs checks pass at both corners, apart from setup and hold, which the constraints bench stands in for.

The constraint searches may take 32 runs each (24 before). The hold of D falling at ss took 25 runs on the sized cell, because its clock-to-q1 rises by 30 ps over the last 6 ps before the critical offset and the false-position chord creeps in from one side. The search still stops at the same 0.5 ps bracket, and the full sweep agrees with each searched constraint within 0.04 ps (`build/char/crosscheck.txt`).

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

## Sizing of the first stage

whs_sync2_1's first stage resolves a metastable sample in its master loop (m1, m1_b) through the high phase and in its slave loop (s1, q1) through the low phase. At its first drawing every device was 0.42 um and hvt, and the slower loop's tau was 126.9% of two dfxtp_1's at tt. The loops were sized from a sweep with `python -m whetsync.study.sizing run doc/sizing_sync2.json` (`whetsync/study/sizing.py`), which writes the CDL's loop devices and clk_p driver as n and p fingers of 0.42 um, adds the wiring capacitors of the drawn cell's extraction and runs each point through the metastability bench's and the clock bench's own code at one corner, one point a worker and one thread a point. `python -m whetsync.study.sizing table doc/sizing_sync2.json` writes the sweep's table and our reasons (`doc/sizing_sync2_choice.rst`) into `doc/sizing_sync2.rst`.

| group | devices | fingers, n/p | p-device |
|---|---|---|---|
| master loop, inverter | MMN1mi, MMP1mi | 3/3 | pfet_01v8 |
| master loop, feedback data | MMN1md, MMP1md | 3/3 | pfet_01v8 |
| master loop, feedback clock | MMN1mc, MMP1mc | 1/1 | pfet_01v8 |
| slave loop, inverter | MMN1si, MMP1si | 3/3 | pfet_01v8 |
| slave loop, feedback data | MMN1sd, MMP1sd | 3/3 | pfet_01v8 |
| slave loop, feedback clock | MMN1sc, MMP1sc | 1/1 | pfet_01v8 |
| clk_p driver | MMNck2, MMPck2 | 1/3 | pfet_01v8_hvt |
| everything else | | 1/1 | pfet_01v8_hvt |

The issue's targets against two dfxtp_1, on the extracted cell in the `make check` run of issue 18:

| target | tt | ss | met |
|---|---|---|---|
| tau from the slope, at most 50% | 50.05% | 41.8% | at ss only |
| slower loop (the spec row, at most 100%) | 54.2% | 39.5% | 50% at ss only, 100% at both |
| isolated master loop within 25% of the slope | 5.5% | 2.5% | yes |
| clock pin capacitance, at most 45% | 39.6% | 39.3% | yes |
| idle energy, at most 85% | 95.9% | 95.3% | no |
| area, at most 40.04 um2 | 67.56 um2 | | no |

- **tau at tt.** The slope's tau is 35.44 ps against 35.40 ps, and the slave loop's 38.39 ps. The sweep, with the drawn cell's wiring, put the drawn point at 36.34 ps and 38.91 ps, within 2.6% of the extracted cell. A fourth finger was not drawn, because the sweep's point with four fingers on every loop device did not converge and area was already far over.
- **Idle energy.** The wiring of the 27-site cell costs about 7 fJ a cycle by itself: the one-finger point takes 73.75 fJ in the sweep with the drawn cell's wiring, against 66.4 fJ with the first drawing's wiring in our first sweep. The clk_p driver's three p fingers cost 4.3 fJ more (74.07 fJ with one). The sweep gave the drawn point 78.33 fJ against 78.99 fJ extracted. Fewer clk_p fingers lower the energy but left the drawn cell's clock-to-q1 curve at ss with a 0.37 ps dip that the characteriser refuses (see `doc/sizing_sync2.rst`).
- **Area.** We drew one arrangement and worked the others out on paper from the drawing's rules, without drawing them:
  - The three feed-through columns stay. Putting q1's crossing on its own output column, or the clocks' on the phase drivers' outputs, would save up to three sites, but the stitcher and the plan ask for a site-wide column with no p diffusion, and 24 sites would still be 60.06 um2.
  - Taller devices in place of fingers do not fit. A 0.84 um p row moves the p gates' contact row down to 1.33 um, where the middle row (1.37 um) already lies, so the channel no longer holds its three rows of gate contacts and buses (clk_n, the middle row and clk_p).
  - The upper half is drawn to follow the lower's columns, so the clock buses and q1 are no longer than the first stage needs. With the old order of the upper half (output driver, columns, second stage), both clock buses would run about 3.5 um further across it. The width is set by the lower half alone: 3.89 um of phase drivers and columns, 7.82 um of first stage and 0.26 um of edge, 27 sites.
  - The area row is a stretch row of the specification, so it is reported and gates nothing.

MTBF at 100 MHz with 10 MHz of data is 2.7e101 years at tt and 2.4e44 years at ss, against 2.2e48 and 8.8e10 years for two dfxtp_1 (see Metastability study).

## Metastability study

The bench `meta_sync2_1` (`whetsync/study/meta.py`) is a `[[bench]]` of `signoff/whetsync.toml`, so only `signoff run` starts it, at each corner on signoff's extracted netlist. `make` runs the same code once a corner on two chained sky130_fd_sc_hd__dfxtp_1 from the netlist that `signoff extract` writes from the kit's layout, into `build/study/dfxtp_1_CORNER.json`. The bench reads that file and fails when it is missing or was made at another corner, process, VDD or temperature. It follows Lecture 11 ("Metastability", "Synchronizers").

Each subject runs in one ngspice process with one thread, driven through a pipe so that the models are read once and each run is decided from the one before. The process holds three circuits, because `.ic` cannot be changed between runs: the capture, the master loop and the slave loop.

1. **Capture.** The clock and data edges and the load are those of the constraint search (CLK 0.15 ns, D 0.04 ns, 2 fF on Q), so the characteriser's critical offset holds. D rises as a tanh with the same 20% to 80% time, which puts no breakpoint into a run that moves with the offset. A run starts from an operating point with CLK and D low and every loop at its level, and stops as soon as q1 passes 95% of VDD (captured) or the master loop's first net is back within 5% of its old rail after both edges (missed). A run that does neither in 10 ns fails.
2. **Critical offset.** Bisection starts from the characteriser's points of D rising on the setup side: the greatest offset that misses below the least that captures (for dfxtp_1 at ss, which is not characterised, 100 ps about its tt bracket). It runs at ordinary tolerances down to 100 fs. Then both ends are run at tight tolerances and the bracket is widened by its own width, up to six times, until they resolve to opposite rails (review S2), and the bisection goes on below 1e-19 s, a tenth of the fit's smallest offset.
3. **Slope.** Clock-to-q1 is run at three offsets a decade from 10 ps down to 1e-18 s past the critical offset. A point that resolves to the other side, and every point below it, is left out as under the solver's floor. From the smallest offset up, each point is run again ten times tighter until one moves by less than 1%, and the points below it are left out (review L3). The fit is a least-squares line of clock-to-q1 against the natural log of the offset over the deepest two decades that are left, and the bench fails when the local slopes of those two decades differ by more than 5% of the deeper one (review T1). Tau is minus the slope. The window in which a run is still unresolved at time t is 2 exp((intercept - t) / tau), both sides of the critical offset counted alike, so T0 = 2 exp(intercept / tau).
4. **Isolated loops.** The master loop (m1 and m1_b, or a_466_413 and a_634_159 in dfxtp_1) with CLK held high and the slave loop (s1 and q1, or a_891_413 and a_1059_315) with CLK held low each start from `.ic` on their first net. Its value is bisected between 0.2 and 0.8 of VDD to the balance point, with the same tolerances, reruns and fit, at three values a decade from 1 mV down to 0.1 uV past it, each run timed to 10% from the rail (review L3). The offset is that of the first net, which `.ic` holds at the operating point. The second net follows through its inverter, so near the balance point the difference of the two moves in proportion and the slope is the same.
5. **MTBF.** MTBF = Tc e^E / (N T0), Lecture 11 ("Synchronizers"), with Tc = 10 ns at 50% duty and N = 10 MHz. E = T_high / tau + (T_low - t_setup) / tau_slave: the high phase resolves in the master loop at the slope's tau, the low phase in the slave loop, less the setup of the next stage (review S1). t_setup is the greater of the two data edges' setup of the corner's Liberty, ours for whs_sync2_1 (its first stage, which the second repeats) and the kit's for dfxtp_1 at CLK 0.15 ns and D 0.04 ns.
6. **Figures.** tau_ps and ref_tau_ps are the slower of the slope's tau and the slave loop's, which tau_vs_ref_pct compares. tau_agreement_pct compares the slope's tau with the isolated master loop's (tau_pair_ps). The bench also prints tau_slope_ps, tau_slave_ps, t0_ps, the exponent, mtbf_years and the reference's figures, and the local tau of every decade.

| tolerances | reltol | vntol | chgtol | step | trtol | itl1 |
|---|---|---|---|---|---|---|
| ordinary, which rail wins | 1e-3 | 1 uV | 1e-14 C | 3 ps | 7 | 100 |
| tight, the rest of the bisection and the points | 1e-7 | 10 pV | 1e-19 C | 1 ps | 1e6 | 1000 |
| rerun of the smallest points | 1e-8 | 1 pV | 1e-20 C | 1 ps | 1e6 | 1000 |

The tight trtol is so large that the step is never cut for truncation error, so the tight runs share their time points. The reasons, each from a trial at tt in this work:

- With ngspice's own step control the runs' time points differed with the offset, and below about 2e-17 s (reltol 1e-6) or 5e-18 s (1e-7) runs resolved to either side in no order. On the fixed grid the curve was smooth down to 1e-18 s.
- On the fixed grid the critical offset moved by 4.3e-18 s from reltol 1e-6 to 1e-7, and by 1e-19 s from 1e-7 to 1e-8, so the tight runs take 1e-7.
- The rerun keeps the 1 ps step. A step of 0.1 ps moves the critical offset by 0.31 fs by itself, which would leave out every point below about 30 fs for a shift that does not touch the slope. abstol keeps ngspice's 1 pA: a tenth of it with a 0.1 ps step stopped ngspice with a timestep too small at the clock edge.
- The points above the fitted decades only show the bend, and the plan had them at ordinary tolerances to save time. Run so in issue 23, the point 10 fs past the critical offset resolved to the other rail on whs_sync2_1 and dfxtp_1 at both corners, because the ordinary critical offset lies more than 10 fs further out, and the top decade's local tau moved by up to 1.08%. The saving was about 4% of a bench, so every point stays tight (`doc/build.rst`).
- At reltol 1e-8 ngspice found no operating point within 100 iterations, and did within 1000.

The figures below are those of the sized cell, from the `make check` run of issue 18 on the 8-core machine, and the minutes are that run's. A subject takes one ngspice process with one thread at each corner.

| figure | whs_sync2_1 tt | dfxtp_1 pair tt | whs_sync2_1 ss | dfxtp_1 pair ss |
|---|---|---|---|---|
| tau from the slope (ps) | 35.44 | 70.80 | 69.15 | 165.45 |
| tau of the isolated master loop (ps) | 37.48 | 72.39 | 70.90 | 168.55 |
| tau of the isolated slave loop (ps) | 38.39 | 68.30 | 73.85 | 186.86 |
| slower of the slope's and the slave's (ps) | 38.39 | 70.80 | 73.85 | 186.86 |
| T0 (ps) | 624605 | 1257 | 237216 | 567.2 |
| exponent of the MTBF | 271.08 | 142.60 | 138.73 | 55.72 |
| MTBF at 100 MHz and 10 MHz of data (years) | 2.7e101 | 2.2e48 | 2.4e44 | 8.8e10 |
| critical offset, D rising (ps) | -84.25 | 22.02 | -114.11 | 59.41 |
| ngspice runs | 145 | 145 | 153 | 148 |
| minutes | 0.98 | 0.68 | 1.22 | 1.02 |

tau_vs_ref_pct is 54.2% at tt and 39.5% at ss against at most 100%, so the row passes. At the first drawing, with every device 0.42 um and hvt, it was 126.9% and 142.5%. On the slope alone the cell is 50.05% and 41.8% of the pair. tau_agreement_pct is 5.5% at tt and 2.5% at ss against at most 25%.

The local tau of each decade shows the bend that the fit must be clear of. The fit takes the deepest two decades that pass their reruns: 1e-18 to 1e-16 s for whs_sync2_1 at tt, 1e-17 to 1e-15 s at ss, where its points from 1e-18 to 4.64e-18 s moved 1.2% to 3.6% in their reruns, and 2.15e-18 to 2.15e-16 s for dfxtp_1, whose 1e-18 s point moved 1.08% at tt and 2.01% at ss in its rerun.

| decade (s) | whs_sync2_1 tt | dfxtp_1 tt | whs_sync2_1 ss | dfxtp_1 ss |
|---|---|---|---|---|
| 1e-11 to 1e-12 | 26.86 | 34.68 | 58.27 | 117.63 |
| 1e-12 to 1e-13 | 29.43 | 66.96 | 63.70 | 161.01 |
| 1e-13 to 1e-14 | 32.66 | 68.98 | 66.76 | 164.44 |
| 1e-14 to 1e-15 | 34.38 | 69.99 | 68.18 | 165.79 |
| 1e-15 to 1e-16 | 35.10 | 70.44 | 68.91 | 166.00 |
| 1e-16 to 1e-17 | 35.34 | 70.73 | 69.38 | 165.81 |
| 1e-17 to 1e-18 | 35.56 | 71.21 | 70.16 | 163.28 |

T0 is large and moves with the corner because the fit's line is carried back from 1e-18 s, past the bend, to the clock edge. The sized cell's local tau rises from 26.9 ps at 10 ps to 35.6 ps at 1e-18 s, and its T0 is about 600 ns at tt, which the exponent of 271 outweighs. The isolated loops run from 1 mV to 0.1 uV, where their local tau stays within 2% from decade to decade.

A subject costs 31 to 35 bisection runs, 22 points and one or two reruns for the slope, and 45 runs for each loop, not the 33 runs that the plan expected, because the fit reaches 1e-18 s and the loops have their own bisections.

## Clock load and energy

The bench `clock_sync2_1` (`whetsync/study/clock.py`) is a `[[bench]]` of `signoff/whetsync.toml`, and `make` runs the same code once a corner on two chained sky130_fd_sc_hd__dfxtp_1 into `build/study/clock_dfxtp_1_CORNER.json`, which the bench reads as the metastability bench reads its reference. Each subject runs three transients in one ngspice process with one thread: D held low, D held high and D toggling, each over 11 cycles of a 100 MHz clock at 50% duty with 0.15 ns edges and 2 fF on Q. D moves a quarter period after each rising clock edge with a 0.04 ns edge.

- The clock pin capacitance is the charge from the clock source over each rising and each falling edge of the last 8 cycles of the D-low run, over the swing, averaged over rise and fall. For the pair it is the charge into both CLK pins.
- The energy a cycle is the charge from VPWR over the last 8 cycles times VDD, over 8. The idle figure is the mean of the D-low and D-high runs.
- Until issue 23 the bench ran 5 cycles to settle and measured 20. `python -m whetsync.study.clock lengths` runs both lengths on a synchroniser and on its kit pair at both corners, and the shorter one was taken because no figure moved by more than 0.046% (`doc/build.rst` holds the table). A new synchroniser is run at both lengths before its bench uses the shorter one.
- The bench fails when Q leaves its rail by more than 10% of VDD in an idle run, or when Q does not rise and fall once in each pair of cycles of the toggling run.
- The energy of the clock and data drivers is not in the figure. It follows from the pin capacitances, and D of whs_sync2_1 (8.2 fF at tt) goes straight into a transmission gate, where D of dfxtp_1 has 1.68 fF in the kit's Liberty.

The largest time step is 30 ps. Halving it moved no figure of either subject by more than 0.3% at tt and 0.08% at ss. Halving 35 ps moved the pair's toggling energy by 0.66%, and at 20 ps ngspice stopped both subjects with a timestep too small on a clock edge, so a new step must be tried on both subjects at both corners.

The crosscheck (`build/char/crosscheck.txt`) runs the bench's capacitance code on whs_sync2_1 at tt and compares it with the gate-area estimate of the one clock inverter that CLK drives, plus the extracted wiring on CLK. It must agree within 25%.

| figure | whs_sync2_1 tt | dfxtp_1 pair tt | whs_sync2_1 ss | dfxtp_1 pair ss |
|---|---|---|---|---|
| clock pin capacitance (fF) | 1.614 | 4.076 | 1.568 | 3.986 |
| energy a cycle, D low (fJ) | 80.09 | 82.32 | 63.44 | 65.62 |
| energy a cycle, D high (fJ) | 77.94 | 82.40 | 61.68 | 65.67 |
| energy a cycle, D idle (fJ) | 79.01 | 82.36 | 62.56 | 65.64 |
| energy a cycle, D toggling (fJ) | 163.88 | 165.94 | 129.52 | 130.86 |

The figures are those of the sized cell at 8 cycles after 3, from the `make check` run of issue 23 on the 8-core machine. Against the pair the cell's clock pin is 39.6% at tt and 39.3% at ss, its idle energy 95.9% and 95.3%, and its toggling energy 98.8% and 99.0%, so the three rows pass at both corners against at most 100%, the energy rows with little margin. At the first drawing the idle energy was 81.8% and the toggling energy 78.6% at tt. The crosscheck gave 1.614 fF against an estimate of 1.683 fF, -4.1%. The kit's Liberty gives dfxtp_1's CLK 1.794 fF, so 3.588 fF for the pair against the 4.076 fF measured here. That comparison is not a check.

## Internal race

Stage 2's input gate of whs_sync2_1 (q1 to m2) is open while CLK is low and closes on the rising edge on which the first stage's slave opens and q1 takes the new level. If q1 moved before the gate had closed, m2 would take the new level and Q would follow D one edge early. The bench `race_sync2_1` (`whetsync/study/race.py`) simulates that edge on the netlist that signoff hands it, with its own model sections: ff at 1.95 V and fs and sf at 1.80 V, each at -40 and 125 C, with CLK slews of 50 ps, 400 ps and 1.5 ns and D rising and falling, 36 runs in all. signoff's corner does not bear on it, so the bench has `no_corners` and its rows run it once, at tt.

- Both stages start at the old level through .ic on the loop nets. D moves a whole period before the capturing edge, so q1 moves at its least clock-to-q1. The clock runs at 100 MHz, and Q carries 2 fF.
- m2 must move less than 10% of VDD towards the new level from the foot of the capturing ramp to the foot of the next falling ramp. Q must stay within 10% of VDD of its old level up to the next edge's 50% point and must be at the new level half a period later.
- m2 is judged towards the new level alone, because the capturing edge pulls m2 down whatever level it holds, and a move past the old rail takes nothing from the margin.

| figure | sized cell | first drawing |
|---|---|---|
| largest move of m2, at most 10% of VDD | 7.206% (sf, -40 C, 50 ps, D falling) | 9.349% (the same run) |
| largest at ff and fs | 5.621%, 4.676% (-40 C, 50 ps, D falling) | 8.012%, 6.762% |
| runs with Q early, runs with Q missing | 0, 0 | 0, 0 |

The sized cell's figures are from the `make check` run of issue 18, and the first drawing's from a signoff run of the same bench before the resizing. The least margin, 2.79% of VDD, is the clock's kick on m2 through the closing gate 140 ps into the edge, while q1 leaves its old level only 352 ps into it, when m2 is back within 0.004% of its rail. The kick is smaller than at the first drawing (9.3%), where clk_p lagged clk_n more, but we have not separated the clk_p driver's share of that from the other changes. The largest time step is 2.5 ps, which moved no peak by more than 0.006% of VDD against 1 ps. The bench took 0.45 minutes inside `signoff run` on the 8-core machine.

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

`block/` holds a 16-input block that puts every row cell of the library into a real layout. Each input passes through a whs_schmittbuf_1 (`schmitt_00` to `schmitt_15`) and a whs_sync2_1 (`sync_00` to `sync_15`), and a 16-bit counter of kit flops counts the clock cycles in which any synchronised input rose. A rise is the synchronised level against a kit flop that holds it one cycle later.

| port | direction | function |
|---|---|---|
| clk | input | 100 MHz clock |
| rst_n | input | clears the counter and the rise flops, asserted low |
| in[15:0] | input | asynchronous inputs |
| count[15:0] | output | cycles in which any input rose |

rst_n goes straight to the flops until whs_rstsync2_1 is built. The cells are instantiated by name in `block/whetsync_block.v`.

`make` builds the block with OpenROAD-flow-scripts on sky130hd from `block/config.mk`, which adds the committed LEF of every cell, `lef/whs_site.lef`, the typical Liberty and the built GDS, and makes the double-height rows with ADDITIONAL_SITES = whs_dbl. `block/flow.sh` runs the flow's steps one by one into `build/block/`, prints each step's time, and stops on a failed step with its name and the last lines of its log. The flow's own `make lvs` fails as installed and is not used, because signoff's routed check runs DRC and LVS on the block.

The SDC (`block/constraint.sdc`) gives a 10 ns clock with 0.1 ns uncertainty, 2 ns input and output delays, buf_4 drivers and 10 fF loads. The sixteen data inputs have no timing relation to clk, and each meets it only at the first stage of its synchroniser, so the paths from `in[*]` to each synchroniser's D are false paths.

### Keeping our cells

The flow must keep every whs_ instance as the RTL has it (review O4).

- Every whs_ cell is in DONT_USE_CELLS, so neither synthesis nor the resizer picks one.
- `block/keep_cells.tcl`, sourced before floorplanning, sets dont_touch on every whs_ instance. The probe runs named here were made on scratch copies of the block before it was committed. In the one without this script, global placement's `remove_buffers` took out all 16 whs_schmittbuf_1, whose Liberty function is a plain buffer's, and each synchroniser took its input port directly. The synchronisers were not swapped in that run.
- The same script connects the supplies before it sets dont_touch. `global_connect` skips an instance with dont_touch (ODB-0383), and in a probe run without those lines the PDN step skipped all 32 instances, their supplies stayed open in the database, and signoff's LVS of the block failed.
- The clock tree builder stops with ODB-0370 where it must reconnect the CLK pin of an instance with dont_touch (sync_15 in a probe run). `block/cts_open.tcl` lifts dont_touch from the whs_ instances that have a CLK pin, and `block/cts_close.tcl` sets it again after the tree and then runs the timing repair that the flow's CTS step skips (SKIP_CTS_REPAIR_TIMING), so that no repair sees a synchroniser without it.
- dont_touch also keeps port buffers off the data inputs, because `buffer_ports` skips an input whose load has it (RSZ-0085). Each whs_schmittbuf_1 is the first cell from its input, and only rst_n gets a kit input buffer.

The instance check, `python -m whetsync.block instances`, runs after the flow in `make`. It reads the whs_ instances of the RTL and the routed netlist `build/block/6_final.v`, and fails unless each instance is there by name and master with every pin except CLK on the RTL's net, CLK on a net, and no whs_ instance added. So a kit buffer put in front of a Schmitt buffer fails it too. On the probe run without `keep_cells.tcl` it failed on the 16 missing Schmitt buffers and on the 16 D pins moved to the inputs. The fault unkept_cells removes `keep_cells.tcl` from the flow in every `signoff run`, where the routed check must fail on whs_schmittbuf_1.

### Block report

The second part of `build/report.md` is the block report, written by `python -m whetsync.block report` from the flow's metrics and from `whetsync/block_layout.tcl`, which lists the routed block's rows and whs_ instances and runs OpenSTA on the flow's own parasitics. The report fails when OpenSTA's worst slacks differ from the flow's by more than 1 ps, or the die or core area from the flow's metrics by more than 0.01 um2 from the database's. It also fails when a whs_ instance is turned, lies off its rows, or has a VGND or VPWR rail against a rail of the other net. A single-height cell on an R0 row must be R0 or MY and on an MX row MX or R180. A double-height cell must start on an R0 row, in any of the four.

The figures of the `make check` run of issue 18 on the 8-core machine, at tt, with the sized whs_sync2_1 (27 sites wide). The block before the sizing is given beside them, from the clean-clone CI run on commit 9607e7d.

| figure | sized cell | before |
|---|---|---|
| die area | 7718.50 um2 (87.86 by 87.86 um) | 6664.27 um2 (81.64 by 81.64 um) |
| core area | 6944.16 um2 | 6025.78 um2 |
| utilisation of the core | 42.5% | 43.4% |
| worst setup slack | 6.524 ns | 6.548 ns |
| worst hold slack | 0.352 ns | 0.386 ns |
| total wire length | 2567 um | 2536 um |
| nets with an antenna violation after routing | 0 | 0 |
| whs_schmittbuf_1, whs_sync2_1 | 16 each | 16 each |

Every whs_ instance lies on its rows with its rails on rails of the same nets. signoff's routed check found the block using both cells as now drawn, 2835 devices matching in LVS (2634 before the sizing) and no violation in Magic's or KLayout's DRC. It does not check the block's timing, antennas or density. The flow's steps took these times before the sizing.

| step | 2 cores, CI run on 9607e7d | 8 cores, local run |
|---|---|---|
| synthesis | 4.4 s | 3.4 s |
| floorplan | 5.5 s | 5.1 s |
| placement | 6.6 s | 5.8 s |
| clock tree | 3.9 s | 3.2 s |
| routing | 18.3 s | 11.9 s |
| finishing | 8.1 s | 7.3 s |
| in all | 46.9 s | 36.8 s |

With the sized whs_sync2_1, placement took 6.6 s in the 2-core CI run on commit 2253b08. It took 44.9 s and 46.0 s in two local runs that shared the machine with characterisation (`make -j4`), as placement did at times before the sizing.

## Faults

Each `[[fault]]` in `signoff/whetsync.toml` is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff's faults check applies it to a copy of the project, runs the entry's narrow build there and expects the named check, or the entry's own command, to fail. A command must pass on a clean copy.

| fault | patch | build | must fail |
|---|---|---|---|
| the net between the two stages cut | `cut_stage_net.patch`, in the stitcher's crossing code | `make build/gds/whs_sync2_1.gds` | lvs of whs_sync2_1 |
| setup and hold exchanged in Liberty | `setup_hold_exchanged.patch`, in the Liberty writer | both Liberty files written again from `build/char` | the spec row `constraints_sync2_1_capture`, because signoff's arcs check does not simulate this cell's setup and hold |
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
| whetsync/char/ | ngspice runner, figure extraction, combinational and sequential jobs, constraint searches and sweeps, the cross-checks, the comparison with dfxtp_1 |
| whetsync/views/ | Liberty and Verilog writers |
| whetsync/datasheet.py | datasheet writer and check |
| whetsync/block.py, whetsync/block_layout.tcl | the block's instance check and report |
| block/ | the block's RTL, flow configuration, SDC, flow script and the scripts that keep our cells |
| docs/datasheets/ | generated datasheets and their plots |
| whetsync/study/ | the Schmitt benches, the constraints bench, the metastability bench, the clock bench and the race bench that signoff runs, the kit references that `make` measures with the metastability and clock code, the run record that every bench writes for the datasheets, and the sizing sweep of whs_sync2_1 |
| cells/CELL/ | CDL, half netlists and, where lclayout fails, the gdstk scripts |
| lef/, lib/, verilog/ | committed views |
| doc/design_review.rst | the review table: each finding's failing case, severity, fix, and the test or run that covers it |
| doc/sizing_sync2.rst | the sizing sweep of whs_sync2_1 and the choice, written by `whetsync/study/sizing.py` from `doc/sizing_sync2.json` and `doc/sizing_sync2_choice.rst` |
| signoff/ | whetsync.toml, the locked whetsync.limits.toml, pending |
| tests/ | pytest, cases/ (inputs we wrote), faults/ (patches that plant a deliberate bug) |
