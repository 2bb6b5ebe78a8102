# whetsync

whetsync is an add-on standard-cell library for SKY130 that abuts sky130_fd_sc_hd. It will hold double-height synchronisers, a metastability-hardened flop and Schmitt-input buffers, each with a CDL netlist, layout, LEF, Liberty from our own ngspice runs, a Verilog model and a datasheet.

Two cells are drawn so far.

| cell | function | rows | site |
|---|---|---|---|
| whs_schmittbuf_1 | X = A with hysteresis, the six-transistor CMOS Schmitt trigger of Lecture 11 ("CMOS Schmitt Trigger") and an output inverter | 1 | unithd |
| whs_sync2_1 | Q follows D after two rising CLK edges, two transmission-gate master-slave stages with static feedback | 2 | whs_dbl |

## Setting up and testing

Two commands do all the set-up on a fresh machine, from the repository's root:

```
make         # sets up .venv, builds every layout and LEF, and writes build/report.md
make check   # runs the tests, builds, runs signoff and prints its verdict and signoff/pending
```

The project needs these tools on PATH, as the chip machine provides them:

| tool | used for |
|---|---|
| signoff | sign-off of the library (`signoff run signoff/whetsync.toml`) |
| magic | writing LEF from GDS |
| ngspice, netgen, klayout | used by signoff |
| /usr/bin/python3, 3.12 or newer | the virtual environment in .venv |

The kit is sky130A under `PDK_ROOT` (default /opt/pdk). The Python packages (lclayout, klayout, gdstk, pytest) are pinned in `pyproject.toml` and installed into .venv by `make`. Python 3.12 or newer is needed because lclayout's routing order depends on the hash of None, which older Pythons take from its address, so the same placement routed twice gave different cells under 3.11.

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

Both halves of whs_sync2_1 are drawn by gdstk (`cells/whs_sync2_1/draw_lower.py` and `draw_upper.py`) from one master-slave stage in `whetsync/layout/stage.py`. The upper half places the stage mirrored in x, so that q1 enters next to its column. Every device is 0.42 um wide, so the n and p rows are straight. The n gates of the split columns are contacted on a low row under a met1 clk_n bus and the p gates on a high row under a met1 clk_p bus. In each latch, a poly run under the latch node's li1 joins the latch's two clk_n gates, one in each row. The output driver has two fingers of 0.42 um in each row.

lclayout was tried on each half with `make lclayout-trial CELL=whs_sync2_1 HALF=lower` (or `upper`) during issue 3, and the logs were not kept. The times are from one run of each.

| half | lclayout time | where it stopped |
|---|---|---|
| lower | 486 s | lclayout's own LVS refused the route. A rerun with its debug log showed clk_p and D each in pieces, and with a 0.17 um y grid D was still split. |
| upper | 15.6 s | The route passed lclayout's LVS, but mcon pads on neighbouring 0.345 um tracks ended 0.115 um apart (m1.2 asks 0.14 um), and the post-pass found no room to extend met1 around one of them. |

Both times were taken on the 8-core work machine with other jobs running. lclayout 0.0.18 stops at the first placement that routes and judges it only afterwards, so asking for more candidates gave the same placements.

| cell | width (um) | area (um2) | kit reference | area (um2) |
|---|---|---|---|---|
| whs_sync2_1 | 8.28 (18 sites) | 45.04 | two dfxtp_1 | 40.04 |

In `make check`, whs_sync2_1 passes signoff's drc, lvs, pex, lef, original and abutment checks. drc places it between the kit's tap cells, which `tap` in `signoff/whetsync.toml` names because whs_dbl is no kit site.

`build/report.md` gives the li1 length and the extracted wiring capacitance of q1. The length is q1's li1 area over the 0.17 um li1 width, because q1 runs on li1 alone. The capacitance is the sum of the capacitors on q1, to every other net, in the netlist that `signoff extract` writes.

LEF is written from the GDS by Magic (`whetsync/layout/write_lef.tcl`, driven by `whetsync/layout/lef.py`) with SITE unithd (whs_dbl for a double-height cell), CLASS CORE and SYMMETRY X Y, signal pins on li1, rails on met1 and all other li1 and met1 as obstructions. The writer stops and leaves no file when Magic fails or writes no MACRO of the cell. It judges nothing else, because signoff's lef check judges the LEF. `make` writes `build/lef/`, and `make update-views` copies it to the committed `lef/`, which signoff's rebuilt check holds to the fresh build.

## Faults

Each `[[fault]]` in `signoff/whetsync.toml` is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. signoff's faults check applies it to a copy of the project, runs the entry's narrow build there and expects the named check to fail.

| fault | patch | build | must fail |
|---|---|---|---|
| the net between the two stages cut | `cut_stage_net.patch`, in the stitcher's crossing code | `make build/gds/whs_sync2_1.gds` | lvs of whs_sync2_1 |

## Views

| view | path | state |
|---|---|---|
| CDL | `cells/CELL/CELL.cdl` | hand-written, never derived from layout |
| half netlists | `cells/CELL/halves.sp` | hand-written, for a double-height cell |
| GDS | `build/gds/CELL.gds` | built by `make`, not committed |
| LEF | `lef/CELL.lef`, `lef/whs_site.lef` | the cells' LEF committed and rebuilt by `make`, the site written once |
| Verilog | `verilog/CELL.v` | functional model; the specify block comes with the Liberty |
| Liberty | `lib/whetsync__tt_025C_1v80.lib`, `lib/whetsync__ss_100C_1v60.lib` | not built yet (pending) |

## Repository

| path | contents |
|---|---|
| whetsync/tech/ | the lclayout technology file |
| whetsync/layout/ | lclayout driver, post-pass, gdstk helpers, synchroniser stage, stitcher, Magic LEF script, build report |
| whetsync/cdl.py | CDL reader, which stops the build on a garbled netlist with its file and line |
| cells/CELL/ | CDL, half netlists and, where lclayout fails, the gdstk scripts |
| lef/, verilog/ | committed views |
| doc/design_review.rst | the review table: each finding's failing case, severity, fix, and the test or run that covers it |
| signoff/ | whetsync.toml, the locked whetsync.limits.toml, pending |
| tests/ | pytest, cases/ (inputs we wrote), faults/ (patches that plant a deliberate bug) |
