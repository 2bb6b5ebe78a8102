# whetsync

whetsync is an add-on standard-cell library for SKY130 that abuts sky130_fd_sc_hd. It will hold double-height synchronisers, a metastability-hardened flop and Schmitt-input buffers, each with a CDL netlist, layout, LEF, Liberty from our own ngspice runs, a Verilog model and a datasheet.

The first cell is whs_schmittbuf_1, a Schmitt-input buffer (X = A with hysteresis) built from the six-transistor CMOS Schmitt trigger of Lecture 11 ("CMOS Schmitt Trigger") and an output inverter.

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

whs_schmittbuf_1 is 3.22 um (7 sites) wide, 8.76 um2, against 3.76 um2 for buf_1, so its area stretch row is not met. It routes in li1 alone, with met1 only in the rails.

`make lclayout-trial CELL=whs_schmittbuf_1` repeats the lclayout attempt. With li1 and poly alone none of 20 placements routed, at 0.69 or 0.92 um gate pitch. With met1 it routes, but met1's mcon pads on adjacent 0.34 um tracks end 0.11 um apart (m1.2 asks 0.14 um), they can't be given the 0.06 um end enclosure of m1.5 in place, and when the technology file asks lclayout for 0.06 um pads its router leaves the input A in two pieces, each with its own pin, which lclayout's own LVS rejects. Met1 wires as wide as the pads, so that the router keeps the pads apart, gave the same split input at 0.23 um and no routed placement at 0.29 um. An inverter does go through lclayout and the post-pass, and a test builds it. The kit's KLayout deck found nothing on that inverter in one run during the foundation issue, and no Magic DRC or LVS was run on it.

LEF is written from the GDS by Magic (`whetsync/layout/write_lef.tcl`, driven by `whetsync/layout/lef.py`) with SITE unithd, CLASS CORE and SYMMETRY X Y, signal pins on li1, rails on met1 and all other li1 and met1 as obstructions. The writer stops and leaves no file when Magic fails or writes no MACRO of the cell. It judges nothing else, because signoff's lef check judges the LEF. `make` writes `build/lef/`, and `make update-views` copies it to the committed `lef/`, which signoff's rebuilt check holds to the fresh build.

## Views

| view | path | state |
|---|---|---|
| CDL | `cells/CELL/CELL.cdl` | hand-written, never derived from layout |
| GDS | `build/gds/CELL.gds` | built by `make`, not committed |
| LEF | `lef/CELL.lef` | committed, rebuilt by `make` |
| Verilog | `verilog/CELL.v` | functional model; the specify block comes with the Liberty |
| Liberty | `lib/whetsync__tt_025C_1v80.lib`, `lib/whetsync__ss_100C_1v60.lib` | not built yet (pending) |

## Repository

| path | contents |
|---|---|
| whetsync/tech/ | the lclayout technology file |
| whetsync/layout/ | lclayout driver, post-pass, gdstk helpers, Magic LEF script, build report |
| whetsync/cdl.py | CDL reader, which stops the build on a garbled netlist with its file and line |
| cells/CELL/ | CDL and, where lclayout fails, the gdstk script |
| lef/, verilog/ | committed views |
| doc/design_review.rst | the review table: each finding's failing case, severity, fix, and the test or run that covers it |
| signoff/ | whetsync.toml, the locked whetsync.limits.toml, pending |
| tests/ | pytest, cases/ (inputs we wrote) |
