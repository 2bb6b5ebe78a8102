We drew the point ``svt_ck1``: every device of the first stage's loops at one 0.42 um finger with pfet_01v8 p-devices, and the clk_p driver at one finger. It is the only point admitted, and the narrowest that the generator can draw, 18 sites.

- pfet_01v8 in the loops is what brings one finger within 90% of the pair. At one finger with hvt p-devices the slower loop was 158.2% of the pair at tt in the sweep of issue 18, because an hvt p-device is barely on at the balance point.
- More inverter fingers lower tau further, but the generator draws one count for a loop's inverter and data devices, so none of the mixes can be drawn. The sweep estimates them at 22 sites in the narrowest frame that holds them, and they cost about 9 fJ more idle energy at tt.
- The clk_p driver with two fingers failed the characteriser's monotonic rule at both corners, and with three at ss, each on its own drawn and extracted variant, while one finger passed at both. So one finger is the driver of fewest fingers that keeps clock-to-q1 monotonic, and it is also the narrowest and cheapest.
- The race bench passes on the drawn point at 9.88% of VDD against its 10% limit, the least margin of any of the cell's rows.

On the extracted cell in the ``make check`` run of issue 30 the drawn point gave, against two dfxtp_1:

================================  ===========  ===========  ==========  ==========
figure                            cell tt      cell ss      pair tt     pair ss
================================  ===========  ===========  ==========  ==========
tau from the slope (ps)           48.86        95.33        70.59       165.78
tau, isolated master loop (ps)    54.63        99.71        72.39       168.55
tau, isolated slave loop (ps)     58.13        109.44       68.30       186.86
slower tau against the pair (%)   82.3         58.6
CLK capacitance (fF)              1.622        1.576        4.076       3.986
idle energy (fJ)                  68.38        54.25        82.36       65.64
idle energy against the pair (%)  83.0         82.6
area (um2)                        45.04        45.04        40.04       40.04
================================  ===========  ===========  ==========  ==========

The sweep's schematic estimate of the drawn point, with the drawn cell's own wiring, gave 49.66 ps, 54.74 ps and 56.51 ps for the three taus and 67.36 fJ idle at tt, within 2.8% and 1.5% of the extracted cell. The idle energy misses the design point's target of 80%, and Sizing of the first stage ("Layout trials for energy") gives the layouts that came under it and why they were not taken.
