.subckt area_unknown a vss
XD1 a vss sky130_fd_pr__diode_pw2nd_05v5 area=1
.ends
