.subckt area_cell a b vdd vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 mult=1 m=1
XM2 a b vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 mult=1 m=1
XM3 a vdd a vss sky130_fd_pr__nfet_03v3_nvt L=0.5 W=80 nf=16 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=1 m=1
XR1 a b vss sky130_fd_pr__res_high_po_1p41 L=20 mult=1 m=1
XR2 a vss vss sky130_fd_pr__res_high_po_0p35 L=8 mult=1 m=1
Cw1 a vss 2f m=1
.ends
