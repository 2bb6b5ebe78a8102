.SUBCKT case_other A VGND VNB VPB VPWR Y
MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15
.ENDS case_other

.SUBCKT case_inv A VGND VPB VNB VPWR Y
MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15
.ENDS case_inv
