Metastability study
===================

The bench ``meta_sync2_1`` (``whetsync/study/meta.py``) is a ``[[bench]]`` of ``signoff/whetsync.toml``, so only ``signoff run`` starts it, at each corner on signoff's extracted netlist. ``make`` runs the same code once a corner on two chained sky130_fd_sc_hd__dfxtp_1 from the netlist that ``signoff extract`` writes from the kit's layout, into ``build/study/dfxtp_1_CORNER.json``. The bench reads that file and fails when it is missing or was made at another corner, process, VDD or temperature. It follows Lecture 11 ("Metastability", "Synchronizers").

Method
------

Each subject runs in one ngspice process with one thread, driven through a pipe so that the models are read once and each run is decided from the one before. The process holds three circuits, because ``.ic`` cannot be changed between runs: the capture, the master loop and the slave loop.

1. **Capture.** The clock and data edges and the load are those of the constraint search (CLK 0.15 ns, D 0.04 ns, 2 fF on Q), so the characteriser's critical offset holds. D rises as a tanh with the same 20% to 80% time, which puts no breakpoint into a run that moves with the offset. A run starts from an operating point with CLK and D low and every loop at its level, and stops as soon as q1 passes 95% of VDD (captured) or the master loop's first net is back within 5% of its old rail after both edges (missed). A run that does neither in 10 ns fails.
2. **Critical offset.** A cell's bisection starts from the characteriser's points of D rising on the setup side: the greatest offset that misses below the least that captures. A kit reference's starts from the kit's own Liberty for its corner, between minus hold and setup of D rising, padded by 5 ps, and stops with a message unless both ends resolve to opposite rails at ordinary tolerances (review U3, since issue 31; before, dfxtp_1 started from its characterisation points at tt and 100 ps about them at ss). It runs at ordinary tolerances down to 100 fs. Then both ends are run at tight tolerances and the bracket is widened by its own width, up to six times, until they resolve to opposite rails (review S2), and the bisection goes on below 1e-19 s, a tenth of the fit's smallest offset.
3. **Slope.** Clock-to-q1 is run at three offsets a decade from 10 ps down to 1e-18 s past the critical offset. A point that resolves to the other side, and every point below it, is left out as under the solver's floor. From the smallest offset up, each point is run again ten times tighter until one moves by less than 1%, and the points below it are left out (review L3). The fit is a least-squares line of clock-to-q1 against the natural log of the offset over the deepest two decades that are left, and the bench fails when the local slopes of those two decades differ by more than 5% of the deeper one (review T1). Tau is minus the slope. The window in which a run is still unresolved at time t is 2 exp((intercept - t) / tau), both sides of the critical offset counted alike, so T0 = 2 exp(intercept / tau).
4. **Isolated loops.** The master loop (m1 and m1_b, or a_466_413 and a_634_159 in dfxtp_1) with CLK held high and the slave loop (s1 and q1, or a_891_413 and a_1059_315) with CLK held low each start from ``.ic`` on their first net. Its value is bisected between 0.2 and 0.8 of VDD to the balance point, with the same tolerances, reruns and fit, at three values a decade from 1 mV down to 0.1 uV past it, each run timed to 10% from the rail (review L3). The offset is that of the first net, which ``.ic`` holds at the operating point. The second net follows through its inverter, so near the balance point the difference of the two moves in proportion and the slope is the same.
5. **MTBF.** MTBF = Tc e^E / (N T0), Lecture 11 ("Synchronizers"), with Tc = 10 ns at 50% duty and N = 10 MHz. E = T_high / tau + (T_low - t_setup) / tau_slave. The high phase resolves in the master loop at the slope's tau, and the low phase in the slave loop, less the setup of the next stage (review S1). t_setup is the greater of the two data edges' setup of the corner's Liberty, ours for whs_sync2_1 (its first stage, which the second repeats) and the kit's for dfxtp_1 at CLK 0.15 ns and D 0.04 ns.
6. **Figures.** tau_ps and ref_tau_ps are the slower of the slope's tau and the slave loop's, which tau_vs_ref_pct compares. tau_agreement_pct compares the slope's tau with the isolated master loop's (tau_pair_ps). The bench also prints tau_slope_ps, tau_slave_ps, t0_ps, the exponent, mtbf_years and the reference's figures, and the local tau of every decade.

The review rows named above are those of Design review.

Tolerances
----------

===============================================  ======  =====  =======  ====  =====  ====
tolerances                                       reltol  vntol  chgtol   step  trtol  itl1
===============================================  ======  =====  =======  ====  =====  ====
ordinary, which rail wins                        1e-3    1 uV   1e-14 C  3 ps  7      100
tight, the rest of the bisection and the points  1e-7    10 pV  1e-19 C  1 ps  1e6    1000
rerun of the smallest points                     1e-8    1 pV   1e-20 C  1 ps  1e6    1000
===============================================  ======  =====  =======  ====  =====  ====

The tight trtol is so large that the step is never cut for truncation error, so the tight runs share their time points. Each of the reasons below comes from a trial at tt made while the bench was developed, except the fourth, which comes from the work of issue 23.

