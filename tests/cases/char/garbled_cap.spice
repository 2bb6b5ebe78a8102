* a capacitor with no value
.subckt two_gates A VGND VNB VPB VPWR Y
Cw0 A VGND
.ends two_gates
