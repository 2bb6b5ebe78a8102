Internal race
=============

Stage 2's input gate of whs_sync2_1 (q1 to m2) is open while CLK is low and closes on the rising edge on which the first stage's slave opens and q1 takes the new level. If q1 moved before the gate had closed, m2 would take the new level and Q would follow D one edge early. The bench ``race_sync2_1`` (``whetsync/study/race.py``) simulates that edge on the netlist that signoff hands it, with its own model sections: ff at 1.95 V and fs and sf at 1.80 V, each at -40 and 125 C, with CLK slews of 50 ps, 400 ps and 1.5 ns and D rising and falling, 36 runs in all. signoff's corner does not bear on it, so the bench has ``no_corners`` and its rows run it once, at tt.

- Both stages start at the old level through .ic on the loop nets. D moves a whole period before the capturing edge, so q1 moves at its least clock-to-q1. The clock runs at 100 MHz, and Q carries 2 fF.
- m2 must move less than 10% of VDD towards the new level from the foot of the capturing ramp to the foot of the next falling ramp. Q must stay within 10% of VDD of its old level up to the next edge's 50% point and must be at the new level half a period later.
- m2 is judged towards the new level alone, because the capturing edge pulls m2 down whatever level it holds, and a move past the old rail takes nothing from the margin.

Figures
-------

The design point's figures are from the ``make check`` run of issue 30 on the 8-core machine, the resolution sizing's from the ``make check`` run of issue 18, and the first drawing's from a signoff run of the same bench before that resizing.

======================================  ========================================  ========================================  =====================
figure                                  design point (issue 30)                   resolution sizing (issue 18)              first drawing
======================================  ========================================  ========================================  =====================
largest move of m2, at most 10% of VDD  9.880% (sf, -40 C, 50 ps, D falling)      7.206% (sf, -40 C, 50 ps, D falling)      9.349% (the same run)
largest at ff and fs                    8.408%, 7.153% (-40 C, 50 ps, D falling)  5.621%, 4.676% (-40 C, 50 ps, D falling)  8.012%, 6.762%
runs with Q early, runs with Q missing  0, 0                                      0, 0                                      0, 0
======================================  ========================================  ========================================  =====================

The least margin is now 0.120% of VDD, the smallest of any row of the cell. As at issue 18 it is the clock's kick on m2 through the closing gate, 135 ps into the edge, while q1 leaves its old level only 322 ps into it, when m2 is back within 0.001% of its rail. The one-finger clk_p driver lags clk_n by more than the three-finger one did, and the kick is larger, as it was at the first drawing. The sizing sweep's first run, on the schematic netlist of the same point with the drawn cell's wiring, gave 10.23%, so the sweep now runs the race bench on each point's drawn and extracted netlist (see Sizing of the first stage). The largest time step is 2.5 ps, which moved no peak by more than 0.006% of VDD against 1 ps in a trial on the first drawing. The bench took 0.80 minutes inside ``signoff run`` while the sizing sweep shared the machine.
