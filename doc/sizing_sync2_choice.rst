We drew the point ``chosen``: three 0.42 um inverter fingers and three data fingers, n and p alike, in each loop of the first stage, one finger for each loop's clock devices and for both transmission gates, pfet_01v8 for every p-device of both loops, and a clk_p driver with one n finger and three p fingers. The second stage, the output driver and the clk_n driver keep their 0.42 um hvt devices, because they only carry a resolved level or load CLK.

- pfet_01v8 in the loops is the largest single step. At one finger it takes tau from the slope from 102 ps to 64 ps at tt with no change in clock charge or energy, because an hvt p-device is barely on at the balance point.
- Fingers on the inverters and the data devices lower tau further at no cost in clock charge or idle energy, because their gates carry loop nodes and not a clock. Fingers on the clock devices of the feedback load clk_n and clk_p and cost about 2 to 5 fJ a cycle for little tau, so they stay at one.
- Three fingers (odd) keep each loop on one straight row of shared diffusion, from the stack node through rails and outputs, where two or four leave a diffusion break. Equal n and p counts (3/3) gave a little less tau than 2/3, and the n fingers share the p fingers' gate columns, so they cost no width.
- The clk_p driver's extra p fingers bring clk_p up closer behind clk_n and shorten the least clock-to-q1. With one or two p fingers the drawn cell's clock-to-q1 at ss dipped by 0.37 ps as D came within 40 ps of the edge, and the characteriser refuses a curve that falls by more than 0.1 ps towards the critical offset. With three the curve rose monotonically in the same sweep, so we took three.

On the extracted cell in the ``make check`` run of issue 18 the drawn point gave, against two dfxtp_1:

================================  ===========  ===========  ==========  ==========
figure                            cell tt      cell ss      pair tt     pair ss
================================  ===========  ===========  ==========  ==========
tau from the slope (ps)           35.44        69.15        70.80       165.45
tau, isolated master loop (ps)    37.48        70.90        72.39       168.55
tau, isolated slave loop (ps)     38.39        73.85        68.30       186.86
slower tau against the pair (%)   54.2         39.5
CLK capacitance (fF)              1.614        1.568        4.076       3.986
idle energy (fJ)                  78.99        62.54        82.35       65.63
idle energy against the pair (%)  95.9         95.3
area (um2)                        67.56        67.56        40.04       40.04
================================  ===========  ===========  ==========  ==========

The issue's targets are met at ss for tau and clock charge, and missed at tt for tau (the slope's tau is 50.05% of the pair's and the slave loop's 54.2%, against 50%), at both corners for idle energy (95.9% and 95.3% against 85%) and for area (67.56 um2 against 40.04 um2). The table's schematic estimate of the drawn point, with the drawn cell's wiring and one junction estimate for every finger, gave 36.34 ps, 38.54 ps and 38.91 ps for the three taus and 78.33 fJ idle at tt, within 2.9% and 0.9% of the extracted cell. Most of the energy miss is the wiring of the 27-site cell, which costs the one-finger point about 7 fJ a cycle against the first drawing's wiring.
