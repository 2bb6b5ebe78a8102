Cell layout
===========

A synchroniser is two rows high on the site whs_dbl (0.46 by 5.44 um). Each half is drawn as its own cell from its half netlist in ``cells/CELL/halves.sp``, and the stitcher joins the two into one cell. The lower half is an hd row and the upper half is the same row mirrored about x, so VGND runs along both outer edges and both p rows share the VPWR rail in the middle.

Stitching
---------

- A net that one half gives out and the other takes in crosses between them (clk_n, clk_p and q1 in whs_sync2_1, and rst as well, from the upper half down, in whs_sync2r_1).
- Each crossing net has a feed-through column in both halves at the same x, and the net's li1 pin runs up it to 0.17 um below the VPWR li1 rail. A column holds li1 alone, so neighbouring columns sit at the li1 pitch of 0.34 um, and each keeps a whole site about its centre clear of p diffusion.
- ``whetsync/layout/stitch.py`` places the lower half at the origin and the upper half mirrored at y = 5.44 um. It cuts a gap in the middle li1 rail at each column, takes out the rail mcons there and runs each crossing on li1 through its gap, under the whole met1 rail. A piece of the li1 rail left between a gap and the cell's edge with no mcon is taken out, because the gap already keeps li1 spacing to the crossing and an abutting cell's rail ends at the edge. The stitcher stops when the halves differ in width, when a crossing net has no column in a half, when the columns differ in x, when a half GDS is missing or unreadable, or when a piece of the middle li1 rail away from the edges is left with no mcon.
- The crossing nets keep their names as labels on the crossings, without pins. The middle rail carries the lower half's VPWR and VPB labels, and its li1 labels move to the first piece of the li1 rail that keeps an mcon, so that none lands on a crossing. VGND has a pin on each outer rail, and signoff joins the two pieces (``joined`` in ``signoff/whetsync.toml``).

Drawing of whs_sync2_1
----------------------

Both halves of whs_sync2_1 are drawn by gdstk (``cells/whs_sync2_1/draw_lower.py`` and ``draw_upper.py``) from the stage helpers in ``whetsync/layout/stage.py``. Every device is a 0.42 um finger, so the n and p rows are straight. The scripts read the frame from the lower half's netlist: the fingers of the first stage's loops and the p fingers of the clk_p driver.

- Both halves start with the clk_n, clk_p and q1 columns at the left edge, q1 nearest the stages.
- The lower half places the first stage mirrored after the columns, so that q1 leaves next to its column and D enters at the right. The upper half places the second stage from q1 and the output driver after it.
- The phase drivers go to the right end of whichever half is narrower without them (``stage.Frame``). With one-finger loops that is the lower half, 6.46 um against 8.14 um, and both halves come out at 18 sites (8.14 um each before padding to 8.28 um). The drivers are drawn in the lower half only, and a frame that puts them in the upper half stops the drawing.
- The n gates of the split columns are contacted on a low row under a met1 clk_n bus and the p gates on a high row under a met1 clk_p bus. In each latch, a poly run under the latch node's li1 joins the latch's two clk_n gates, one in each row.
- Each loop of the first stage has one inverter finger and one data finger after its clock device, as in the plain stage. The loops' p-devices are pfet_01v8. The hvtp band is left off over each loop, from its clock device's gate to its inverter's, 0.18 um clear of the gates on either side (hvtp.3 and hvtp.4), and every other p-device stays under hvtp.
- The clk_p driver has one p finger. ``stage.phase_drivers`` also draws a second and a third on the p row alone, beyond the clk_p node, with their gates from the first along the low poly run, and the sizing sweep tried both.
- The output driver has two fingers of 0.42 um in each row.

The sized stage of issue 18 (three inverter and three data fingers in each loop, ``stage.sized_stage``) is still in the stage module for whs_dfmh_1. In the new frame its lower half would be wider than the upper, so the drivers would belong in the upper half, which is not drawn.

Drawing of whs_sync2r_1
~~~~~~~~~~~~~~~~~~~~~~~

whs_sync2r_1 is drawn by the same stage helpers in the frame that its lower half's netlist asks for, with ``reset`` set by the rst port of the lower half.

- Four columns stand at the left edge: rst, clk_n, clk_p and q1. rst is generated at the right end of the upper half and crosses down, so the stitcher's crossing nets run both ways.
- The clear devices of m1 (lower half) and of m2 and q1 (upper half) sit on n diffusion under the columns. The clk_p gate of m1's clear is contacted under the clk_p column, and every rst gate reaches the rst column's li1 through a poly pad. m1 and m2 reach their clear devices on a 0.14 um met1 line along the bottom of the mcon pads over the n row. In the upper half the clk_n column starts at its mcon, clear of the contacts below it.
- The upper half ends with s2_b's clear device on the n row alone, the p row broken before the output driver, the output driver with Q between its two fingers, and the rst inverter on the driver's right rail. rst runs back to its column on met1 over the p row, and to s2_b's clear on the low row.
- The phase drivers in the lower half have two clk_p fingers, and the hvtp band is cut over the block, whose p-devices are pfet_01v8.
- RESET_B is a li1 pin on the rst inverter's gate pad in the upper half.

