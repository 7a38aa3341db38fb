v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diode, 50 uA at moderate inversion} -40 60 0 0 0.2 0.2 {}
T {1:1 copy into the nmos diode} 320 60 0 0 0.2 0.2 {}
T {diode, one tail finger at 50 uA} 680 60 0 0 0.2 0.2 {}
T {tail, 8x the diode for 0.4 mA} 1040 60 0 0 0.2 0.2 {}
T {pair, switches fully on the 0.5 V cml swing} 1400 60 0 0 0.2 0.2 {}
T {pair} 1760 60 0 0 0.2 0.2 {}
T {2k, keeps the swing when the bias runs low cold} -40 280 0 0 0.2 0.2 {}
T {2k, keeps the swing when the bias runs low cold} 320 280 0 0 0.2 0.2 {}
T {100 fF, over 10x the inverter gate} 680 280 0 0 0.2 0.2 {}
T {42k feedback holds xin at the trip point while enabled} 1040 280 0 0 0.2 0.2 {}
T {self-biased inverter, fan-out one to the second inverter} 1400 280 0 0 0.2 0.2 {}
T {self-biased inverter, lvt keeps the pull-up strong on a 0.5 V swing when cold} 1760 280 0 0 0.2 0.2 {}
T {second inverter, drives the output inverter} -40 500 0 0 0.2 0.2 {}
T {second inverter, lvt pulls up from the partial xo swing when cold} 320 500 0 0 0.2 0.2 {}
T {wire load} 680 500 0 0 0.2 0.2 {}
T {wire load} 1040 500 0 0 0.2 0.2 {}
T {wire load} 1400 500 0 0 0.2 0.2 {}
T {wire load} 1760 500 0 0 0.2 0.2 {}
T {wire load} -40 720 0 0 0.2 0.2 {}
T {output inverter, n under half the p centres the 2 GHz duty} 320 720 0 0 0.2 0.2 {}
T {output inverter, sharp edges into tspcdiv, outbuf and the wire} 680 720 0 0 0.2 0.2 {}
T {wire load} 1040 720 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -300 60 0 0 {name=p7 lab=en}
C {opin.sym} -300 80 0 0 {name=p3 lab=out}
C {ipin.sym} -300 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MP1
L=0.5
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=ibias}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 0 0 0 {name=MP2
L=0.5
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 30 2 0 {name=l_380_30 lab=nbias}
C {lab_pin.sym} 340 0 0 0 {name=l_340_0 lab=ibias}
C {lab_pin.sym} 380 -30 2 0 {name=l_380_-30 lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=l_380_0 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1
L=0.3
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l_740_-30 lab=nbias}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 lab=nbias}
C {lab_pin.sym} 740 30 2 0 {name=l_740_30 lab=vss}
C {lab_pin.sym} 740 0 2 0 {name=l_740_0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MT1
L=0.3
W=24
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 2 0 {name=l_1100_-30 lab=tail}
C {lab_pin.sym} 1060 0 0 0 {name=l_1060_0 lab=nbias}
C {lab_pin.sym} 1100 30 2 0 {name=l_1100_30 lab=vss}
C {lab_pin.sym} 1100 0 2 0 {name=l_1100_0 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 0 0 0 {name=MA1
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 -30 2 0 {name=l_1460_-30 lab=da}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=inp}
C {lab_pin.sym} 1460 30 2 0 {name=l_1460_30 lab=tail}
C {lab_pin.sym} 1460 0 2 0 {name=l_1460_0 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 0 0 0 {name=MA2
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 lab=db}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=inn}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 lab=tail}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 220 0 0 {name=R1
L=7
mult=1
model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l_0_250 lab=vdd}
C {lab_pin.sym} 0 190 0 0 {name=l_0_190 lab=da}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 220 0 0 {name=R2
L=7
mult=1
model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 360 250 0 0 {name=l_360_250 lab=vdd}
C {lab_pin.sym} 360 190 0 0 {name=l_360_190 lab=db}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 220 0 0 {name=C1
W=7
L=7
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 190 0 0 {name=l_720_190 lab=db}
C {lab_pin.sym} 720 250 0 0 {name=l_720_250 lab=xin}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 220 0 0 {name=R3
L=40
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 250 0 0 {name=l_1080_250 lab=xf}
C {lab_pin.sym} 1080 190 0 0 {name=l_1080_190 lab=xo}
C {lab_pin.sym} 1060 220 0 0 {name=l_1060_220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=MI1
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 2 0 {name=l_1460_190 lab=xo}
C {lab_pin.sym} 1420 220 0 0 {name=l_1420_220 lab=xin}
C {lab_pin.sym} 1460 250 2 0 {name=l_1460_250 lab=vss}
C {lab_pin.sym} 1460 220 2 0 {name=l_1460_220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 220 0 0 {name=MI2
L=0.35
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 250 2 0 {name=l_1820_250 lab=xo}
C {lab_pin.sym} 1780 220 0 0 {name=l_1780_220 lab=xin}
C {lab_pin.sym} 1820 190 2 0 {name=l_1820_190 lab=vdd}
C {lab_pin.sym} 1820 220 2 0 {name=l_1820_220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MO1
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=xm}
C {lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=xo}
C {lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=vss}
C {lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 440 0 0 {name=MO2
L=0.35
W=3.9
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 470 2 0 {name=l_380_470 lab=xm}
C {lab_pin.sym} 340 440 0 0 {name=l_340_440 lab=xo}
C {lab_pin.sym} 380 410 2 0 {name=l_380_410 lab=vdd}
C {lab_pin.sym} 380 440 2 0 {name=l_380_440 lab=vdd}
C {parax_cap.sym} 720 440 0 0 {name=Cw1 gnd=vss value=2f m=1}
C {lab_pin.sym} 720 430 0 0 {name=l_720_430 lab=da}
C {parax_cap.sym} 1080 440 0 0 {name=Cw2 gnd=vss value=2f m=1}
C {lab_pin.sym} 1080 430 0 0 {name=l_1080_430 lab=db}
C {parax_cap.sym} 1440 440 0 0 {name=Cw3 gnd=vss value=2f m=1}
C {lab_pin.sym} 1440 430 0 0 {name=l_1440_430 lab=xin}
C {parax_cap.sym} 1800 440 0 0 {name=Cw4 gnd=vss value=2f m=1}
C {lab_pin.sym} 1800 430 0 0 {name=l_1800_430 lab=xo}
C {parax_cap.sym} 0 660 0 0 {name=Cw5 gnd=vss value=4f m=1}
C {lab_pin.sym} 0 650 0 0 {name=l_0_650 lab=out}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MF1
L=0.15
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 2 0 {name=l_380_630 lab=out}
C {lab_pin.sym} 340 660 0 0 {name=l_340_660 lab=xm}
C {lab_pin.sym} 380 690 2 0 {name=l_380_690 lab=vss}
C {lab_pin.sym} 380 660 2 0 {name=l_380_660 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MF2
L=0.15
W=8
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 2 0 {name=l_740_690 lab=out}
C {lab_pin.sym} 700 660 0 0 {name=l_700_660 lab=xm}
C {lab_pin.sym} 740 630 2 0 {name=l_740_630 lab=vdd}
C {lab_pin.sym} 740 660 2 0 {name=l_740_660 lab=vdd}
C {parax_cap.sym} 1080 660 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 1080 650 0 0 {name=l_1080_650 lab=xm}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=ME1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l_20_850 lab=enb}
C {lab_pin.sym} -20 880 0 0 {name=l_-20_880 lab=en}
C {lab_pin.sym} 20 910 2 0 {name=l_20_910 lab=vss}
C {lab_pin.sym} 20 880 2 0 {name=l_20_880 lab=vss}
T {enable inverter, static, minimum} -40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=ME2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 910 2 0 {name=l_380_910 lab=enb}
C {lab_pin.sym} 340 880 0 0 {name=l_340_880 lab=en}
C {lab_pin.sym} 380 850 2 0 {name=l_380_850 lab=vdd}
C {lab_pin.sym} 380 880 2 0 {name=l_380_880 lab=vdd}
T {enable inverter, p 2x} 320 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 880 0 0 {name=MS1
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 850 2 0 {name=l_740_850 lab=xf}
C {lab_pin.sym} 700 880 0 0 {name=l_700_880 lab=en}
C {lab_pin.sym} 740 910 2 0 {name=l_740_910 lab=xin}
C {lab_pin.sym} 740 880 2 0 {name=l_740_880 lab=vss}
T {feedback switch on the xin side, where the swing is small, so its resistance stays nearly constant; lvt keeps it near 2 kohm against the 42k when slow and cold} 680 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 880 0 0 {name=MS2
L=0.35
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 910 2 0 {name=l_1100_910 lab=xf}
C {lab_pin.sym} 1060 880 0 0 {name=l_1060_880 lab=enb}
C {lab_pin.sym} 1100 850 2 0 {name=l_1100_850 lab=xin}
C {lab_pin.sym} 1100 880 2 0 {name=l_1100_880 lab=vdd}
T {feedback switch, lvt p at its minimum length, helps the n at mid-supply} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=MS3
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 910 2 0 {name=l_1460_910 lab=xin}
C {lab_pin.sym} 1420 880 0 0 {name=l_1420_880 lab=en}
C {lab_pin.sym} 1460 850 2 0 {name=l_1460_850 lab=vdd}
C {lab_pin.sym} 1460 880 2 0 {name=l_1460_880 lab=vdd}
T {disabled: holds xin at vdd, so xo and out sit low with no class-A current; minimum, to keep xin light} 1400 940 0 0 0.2 0.2 {}
C {parax_cap.sym} 1800 880 0 0 {name=Cw7 gnd=vss value=1f m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l_1800_870 lab=xf}
T {wire load} 1760 940 0 0 0.2 0.2 {}
