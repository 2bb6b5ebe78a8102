* Level 1 stand-ins for the kit's devices, so that the bench tests run without the PDK
.temp 25
.param vdd=1.8
.model standin_n nmos level=1 vto=0.45 kp=250u gamma=0.4 phi=0.7 lambda=0.1 tox=4.1n cgso=3e-10 cgdo=3e-10 cj=1e-3
.model standin_p pmos level=1 vto=-0.5 kp=90u gamma=0.4 phi=0.7 lambda=0.1 tox=4.1n cgso=3e-10 cgdo=3e-10 cj=1e-3

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 ad=0 pd=0 as=0 ps=0
m0 d g s b standin_n w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends

.subckt sky130_fd_pr__pfet_01v8_hvt d g s b w=1 l=0.15 ad=0 pd=0 as=0 ps=0
m0 d g s b standin_p w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15 ad=0 pd=0 as=0 ps=0
m0 d g s b standin_p w={w*1e-6} l={l*1e-6} ad={ad*1e-12} as={as*1e-12} pd={pd*1e-6} ps={ps*1e-6}
.ends
