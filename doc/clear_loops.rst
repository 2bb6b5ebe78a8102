.. Written by python -m whetsync.study.clear loops --base build/extracted/whs_sync2_1.spice --drawn build/extracted/whs_sync2r_1.spice. Do not edit.

.. list-table::
   :header-rows: 1

   * - placement
     - loop it clears
     - master at tt (ps)
     - slave at tt (ps)
     - master at ss (ps)
     - slave at ss (ps)
   * - none
     - -
     - 54.63
     - 58.13
     - 99.71
     - 109.44
   * - master_nand
     - master
     - 59.19 (+8.3%)
     - 58.13 (+0.0%)
     - 107.21 (+7.5%)
     - 109.44 (+0.0%)
   * - master_nor
     - master
     - 64.25 (+17.6%)
     - 58.13 (+0.0%)
     - 112.85 (+13.2%)
     - 109.44 (-0.0%)
   * - master_beside
     - master
     - 60.18 (+10.2%)
     - 58.13 (-0.0%)
     - 107.25 (+7.6%)
     - 109.44 (-0.0%)
   * - master_beside_rst_first
     - master
     - 56.52 (+3.5%)
     - 58.13 (-0.0%)
     - 103.64 (+3.9%)
     - 109.44 (-0.0%)
   * - slave_nand
     - slave
     - 54.55 (-0.1%)
     - 63.67 (+9.5%)
     - 99.28 (-0.4%)
     - 118.41 (+8.2%)
   * - slave_nor
     - slave
     - 54.45 (-0.3%)
     - 66.55 (+14.5%)
     - 99.71 (-0.0%)
     - 121.69 (+11.2%)
   * - slave_pull_up
     - slave
     - 54.55 (-0.1%)
     - 59.93 (+3.1%)
     - 99.28 (-0.4%)
     - 111.27 (+1.7%)
   * - slave_beside
     - slave
     - 54.60 (-0.0%)
     - 59.46 (+2.3%)
     - 99.71 (-0.0%)
     - 112.34 (+2.6%)
   * - drawn
     - both
     - 66.50 (+21.7%)
     - 60.06 (+3.3%)
     - 119.13 (+19.5%)
     - 111.76 (+2.1%)
