* both stages in the lower half, so nothing crosses
.SUBCKT case_pair_lower A VGND VNB VPB VPWR Z
MMN1 Z A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP1 Z A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS case_pair_lower

.SUBCKT case_pair_upper B VGND VNB VPB VPWR Y
MMN1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS case_pair_upper
