Internal race
=============

Stage 2's input gate of whs_sync2_1 (q1 to m2) is open while CLK is low and closes on the rising edge on which the first stage's slave opens and q1 takes the new level. If q1 moved before the gate had closed, m2 would take the new level and Q would follow D one edge early. The bench ``race_sync2_1`` (``whetsync/study/race.py``) simulates that edge on the netlist that signoff hands it, with its own model sections: ff at 1.95 V and fs and sf at 1.80 V, each at -40 and 125 C, with CLK slews of 50 ps, 400 ps and 1.5 ns and D rising and falling, 36 runs in all. signoff's corner does not bear on it, so the bench has ``no_corners`` and its rows run it once, at tt.

- Both stages start at the old level through .ic on the loop nets. D moves a whole period before the capturing edge, so q1 moves at its least clock-to-q1. The clock runs at 100 MHz, and Q carries 2 fF.
- m2 must move less than 10% of VDD towards the new level from the foot of the capturing ramp to the foot of the next falling ramp. Q must stay within 10% of VDD of its old level up to the next edge's 50% point and must be at the new level half a period later.
- m2 is judged towards the new level alone, because the capturing edge pulls m2 down whatever level it holds, and a move past the old rail takes nothing from the margin.

Figures
-------

The sized cell's figures are from the ``make check`` run of issue 18, and the first drawing's from a signoff run of the same bench before the resizing.

======================================  ========================================  =====================
figure                                  sized cell                                first drawing
======================================  ========================================  =====================
largest move of m2, at most 10% of VDD  7.206% (sf, -40 C, 50 ps, D falling)      9.349% (the same run)
largest at ff and fs                    5.621%, 4.676% (-40 C, 50 ps, D falling)  8.012%, 6.762%
runs with Q early, runs with Q missing  0, 0                                      0, 0
======================================  ========================================  =====================

The least margin, 2.79% of VDD, is the clock's kick on m2 through the closing gate 140 ps into the edge, while q1 leaves its old level only 352 ps into it, when m2 is back within 0.004% of its rail. The kick is smaller than at the first drawing (9.3%), where clk_p lagged clk_n more, but the clk_p driver's share of that has not been separated from the other changes. The largest time step is 2.5 ps, which moved no peak by more than 0.006% of VDD against 1 ps. The bench took 0.45 minutes inside ``signoff run`` on the 8-core machine.
