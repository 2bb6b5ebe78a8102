* two_gates, with wiring capacitors as signoff extract writes them
.subckt two_gates A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15
X2 Y Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Cw0 A VGND 1e-16
Cw1 VPB A 2e-16
Cw2 VGND Y 4e-16
.ends two_gates
