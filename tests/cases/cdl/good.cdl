.SUBCKT case_inv A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15
MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15
.ENDS case_inv

.subckt case_nand A B VGND VNB VPB VPWR Y $ two inputs
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* pull-down stack
MMN1 Y A mid VNB sky130_fd_pr__nfet_01v8 m=1 w=0.65
+ l=0.15 mult=1 sa=0.265
+ sb=0.265 topography=normal
MMN2 mid B VGND VNB sky130_fd_pr__nfet_01v8 m=2 w = 0.65 l=0.15
* pull-up pair
MMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=1.0 l=0.15 $ hvt
MMP2 Y B VPWR VPB
+ SKY130_FD_PR__PFET_01V8 m=1 w=0.42u l=0.15
.ends
