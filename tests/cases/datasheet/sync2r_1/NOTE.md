# Synthetic figure set of whs_sync2r_1

This figure set is synthetic. It stands in for a signoff run of whs_sync2r_1 in the datasheet tests. It was made before the cell was built in issue 31, and `make datasheet-figures` has not yet been run on the built cell to take a real one.

- The Liberty files and the LEF were typed as text, not written by the project's view writers. They hold only what the datasheet reads, with made-up figures. RESET_B has the standard groups: recovery_rising and removal_rising against CLK as scalars, min_pulse_width_low, and a clear arc from RESET_B on Q, positive_unate.
- The records of meta_sync2r_1 are those of meta_sync2_1 in the figure set one level up, renamed, so their figures are whs_sync2_1's and dfxtp_1's.
- The records of clock_sync2r_1 come from the clock bench on the stand-in netlist of whs_sync2r_1 (the extracted whs_sync2_1 with the clear devices of the schematic added), beside the dfrtp_1 reference at the same corner.
- The report and the values table hold made-up rows.
- The pages are what the writer made from these files.
