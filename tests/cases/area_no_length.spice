.subckt area_no_length a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 W=4 nf=1 mult=1 m=1
.ends
