* whs_schmittbuf_1 as extracted, and an inverting variant with a second output inverter
.subckt whs_schmittbuf_1 A VGND VNB VPB VPWR X
X0 VPWR xb nmid VNB sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.3 as=0.143 ps=1.62 w=0.55 l=0.15
X1 VPWR xb X VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1482 pd=1.19 as=0.2054 ps=2.1 w=0.79 l=0.15
X2 VGND xb pmid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.143 pd=1.62 as=0.143 ps=1.62 w=0.55 l=0.15
X3 VGND xb X VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.92 as=0.1352 ps=1.56 w=0.52 l=0.15
X4 xb A pmid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 pmid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.08775 pd=0.92 as=0.1482 ps=1.19 w=0.65 l=0.15
X6 xb A nmid VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0702 ps=0.79 w=0.52 l=0.15
X7 nmid A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0702 pd=0.79 as=0.104 ps=0.92 w=0.52 l=0.15
Cw7 A xb 2.267e-16
Cw30 X xb 7.343e-17
.ends whs_schmittbuf_1

.subckt schmittinv_standin A VGND VNB VPB VPWR Y
X0 VPWR xb nmid VNB sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.3 as=0.143 ps=1.62 w=0.55 l=0.15
X1 VPWR xb x VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1482 pd=1.19 as=0.2054 ps=2.1 w=0.79 l=0.15
X2 VGND xb pmid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.143 pd=1.62 as=0.143 ps=1.62 w=0.55 l=0.15
X3 VGND xb x VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.92 as=0.1352 ps=1.56 w=0.52 l=0.15
X4 xb A pmid VPB sky130_fd_pr__pfet_01v8_hvt ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15
X5 pmid A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.08775 pd=0.92 as=0.1482 ps=1.19 w=0.65 l=0.15
X6 xb A nmid VNB sky130_fd_pr__nfet_01v8 ad=0.1352 pd=1.56 as=0.0702 ps=0.79 w=0.52 l=0.15
X7 nmid A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.0702 pd=0.79 as=0.104 ps=0.92 w=0.52 l=0.15
X8 VPWR x Y VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1482 pd=1.19 as=0.2054 ps=2.1 w=0.79 l=0.15
X9 VGND x Y VNB sky130_fd_pr__nfet_01v8 ad=0.104 pd=0.92 as=0.1352 ps=1.56 w=0.52 l=0.15
.ends schmittinv_standin
