* whs_sync2r_1 in two halves. The lower half's outputs that are the upper half's inputs cross between them, and rst crosses the other way.
.SUBCKT whs_sync2r_1_lower CLK D rst VGND VNB VPB VPWR clk_n clk_p q1
* CLOCK PHASES
MMNck1 clk_n CLK VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* pfet_01v8 in the phase drivers, so that clk_p rises soon enough after CLK for clock-to-q1 to rise
* monotonically towards the critical offset and release of RESET_B
MMPck1 clk_n CLK VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMNck2 clk_p clk_n VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* Two p fingers on clk_p: with one, clock-to-q1 of a rising D falls again after its least point
MMPck2 clk_p clk_n VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMPck2b clk_p clk_n VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* STAGE 1
MMN1tg D clk_n m1 VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1tg D clk_p m1 VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1mi m1_b m1 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* pfet_01v8 in the master loop: an hvt p-device is barely on at the balance point, and the loop resolves faster with the standard threshold
MMP1mi m1_b m1 VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1mc m1 clk_p fm1n VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1md fm1n m1_b VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* pfet_01v8, the master loop's clocked feedback, for the same reason
MMP1mc m1 clk_n fm1p VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* pfet_01v8, the master loop's feedback data device
MMP1md fm1p m1_b VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1sg m1_b clk_p s1 VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP1sg m1_b clk_n s1 VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1si q1 s1 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* pfet_01v8 in the slave loop, which holds an undecided q1 through the low phase
MMP1si q1 s1 VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1sc s1 clk_n fs1n VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1sd fs1n q1 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* pfet_01v8, the slave loop's clocked feedback
MMP1sc s1 clk_p fs1p VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* pfet_01v8, the slave loop's feedback data device
MMP1sd fs1p q1 VPWR VPB sky130_fd_pr__pfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* CLEAR OF STAGE 1, FROM rst
* The master is cleared only while it holds, through clk_p, so that it never drives against D.
MMN1rc m1 clk_p fr1 VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1rr fr1 rst VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS whs_sync2r_1_lower

.SUBCKT whs_sync2r_1_upper clk_n clk_p q1 RESET_B VGND VNB VPB VPWR Q rst
* STAGE 2
MMN2tg q1 clk_n m2 VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2tg q1 clk_p m2 VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2mi m2_b m2 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2mi m2_b m2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2mc m2 clk_p fm2n VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2md fm2n m2_b VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2mc m2 clk_n fm2p VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2md fm2p m2_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2sg m2_b clk_p s2 VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2sg m2_b clk_n s2 VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2si s2_b s2 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2si s2_b s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2sc s2 clk_n fs2n VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2sd fs2n s2_b VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2sc s2 clk_p fs2p VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMP2sd fs2p s2_b VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* CLEAR
* No clear device sits in series with a loop. Each pulls a loop node low beside it, and wins against
* the one or two p-devices that hold the node high until the loop turns over.
MMNrst rst RESET_B VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMPrst rst RESET_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN1rq q1 rst VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* Stage 2's master takes the cleared q1 while open, so its clear needs no clock device.
MMN2rm m2 rst VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2rmb m2 rst VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMN2rq s2_b rst VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
* OUTPUT, TWO FINGERS
MMNqa Q s2 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMNqb Q s2 VGND VNB sky130_fd_pr__nfet_01v8 m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMPqa Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
MMPqb Q s2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt m=1 w=0.42 l=0.15 mult=1 sa=0.265
+ sb=0.265 sd=0.28 topography=normal area=0.063 perim=1.14
.ENDS whs_sync2r_1_upper
