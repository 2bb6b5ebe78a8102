Sizing of the first stage
=========================

whs_sync2_1's first stage resolves a metastable sample in its master loop (m1, m1_b) through the high phase and in its slave loop (s1, q1) through the low phase. The cell is drawn at its design point: the narrowest sizing that the stage generator can draw whose slower loop stays within 90% of two dfxtp_1's tau at tt and at ss under the metastability bench's own rules, with the clk_p driver of fewest fingers that keeps clock-to-q1 monotonic under the characteriser's rule while the race bench passes. Our users pay for a synchroniser's energy on every clock cycle, so every device is as small as that allows.

=============================  ==============  ============  =============
group                          devices         fingers, n/p  p-device
=============================  ==============  ============  =============
master loop, inverter          MMN1mi, MMP1mi  1/1           pfet_01v8
master loop, feedback data     MMN1md, MMP1md  1/1           pfet_01v8
master loop, feedback clock    MMN1mc, MMP1mc  1/1           pfet_01v8
slave loop, inverter           MMN1si, MMP1si  1/1           pfet_01v8
slave loop, feedback data      MMN1sd, MMP1sd  1/1           pfet_01v8
slave loop, feedback clock     MMN1sc, MMP1sc  1/1           pfet_01v8
clk_p driver                   MMNck2, MMPck2  1/1           pfet_01v8_hvt
everything else                                1/1           pfet_01v8_hvt
=============================  ==============  ============  =============

Every device is one 0.42 um finger. The loops' p-devices are pfet_01v8, because an hvt p-device is barely on at a loop's balance point. The second stage and the output driver carry only a resolved level and keep hvt p-devices, and the output driver has two fingers in each row.

The sweep
---------

``python -m whetsync.study.sizing run doc/sizing_sync2.json`` (``whetsync/study/sizing.py``) writes the CDL's loop devices and clk_p driver of each point as fingers, adds the wiring capacitors of the drawn cell's extraction scaled by the point's width over the drawn cell's, and runs the point through the metastability bench's and the clock bench's own code at tt and ss, one point a worker and one thread a point. The fit takes the bench's 5% bend limit, so a point whose curve has not settled fails. A point that the generator can draw is also drawn by the cell's own half scripts, stitched and extracted by ``signoff extract`` in a folder of its own, and the characteriser's constraint job and the race bench run on that extraction. ``python -m whetsync.study.sizing table doc/sizing_sync2.json`` then judges every point by code (``whetsync/study/choice.py``) and writes the generated note Sizing of whs_sync2_1 with the sweep's figures, each point's verdict and the reasons in ``doc/sizing_sync2_choice.rst``.

The points are the one-finger loops with one, two and three p fingers on the clk_p driver, odd and even mixes that narrow the loops (inverters at 1/3, 2/2 and 3/3 with the data devices at 1/1), and the resolution sizing of issue 18 for comparison. Only the one-finger points can be drawn in the new frame. A mixed count needs the generator to draw different inverter and data fingers, and in the new frame the resolution sizing's lower half is wider than the upper, which would put the phase drivers in the upper half, where they are not drawn.

The monotonic rule and the race bench both turn on small margins. A first run of the sweep took them on the schematic netlists, and there the one-finger point with one clk_p finger failed the race bench at 10.23% of VDD, while the drawn cell passed it at 9.88% in the ``make check`` run of issue 30. So both run on the drawn variant of each drawable point.

Layout trials for energy
------------------------

Nearly all of the idle energy is the clock's. The split at tt (``build/study/split_tt.md``, written by ``whetsync/study/split.py`` in ``make``) puts 101.5% of the cell's 68.38 fJ in the phase drivers and the nets they drive, with the stages at -1.5% and the output driver at 0.0%, against 100.0% in the clock inverters of one dfxtp_1. In the extracted netlist of the drawn cell, taking every wiring capacitor off clk_n and clk_p lowered the idle energy from 68.38 fJ to 27.88 fJ, and taking off only the 1.17 fF between clk_n and clk_p lowered it to 55.01 fJ, because the two phases swing against each other. These were scratch runs of the clock bench's code on edited copies of the netlist, and the edited netlists were not kept.

Two layout changes took the idle energy under 80% of the pair's, and the characteriser refused both cells. Each was drawn, extracted and run through the constraint job at tt and ss and the clock bench at tt, in scratch folders that were not kept.

=========================================================  ===========  =============  ===================================================
layout                                                     idle at tt   coupling       characteriser
=========================================================  ===========  =============  ===================================================
drawn: columns clk_n, clk_p, q1, met1 lines 0.23 um        83.0%        1.17 fF        passes at tt and ss
met1 lines 0.14 um, padded over each mcon                  81.2%        1.13 fF        D rising at tt falls 6.09 ps after its least point
q1 column between clk_n and clk_p                          81.4%        0.94 fF        D rising at tt falls 5.58 ps after its least point
both                                                       79.7%        0.90 fF        D rising at tt falls 4.92 ps after its least point
=========================================================  ===========  =============  ===================================================

Coming in from far, clock-to-q1 of a rising D rises by about 8 ps and then falls to a dip some 100 ps after the clock edge, where D still passes the master's p-device (its gate, clk_p, rises about 230 ps after clk_n falls at tt) and the slave's p-device, which clk_n has opened. Data switching on m1 and m1_b near the edge delays clk_n and clk_p by up to about 9 ps through the devices' overlap and the wiring between them, and that makes the hump. In the drawn cell the dip lies 0.47 ps under the far value, so the least point is the dip and the hump before it is allowed. With less wiring on the clocks the dip stays above the far value, and the fall after the hump fails the characteriser's rule, which is not eased. So the drawn cell keeps the wider lines and the first column order, and the energy target is missed (see Targets).

Targets
-------

The design point's targets against two dfxtp_1, on the extracted cell in the ``make check`` run of issue 30 on the 8-core machine, beside the resolution sizing of issue 18:

=========================================  ===========  ===========  ===================  ====
target                                     tt           ss           issue 18, tt and ss  met
=========================================  ===========  ===========  ===================  ====
slower loop, at most 90%                   82.3%        58.6%        54.2%, 39.5%         yes
idle energy, at most 80%                   83.0%        82.6%        95.9%, 95.3%         no
CLK capacitance, at most 40%               39.8%        39.5%        39.6%, 39.3%         yes
area, at most 45.04 um2 (18 sites)         45.04 um2                 67.56 um2            yes
=========================================  ===========  ===========  ===================  ====

- **Idle energy.** 68.38 fJ at tt and 54.25 fJ at ss, against 82.36 fJ and 65.64 fJ for the pair. Every layout trial under 80% failed the characteriser's monotonic rule, as the table above shows, and a stronger clk_p driver costs a site a finger and more energy. On their drawn and extracted variants in the sweep, the characteriser refused two clk_p fingers at tt and ss and three at ss (Sizing of whs_sync2_1, "Verdicts").
- **tau.** The slower loop is the slave loop at both corners: 58.13 ps at tt and 109.44 ps at ss, against the pair's 70.59 ps and 186.86 ps. The slope's tau is 48.86 ps and 95.33 ps, within 10.6% and 4.4% of the isolated master loop.
- **Race.** The race bench's largest move of m2 is 9.88% of VDD against its 10% limit (see Internal race), the smallest margin of any row of the cell.
- **Area.** Both halves are 18 sites (see Cell layout, "Widths of the halves"). The specification's area row is a stretch row against two dfxtp_1 (40.04 um2), and signoff measures it at the GDS bounding box, 51.27 um2 with the n-well's overhang and the rails' met1.
