v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 0 0 0 {name=R1
L=36.4
mult=1
model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l_0_30 lab=vctrl}
C {lab_pin.sym} 0 -30 0 0 {name=l_0_-30 lab=zero}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=vss}
T {8.66 kohm, wide for matching and low 1/f} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C1_1
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l_360_-30 lab=zero}
C {lab_pin.sym} 360 30 0 0 {name=l_360_30 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C1_2
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l_720_-30 lab=zero}
C {lab_pin.sym} 720 30 0 0 {name=l_720_30 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C1_3
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l_1080_-30 lab=zero}
C {lab_pin.sym} 1080 30 0 0 {name=l_1080_30 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C1_4
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l_1440_-30 lab=zero}
C {lab_pin.sym} 1440 30 0 0 {name=l_1440_30 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1_5
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l_1800_-30 lab=zero}
C {lab_pin.sym} 1800 30 0 0 {name=l_1800_30 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C1_6
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 190 0 0 {name=l_0_190 lab=zero}
C {lab_pin.sym} 0 250 0 0 {name=l_0_250 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 220 0 0 {name=C1_7
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 190 0 0 {name=l_360_190 lab=zero}
C {lab_pin.sym} 360 250 0 0 {name=l_360_250 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 220 0 0 {name=C1_8
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_720_190 lab=zero}
C {lab_pin.sym} 720 250 0 0 {name=l_720_250 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 220 0 0 {name=C1_9
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l_1080_190 lab=zero}
C {lab_pin.sym} 1080 250 0 0 {name=l_1080_250 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 220 0 0 {name=C1_10
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 190 0 0 {name=l_1440_190 lab=zero}
C {lab_pin.sym} 1440 250 0 0 {name=l_1440_250 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 1400 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 220 0 0 {name=C1_11
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 190 0 0 {name=l_1800_190 lab=zero}
C {lab_pin.sym} 1800 250 0 0 {name=l_1800_250 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 440 0 0 {name=C1_12
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 410 0 0 {name=l_0_410 lab=zero}
C {lab_pin.sym} 0 470 0 0 {name=l_0_470 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} -40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 440 0 0 {name=C1_13
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=l_360_410 lab=zero}
C {lab_pin.sym} 360 470 0 0 {name=l_360_470 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 320 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 440 0 0 {name=C1_14
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 410 0 0 {name=l_720_410 lab=zero}
C {lab_pin.sym} 720 470 0 0 {name=l_720_470 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 440 0 0 {name=C1_15
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 410 0 0 {name=l_1080_410 lab=zero}
C {lab_pin.sym} 1080 470 0 0 {name=l_1080_470 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 1040 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 440 0 0 {name=C1_16
W=40
L=39.55
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 410 0 0 {name=l_1440_410 lab=zero}
C {lab_pin.sym} 1440 470 0 0 {name=l_1440_470 lab=vss}
T {one of 16 tiles of C1, 51 pF in all, bottom plate on vss} 1400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 440 0 0 {name=C2
W=22.87
L=22.87
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 410 0 0 {name=l_1800_410 lab=vctrl}
C {lab_pin.sym} 1800 470 0 0 {name=l_1800_470 lab=vss}
T {discrete part of C2, 1.06 pF, bottom plate on vss} 1760 500 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 660 0 0 {name=Cw1 gnd=vss value=20f m=1}
C {lab_pin.sym} 0 650 0 0 {name=l_0_650 lab=vctrl}
T {wire load} -40 720 0 0 0.2 0.2 {}
C {parax_cap.sym} 360 660 0 0 {name=Cw2 gnd=vss value=30f m=1}
C {lab_pin.sym} 360 650 0 0 {name=l_360_650 lab=zero}
T {wire load} 320 720 0 0 0.2 0.2 {}
