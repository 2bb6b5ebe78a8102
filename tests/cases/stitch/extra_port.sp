* a lower half with a port that its drawing lacks
.SUBCKT whs_sync2_1_lower CLK D EN VGND VNB VPB VPWR clk_n clk_p q1
MMN1 clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP1 clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MMN2 clk_p clk_n VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN3 q1 D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN4 q1 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS whs_sync2_1_lower
