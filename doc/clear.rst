The clear of whs_sync2r_1
=========================

whs_sync2r_1 is whs_sync2_1 at its design point with an asynchronous clear. While RESET_B is low, q1 and Q are low whatever CLK does, the master and slave of both stages hold their cleared levels, and the first rising CLK edge after release captures into cleared stages.

Topology
--------

No clear device sits in series with a loop. An inverter on RESET_B makes ``rst``, and every clear device is an n-device that pulls one loop node to ground beside its loop.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - node
     - devices
     - how it wins
   * - m1, master of stage 1
     - m1 to ground through a clk_p device and an rst device
     - Only while the master holds (CLK high), so that it never drives against D through the open input gate. It pulls against the master's clocked feedback, two p-devices in series, and turns the loop over.
   * - q1, slave of stage 1
     - one rst device to ground
     - Against the slave inverter's single p-device, whenever s1 is low, until the slave's feedback (CLK low) or the cleared master (CLK high) takes s1 high.
   * - m2, master of stage 2
     - two rst devices to ground
     - While stage 2's master is open it takes the cleared q1, so its clear needs no clock device. It pulls against two hvt p-devices in series.
   * - s2_b, slave of stage 2
     - one rst device to ground
     - Against the slave inverter's hvt p-device, until the slave's feedback or the cleared master takes s2 high.

The forced levels were checked on the extracted cell by ``python -m whetsync.study.clear corners``: both stages at 1 (and the master at 1 with q1 already low), CLK held low or high, RESET_B falling over 1.5 ns, at tt, ss, ff, fs and sf, each at -40, 25 and 125 C. Every one of the 60 runs ends with q1, Q and (with CLK high) m1 within 60 uV of ground and at most 91 nA drawn from VPWR (fs, 125 C, CLK low), under the check's 1 uA, so no clear device is left fighting. The run of this issue printed the levels of each run.

Where the devices sit
---------------------

A series device in a resolving loop raises its tau, so the clear hangs beside the loops. ``python -m whetsync.study.clear loops`` adds each placement's devices, with the junctions of one 0.42 um finger and no wiring of their own, to the extracted whs_sync2_1 and measures the isolated master and slave loops of the first stage by the metastability bench's own method. The last row is the drawn whs_sync2r_1 with RESET_B held high.

.. include:: clear_loops.rst

The NAND and NOR placements put a device in series with the loop and cost 8% to 18% of a loop's tau. A p-device pulling s1 high beside the loop costs little, but in scratch runs of this work at tt, ss, ff, fs and sf, each at -40, 25 and 125 C, it never turned the slave over against its feedback's two n-devices in series. The drawn placements are master_beside and slave_beside. master_beside_rst_first costs less, but the characteriser refused it (see below).

In the drawing the clear devices of m1, m2 and q1 sit on n diffusion under the feed-through columns, where only p diffusion must be kept out, and the rst inverter and the clear of s2_b at the right end of the upper half. m1 and m2 reach their clear devices on a thin met1 line over the n row, about 4.6 um for m1. That line, not the devices, makes most of the master loop's cost in the drawn row. A clear stack beside m1 at the lower half's right end, with no line, would have cost two sites.

Choices made on the drawn cell
------------------------------

Four changes followed the first drawing, whose extracted netlist failed a rule. The first three were tried on extracted netlists before they were drawn.

- The clk_p device of m1's clear is next to m1. With the rst device there, clock-to-q1 against the release of RESET_B fell by 0.609 ps at ss in the middle of the recovery curve, and the characteriser refused it. That run was on an extracted netlist with the second clk_p finger added by editing its text. With the two gates exchanged by editing the same netlist the curve rose at both corners, and the master loop's tau rose by about 3 ps at tt, because the clk_p device exposes its stack node to the held master.
- The phase drivers have two clk_p fingers and take pfet_01v8. With one hvt finger, clock-to-q1 of a rising D rose, fell by 4.6 ps and rose again towards the critical offset, and with two hvt fingers it still fell by 0.12 ps at ss. With two pfet_01v8 fingers it rises monotonically at both corners, and clock-to-q1 with D 0.8 ns ahead of CLK fell from 550.7 ps on the first drawing to 382.2 ps at tt. The architecture's rule for the phase drivers is the fewest fingers that keep clock-to-q1 monotonic at both corners while the race bench passes.
- m2 has two clear fingers. m2's line runs under the clk_n bus, which couples the falling clk_n onto m2 at the capturing edge, before q1 moves, and in a trial drawing with one finger the race bench's m2 peak at sf, -40 C and 50 ps came to 10.23% of VDD. In trials on an extracted netlist with one finger, 0.5 fF more on m2 took 0.61% of VDD off the peak and the same on q1 0.15%, so the second finger's capacitance on m2 is what brings the peak down.
- The rst column is at the left edge of the columns. The rst pads under the columns then keep clear of no column on their left, and the clk_p column sits over the clk_p gate of m1's clear.
