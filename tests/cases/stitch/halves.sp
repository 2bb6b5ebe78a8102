* case_pair in two halves, crossing nets x and y
.SUBCKT case_pair_lower A VGND VNB VPB VPWR x y
MMN1 x A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP1 x A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MMN2 y x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP2 y x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS case_pair_lower

.SUBCKT case_pair_upper x y VGND VNB VPB VPWR Z
MMN1 Z x n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMN2 n1 y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
MMP1 Z x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
MMP2 Z y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ENDS case_pair_upper
