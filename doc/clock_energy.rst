Clock load and energy
=====================

The bench ``clock_sync2_1`` (``whetsync/study/clock.py``) is a ``[[bench]]`` of ``signoff/whetsync.toml``, and ``make`` runs the same code once a corner on two chained sky130_fd_sc_hd__dfxtp_1 into ``build/study/clock_dfxtp_1_CORNER.json``, which the bench reads as the metastability bench reads its reference. Each subject runs three transients in one ngspice process with one thread: D held low, D held high and D toggling, each over 11 cycles of a 100 MHz clock at 50% duty with 0.15 ns edges and 2 fF on Q. D moves a quarter period after each rising clock edge with a 0.04 ns edge.

Method
------

- The clock pin capacitance is the charge from the clock source over each rising and each falling edge of the last 8 cycles of the D-low run, over the swing, averaged over rise and fall. For the pair it is the charge into both CLK pins.
- The energy a cycle is the charge from VPWR over the last 8 cycles times VDD, over 8. The idle figure is the mean of the D-low and D-high runs.
- Until issue 23 the bench ran 5 cycles to settle and measured 20. ``python -m whetsync.study.clock lengths`` runs both lengths on a synchroniser and on its kit pair at both corners, and the shorter one was taken because no figure moved by more than 0.046% (Build times, "Shorter clock bench", holds the table). A new synchroniser is run at both lengths before its bench uses the shorter one.
- The bench fails when Q leaves its rail by more than 10% of VDD in an idle run, or when Q does not rise and fall once in each pair of cycles of the toggling run.
- The energy of the clock and data drivers is not in the figure. It follows from the pin capacitances, and D of whs_sync2_1 (8.2 fF at tt) goes straight into a transmission gate, where D of dfxtp_1 has 1.68 fF in the kit's Liberty.

The largest time step is 30 ps. Halving it moved no figure of either subject by more than 0.3% at tt and 0.08% at ss. Halving 35 ps moved the pair's toggling energy by 0.66%, and at 20 ps ngspice stopped both subjects with a timestep too small on a clock edge, so a new step must be tried on both subjects at both corners.

The crosscheck (``build/char/crosscheck.txt``) runs the bench's capacitance code on whs_sync2_1 at tt and compares it with the gate-area estimate of the one clock inverter that CLK drives, plus the extracted wiring on CLK. It must agree within 25%.

Figures
-------

The figures are those of the sized cell at 8 cycles after 3, from the ``make check`` run of issue 23 on the 8-core machine.

===============================  ==============  ===============  ==============  ===============
figure                           whs_sync2_1 tt  dfxtp_1 pair tt  whs_sync2_1 ss  dfxtp_1 pair ss
===============================  ==============  ===============  ==============  ===============
clock pin capacitance (fF)       1.614           4.076            1.568           3.986
energy a cycle, D low (fJ)       80.09           82.32            63.44           65.62
energy a cycle, D high (fJ)      77.94           82.40            61.68           65.67
energy a cycle, D idle (fJ)      79.01           82.36            62.56           65.64
energy a cycle, D toggling (fJ)  163.88          165.94           129.52          130.86
===============================  ==============  ===============  ==============  ===============

Against the pair the cell's clock pin is 39.6% at tt and 39.3% at ss, its idle energy 95.9% and 95.3%, and its toggling energy 98.8% and 99.0%, so the three rows pass at both corners against at most 100%, the energy rows with little margin. At the first drawing the idle energy was 81.8% and the toggling energy 78.6% at tt. The crosscheck gave 1.614 fF against an estimate of 1.683 fF, -4.1%. The kit's Liberty gives dfxtp_1's CLK 1.794 fF, so 3.588 fF for the pair against the 4.076 fF measured here. That comparison is not a check.
