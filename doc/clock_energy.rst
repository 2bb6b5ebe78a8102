Clock load and energy
=====================

The bench ``clock_sync2_1`` (``whetsync/study/clock.py``) is a ``[[bench]]`` of ``signoff/whetsync.toml``, and ``make`` runs the same code once a corner on two chained sky130_fd_sc_hd__dfxtp_1 into ``build/study/clock_dfxtp_1_CORNER.json``, which the bench reads as the metastability bench reads its reference. Each subject runs three transients in one ngspice process with one thread: D held low, D held high and D toggling, each over 11 cycles of a 100 MHz clock at 50% duty with 0.15 ns edges and 2 fF on Q. D moves a quarter period after each rising clock edge with a 0.04 ns edge.

Method
------

- The clock pin capacitance is the charge from the clock source over each rising and each falling edge of the last 8 cycles of the D-low run, over the swing, averaged over rise and fall. For the pair it is the charge into both CLK pins.
- The energy a cycle is the charge from VPWR over the last 8 cycles times VDD, over 8. The idle figure is the mean of the D-low and D-high runs.
- Until issue 23 the bench ran 5 cycles to settle and measured 20. ``python -m whetsync.study.clock lengths`` runs both lengths on a synchroniser and on its kit pair at both corners, and the shorter one was taken because no figure moved by more than 0.046% (Build times, "Shorter clock bench", holds the table). A new synchroniser is run at both lengths before its bench uses the shorter one, and so is a redrawn one: on the design point of issue 30 no figure of the cell or the pair moved by more than 0.034% at either corner. On whs_sync2r_1 and two dfrtp_1 in issue 31 no VPWR or capacitance figure moved by more than 0.05%, and the drivers' shares, new in that issue, by up to 0.916% (the D driver of whs_sync2r_1 at ss), within the 1%.
- The bench fails when Q leaves its rail by more than 10% of VDD in an idle run, or when Q does not rise and fall once in each pair of cycles of the toggling run.
- The energy of the clock and data drivers is not in the VPWR figure. The bench gives it beside that figure, as VDD times the charge that each source delivers from each rising edge to the next falling one over the measured cycles: one CLK edge a cycle, and one D edge in two cycles in the toggling run (review U4). Integrated over whole cycles it comes out near zero, because the charge of each rise returns on each fall, and counted on both edges it is doubled. The same code on ideal 10 fF capacitors gives 32.400 fJ a cycle like CLK and 16.200 fJ like D at 1.8 V in the crosscheck that ``make`` runs. D of whs_sync2_1 (5.13 fF at tt) goes straight into a transmission gate, where D of dfxtp_1 has 1.68 fF in the kit's Liberty, so the cell's drivers pay more for a toggling D than the pair's.

The largest time step is 30 ps. Halving it moved no figure of either subject by more than 0.3% at tt and 0.08% at ss. Halving 35 ps moved the pair's toggling energy by 0.66%, and at 20 ps ngspice stopped both subjects with a timestep too small on a clock edge, so a new step must be tried on both subjects at both corners.

The crosscheck (``build/char/crosscheck.txt``) runs the bench's capacitance code on whs_sync2_1 at tt and compares it with the gate-area estimate of the one clock inverter that CLK drives, plus the extracted wiring on CLK. It must agree within 25%.

Figures
-------

The figures are those of the cell at its design point, from the ``make check`` run of issue 30 on the 8-core machine, at 8 cycles after 3.

===============================  ==============  ===============  ==============  ===============
figure                           whs_sync2_1 tt  dfxtp_1 pair tt  whs_sync2_1 ss  dfxtp_1 pair ss
===============================  ==============  ===============  ==============  ===============
clock pin capacitance (fF)       1.622           4.076            1.576           3.986
energy a cycle, D low (fJ)       69.42           82.32            55.09           65.62
energy a cycle, D high (fJ)      67.34           82.40            53.41           65.67
energy a cycle, D idle (fJ)      68.38           82.36            54.25           65.64
energy a cycle, D toggling (fJ)  132.32          165.94           105.08          130.86
===============================  ==============  ===============  ==============  ===============

Against the pair the cell's clock pin is 39.8% at tt and 39.5% at ss, its idle energy 83.0% and 82.6%, and its toggling energy 79.7% and 80.3%, so the three rows pass at both corners against at most 100%. The resolution sizing of issue 18 gave 95.9% and 95.3% idle and 98.8% and 99.0% toggling, and the first drawing 81.8% idle and 78.6% toggling at tt. The crosscheck gave 1.622 fF against an estimate of 1.700 fF, -4.6%. The kit's Liberty gives dfxtp_1's CLK 1.794 fF, so 3.588 fF for the pair against the 4.076 fF measured here. That comparison is not a check.

Where the idle energy goes
--------------------------

``python -m whetsync.study.split`` (``whetsync/study/split.py``), which ``make`` runs into ``build/study/split_tt.md``, splits the idle energy a cycle at tt among groups of devices, for the cell and for one dfxtp_1.

- A device belongs to the group of the net that it drives: the end of its channel away from a rail, or for a transfer device the end that no port and no device with a rail drives. A device in no group or in two stops the split.
- In a copy of the extracted netlist, each group's p-devices with VPWR at an end of their channel go onto a supply of their own, a source at VDD, and the bench's own integration takes each source's charge as it takes VPWR's. The unsplit netlist runs first in the same ngspice process.
- The groups must add up to the unsplit figure within 3%, or the split fails. What stays on VPWR in the copy (the p-devices' bodies on VPB and the capacitance to VPWR and VPB) returns its charge over whole cycles and is reported as not attributed.
- A node's capacitance, coupling to another group's nets included, is paid by the group whose p-device charges it, so a group that another group's nets kick can come out slightly negative.
- ``tests/test_split.py`` holds the method to a circuit whose parts are known in closed form: two clocked inverters into 30 fF and 60 fF of ideal capacitance, each part between C VDD\ :sup:`2` and 1.12 times it, and sums 3% off and just past it.

====================================  ===========  ==============
group, from the run of issue 30       whs_sync2_1  one dfxtp_1
====================================  ===========  ==============
phase drivers and the clock nets      69.39 fJ     41.16 fJ
first stage, or master latch          -0.18 fJ     -0.60 fJ
second stage, or slave latch          -0.85 fJ     0.60 fJ
output driver                         0.00 fJ      0.00 fJ
sum of the groups                     68.37 fJ     41.17 fJ
bench, unsplit                        68.38 fJ     41.18 fJ
====================================  ===========  ==============

All of the idle energy is the clock's: the phase drivers charge their own nets and every clocked gate on them, and with D held no loop node moves. One dfxtp_1 is half the pair's bench figure, and the same split of the pair gives its two copies within 0.01 fJ of each other. So the cell saves energy only by carrying less capacitance on its clock nets than two flops' clock inverters do, and Sizing of the first stage ("Layout trials for energy") gives what the wiring of the two phases costs.
