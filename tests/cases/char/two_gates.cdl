.SUBCKT two_gates A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=1.0 l=0.15
MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=2.0 l=0.15
MMN2 Y Y VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
.ENDS two_gates
