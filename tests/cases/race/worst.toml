# The run of each process with the largest move of m2 in the signoff run of race_sync2_1 on the
# sized whs_sync2_1 (three inverter and data fingers in each first-stage loop, the clk_p driver
# with three p fingers). at_ps is the time of the peak from the foot of the capturing clock ramp.
[ff]
temp = -40
slew_ps = 50
sense = "falling"
peak_pct = 5.621
at_ps = 117

[fs]
temp = -40
slew_ps = 50
sense = "falling"
peak_pct = 4.676
at_ps = 147

[sf]
temp = -40
slew_ps = 50
sense = "falling"
peak_pct = 7.206
at_ps = 140