- With ngspice's own step control the runs' time points differed with the offset, and below about 2e-17 s (reltol 1e-6) or 5e-18 s (1e-7) runs resolved to either side in no order. On the fixed grid the curve was smooth down to 1e-18 s.
- On the fixed grid the critical offset moved by 4.3e-18 s from reltol 1e-6 to 1e-7, and by 1e-19 s from 1e-7 to 1e-8, so the tight runs take 1e-7.
- The rerun keeps the 1 ps step. A step of 0.1 ps moves the critical offset by 0.31 fs by itself, which would leave out every point below about 30 fs for a shift that does not touch the slope. abstol keeps ngspice's 1 pA, because a tenth of it with a 0.1 ps step stopped ngspice with a timestep too small at the clock edge.
- The points above the fitted decades only show the bend, and the plan had them at ordinary tolerances to save time. Run so in issue 23, the point 10 fs past the critical offset resolved to the other rail on whs_sync2_1 and dfxtp_1 at both corners, because the ordinary critical offset lies more than 10 fs further out, and the top decade's local tau moved by up to 1.08%. The saving was about 4% of a bench, so every point stays tight (Build times, "Metastability points above the fit at ordinary tolerances").
- At reltol 1e-8 ngspice found no operating point within 100 iterations, and did within 1000.

Figures
-------

The figures below are those of the cell at its design point (one-finger loops, see Sizing of the first stage), from the ``make check`` run of issue 30 on the 8-core machine, which shared the machine with the sizing sweep, so its minutes are long. The dfxtp_1 pair was measured by ``make`` in the same session with the same code. A subject takes one ngspice process with one thread at each corner.

==========================================  ==============  ===============  ==============  ===============
figure                                      whs_sync2_1 tt  dfxtp_1 pair tt  whs_sync2_1 ss  dfxtp_1 pair ss
==========================================  ==============  ===============  ==============  ===============
tau from the slope (ps)                     48.86           70.59            95.33           165.78
tau of the isolated master loop (ps)        54.63           72.39            99.71           168.55
tau of the isolated slave loop (ps)         58.13           68.30            109.44          186.86
slower of the slope's and the slave's (ps)  58.13           70.59            109.44          186.86
T0 (ps)                                     114846          1317             84841           550.6
exponent of the MTBF                        188.29          142.81           98.04           55.66
MTBF at 100 MHz and 10 MHz of data (years)  1.6e66          2.5e48           1.4e27          8.6e10
critical offset, D rising (ps)              -139.47         22.02            -206.34         59.41
ngspice runs                                146             145              146             148
minutes                                     2.65            2.26             1.98            3.58
==========================================  ==============  ===============  ==============  ===============

tau_vs_ref_pct is 82.3% at tt and 58.6% at ss against at most 100%, and within the design point's 90%. The slower loop is the slave loop at both corners. tau_agreement_pct is 10.6% at tt and 4.4% at ss against at most 25%. The resolution sizing of issue 18 gave 54.2% and 39.5%, and the first drawing, with every device 0.42 um and hvt, 126.9% and 142.5% (Design review, row T1, gives the 126.9% as that of the CI run on commit 25182aa).

The critical offset lies 139 ps after the clock edge at tt, because the master's p-device, whose gate is clk_p, stays open until clk_p rises (Sizing of the first stage, "Layout trials for energy").

A subject costs 31 to 35 bisection runs, 22 points and one to three reruns for the slope, and about 45 runs for each loop, not the 33 runs that the plan expected, because the fit reaches 1e-18 s and the loops have their own bisections.

Local tau
---------

The local tau of each decade shows the bend that the fit must be clear of. The fit takes the deepest two decades that pass their reruns: 2.15e-18 to 2.15e-16 s for whs_sync2_1 at tt, whose 1e-18 s point moved 1.49% in its rerun, and 4.64e-18 to 4.64e-16 s at ss, where its points at 1e-18 and 2.15e-18 s moved 2.35% and 1.29%. dfxtp_1 takes 2.15e-18 to 2.15e-16 s at both corners, its 1e-18 s point having moved 1.04% at tt and 2.07% at ss. The figures (ps) are those of the same run.

==============  ==============  ==========  ==============  ==========
decade (s)      whs_sync2_1 tt  dfxtp_1 tt  whs_sync2_1 ss  dfxtp_1 ss
==============  ==============  ==========  ==============  ==========
1e-11 to 1e-12  30.59           34.68       70.13           117.63
1e-12 to 1e-13  37.04           66.96       83.68           161.01
1e-13 to 1e-14  40.70           68.98       90.17           164.44
1e-14 to 1e-15  44.56           69.99       93.22           165.79
1e-15 to 1e-16  47.53           70.43       94.65           166.02
1e-16 to 1e-17  48.83           70.64       95.45           165.96
1e-17 to 1e-18  48.97           70.29       96.54           164.70
==============  ==============  ==========  ==============  ==========

T0 is large and moves with the corner because the fit's line is carried back from 1e-18 s, past the bend, to the clock edge. The cell's local tau rises from 30.6 ps at 10 ps to 49.0 ps at 1e-18 s, and its T0 is about 115 ns at tt, which the exponent of 188 outweighs. The isolated loops run from 1 mV to 0.1 uV.
