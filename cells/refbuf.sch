v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling, 3 pF keeps the bias resistor noise kT/C small, bottom plate on the driven side} -40 60 0 0 0.2 0.2 {}
T {input bias from the replica, 100 kohm and 3 pF give a 0.5 MHz high-pass corner} 320 60 0 0 0.2 0.2 {}
T {first stage, wide for low input noise, longer channel for gain} 680 60 0 0 0.2 0.2 {}
T {first stage, biased at its own trip point through the replica} 1040 60 0 0 0.2 0.2 {}
T {restores full swing, 1.5x to drive the wider output stage} 1400 60 0 0 0.2 0.2 {}
T {restores full swing, trip point matched to the first stage} 1760 60 0 0 0.2 0.2 {}
T {drives the detector, the logic clock and the output gates' reference inputs} -40 280 0 0 0.2 0.2 {}
T {16 um keeps the active rising edge near 55 ps with the output gates on ref, because a slower reference edge reaches the detector late against the feedback edge} 320 280 0 0 0.2 0.2 {}
T {wire load and the coupling cap bottom plate} 680 280 0 0 0.2 0.2 {}
T {wire load} 1040 280 0 0 0.2 0.2 {}
T {wire load} 1400 280 0 0 0.2 0.2 {}
T {wire load} 1760 280 0 0 0.2 0.2 {}
T {wire load} -40 500 0 0 0.2 0.2 {}
T {replica of M1n at half width, gate and drain joined, holds the input at the first stage's own trip point, so a slow sine is sliced at its centre whatever the output's average} 320 500 0 0 0.2 0.2 {}
T {replica of M1p at half width, same finger width and length so its trip point follows M1 within 4 mV over corners, 14 uA at tt} 680 500 0 0 0.2 0.2 {}
T {wire load} 1040 500 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ref_in}
C {opin.sym} -300 40 0 0 {name=p2 lab=ref_out}
C {iopin.sym} -300 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1
W=38.6
L=38.6
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_0_-30 lab=bias_in}
C {lab_pin.sym} 0 30 0 0 {name=l_0_30 lab=ref_in}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 0 0 0 {name=R1
L=100
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 30 0 0 {name=l_360_30 lab=replica}
C {lab_pin.sym} 360 -30 0 0 {name=l_360_-30 lab=bias_in}
C {lab_pin.sym} 340 0 0 0 {name=l_340_0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=M1n
L=0.3
W=4
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l_740_-30 lab=stage1}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 lab=bias_in}
C {lab_pin.sym} 740 30 2 0 {name=l_740_30 lab=vss}
C {lab_pin.sym} 740 0 2 0 {name=l_740_0 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M1p
L=0.3
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 2 0 {name=l_1100_30 lab=stage1}
C {lab_pin.sym} 1060 0 0 0 {name=l_1060_0 lab=bias_in}
C {lab_pin.sym} 1100 -30 2 0 {name=l_1100_-30 lab=vdd}
C {lab_pin.sym} 1100 0 2 0 {name=l_1100_0 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=M2n
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 2 0 {name=l_1460_-30 lab=stage2}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=stage1}
C {lab_pin.sym} 1460 30 2 0 {name=l_1460_30 lab=vss}
C {lab_pin.sym} 1460 0 2 0 {name=l_1460_0 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M2p
L=0.15
W=4.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 lab=stage2}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=stage1}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M3n
L=0.15
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=ref_out}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=stage2}
C {lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=vss}
C {lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=M3p
L=0.15
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 2 0 {name=l_380_250 lab=ref_out}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=stage2}
C {lab_pin.sym} 380 190 2 0 {name=l_380_190 lab=vdd}
C {lab_pin.sym} 380 220 2 0 {name=l_380_220 lab=vdd}
C {parax_cap.sym} 720 220 0 0 {name=Cw0 gnd=vss value=50f m=1}
C {lab_pin.sym} 720 210 0 0 {name=l_720_210 lab=ref_in}
C {parax_cap.sym} 1080 220 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 1080 210 0 0 {name=l_1080_210 lab=bias_in}
C {parax_cap.sym} 1440 220 0 0 {name=Cw2 gnd=vss value=2f m=1}
C {lab_pin.sym} 1440 210 0 0 {name=l_1440_210 lab=stage1}
C {parax_cap.sym} 1800 220 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 1800 210 0 0 {name=l_1800_210 lab=stage2}
C {parax_cap.sym} 0 440 0 0 {name=Cw4 gnd=vss value=10f m=1}
C {lab_pin.sym} 0 430 0 0 {name=l_0_430 lab=ref_out}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=M4n
L=0.3
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 2 0 {name=l_380_410 lab=replica}
C {lab_pin.sym} 340 440 0 0 {name=l_340_440 lab=replica}
C {lab_pin.sym} 380 470 2 0 {name=l_380_470 lab=vss}
C {lab_pin.sym} 380 440 2 0 {name=l_380_440 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 440 0 0 {name=M4p
L=0.3
W=6
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 470 2 0 {name=l_740_470 lab=replica}
C {lab_pin.sym} 700 440 0 0 {name=l_700_440 lab=replica}
C {lab_pin.sym} 740 410 2 0 {name=l_740_410 lab=vdd}
C {lab_pin.sym} 740 440 2 0 {name=l_740_440 lab=vdd}
C {parax_cap.sym} 1080 440 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1080 430 0 0 {name=l_1080_430 lab=replica}
