.SUBCKT case_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15
MMN1 Y A VGND VNB nokit_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
.ENDS case_inv