The lower half comes to 19.3 sites with 0.26 um to its edge and the upper to 19.7, so both are 20 sites, 9.20 um and 50.05 um2, the area of two dfrtp_1. The engineering note The clear of whs_sync2r_1 gives the placements and the choices.

Widths of the halves
~~~~~~~~~~~~~~~~~~~~

Each half's own width is the last contact column plus 0.26 um to the edge, rounded up to whole sites, and the narrower half is drawn as wide as the other.

========================================  ===========  ===========  ===============
drawing                                   lower half   upper half   cell
========================================  ===========  ===========  ===============
sized for resolution (issue 18)           27 sites     24 sites     27 sites, 12.42 um
one-finger loops, drivers in the lower    18 sites     18 sites     18 sites, 8.28 um
whs_sync2r_1 (issue 31)                   20 sites     20 sites     20 sites, 9.20 um
========================================  ===========  ===========  ===============

In the old frame the phase drivers and the three site-wide columns stood at the left of both halves, so the upper half carried 2.39 um of unused width at its left and was padded by three sites. The old widths follow from the old frame's constants at commit 6ace47b (11.97 um to the lower half's edge and 10.73 um to the upper's), and each draw script prints its half's own sites.

lclayout attempts
-----------------

whs_schmittbuf_1
~~~~~~~~~~~~~~~~

``make lclayout-trial CELL=whs_schmittbuf_1`` repeats the lclayout attempt. With li1 and poly alone none of 20 placements routed, at 0.69 or 0.92 um gate pitch. With met1 it routes, but met1's mcon pads on adjacent 0.34 um tracks end 0.11 um apart (m1.2 asks 0.14 um), they can't be given the 0.06 um end enclosure of m1.5 in place, and when the technology file asks lclayout for 0.06 um pads its router leaves the input A in two pieces, each with its own pin, which lclayout's own LVS rejects. Met1 wires as wide as the pads, so that the router keeps the pads apart, gave the same split input at 0.23 um and no routed placement at 0.29 um. An inverter does go through lclayout and the post-pass, and a test builds it. The kit's KLayout deck found nothing on that inverter in one run during the foundation issue, and no Magic DRC or LVS was run on it.

Halves of whs_sync2_1
~~~~~~~~~~~~~~~~~~~~~

lclayout was tried on each half with ``make lclayout-trial CELL=whs_sync2_1 HALF=lower`` (or ``upper``) during issue 3, and the logs were not kept. The times are from one run of each.

=====  =============  ========================================================
half   lclayout time  where it stopped
=====  =============  ========================================================
lower  486 s          lclayout's own LVS refused the route. A rerun with its
                      debug log showed clk_p and D each in pieces, and with a
                      0.17 um y grid D was still split.
upper  15.6 s         The route passed lclayout's LVS, but mcon pads on
                      neighbouring 0.345 um tracks ended 0.115 um apart (m1.2
                      asks 0.14 um), and the post-pass found no room to extend
                      met1 around one of them.
=====  =============  ========================================================

Both times were taken on the 8-core work machine with other jobs running. lclayout 0.0.18 stops at the first placement that routes and judges it only afterwards, so asking for more candidates gave the same placements. In issue 18 both halves were tried again with the same command, the lower half on its sized netlist. It routed in 804 s, and lclayout's own LVS again found that the netlists do not match. The upper half, whose netlist did not change, stopped in 5.7 s with no room to extend met1 around the cut at (0.690, 1.700) um. Both runs shared the 8-core machine with two CI runs. lclayout was not tried on the one-finger lower half of issue 30. Its netlist has the topology of the first drawing's, which lclayout's own LVS refused, and its loops' pfet_01v8 devices would stop the post-pass, which draws hvt p-devices only (review W2).

Halves of whs_sync2r_1
~~~~~~~~~~~~~~~~~~~~~~

``make lclayout-trial CELL=whs_sync2r_1 HALF=lower`` and ``HALF=upper`` were run twice in issue 31, on one core each of the 8-core machine while other work ran on the rest.

=====  =========================  ==========================================================================
half   netlist                    result
=====  =========================  ==========================================================================
lower  first, clear stack with    routed in 707 s, and lclayout's own LVS found that the layout does not match
       one hvt clk_p finger       the netlist.
lower  as drawn                   routed in 35 s and lclayout's own LVS passed. The post-pass stopped, because
                                  it draws hvt p-devices only and the loops and phase drivers are pfet_01v8
                                  (review W2).
upper  first, one m2 clear        routed in 280 s and lclayout's own LVS passed. The post-pass found no room to
                                  extend met1 around the cut at (1.725, 1.700) um.
upper  as drawn                   routed in 472 s, and lclayout's own LVS found that the layout does not match
                                  the netlist.
=====  =========================  ==========================================================================

Both halves are drawn by gdstk, and no DRC or LVS of signoff was run on lclayout's output.
