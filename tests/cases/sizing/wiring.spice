* whs_sync2_1, a few lines of its extracted netlist for the sizing tests
.subckt whs_sync2_1 CLK D VGND VNB VPB VPWR Q
X0 VGND s2 Q VNB sky130_fd_pr__nfet_01v8 ad=0.0693 pd=0.75 as=0.1638 ps=1.62 w=0.42 l=0.15
X1 m2 clk_n q1 VNB sky130_fd_pr__nfet_01v8 ad=0.1449 pd=1.11 as=0.1638 ps=1.62 w=0.42 l=0.15
Cw0 CLK VGND 1.817e-17
Cw1 CLK clk_n 1.4983e-16
Cw2 m2 q1 6.274e-17
Cw3 q1 s1 3.1778e-16
.ends whs_sync2_1
