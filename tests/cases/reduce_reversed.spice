* mirror, extracted by Magic
.subckt mirror in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X2 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.58 ps=4.58 w=2 l=1
X3 in in in vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.3 as=0.5 ps=4.5 w=1 l=2
C0 out vss 0.4f
.ends mirror
