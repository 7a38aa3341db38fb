.subckt area_multiplier a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=2 m=1
.ends
