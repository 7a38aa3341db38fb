v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vctrl}
C {ipin.sym} -300 40 0 0 {name=p2 lab=sel0}
C {ipin.sym} -300 80 0 0 {name=p3 lab=sel1}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI0n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=sel0b}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=sel0}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vss}
T {select decode, static} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MI0p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 2 0 {name=l_380_30 lab=sel0b}
C {lab_pin.sym} 340 0 0 0 {name=l_340_0 lab=sel0}
C {lab_pin.sym} 380 -30 2 0 {name=l_380_-30 lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=l_380_0 lab=vdd}
T {select decode, static} 320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MI1n
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l_740_-30 lab=sel1b}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 lab=sel1}
C {lab_pin.sym} 740 30 2 0 {name=l_740_30 lab=vss}
C {lab_pin.sym} 740 0 2 0 {name=l_740_0 lab=vss}
T {select decode, static} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MI1p
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 2 0 {name=l_1100_30 lab=sel1b}
C {lab_pin.sym} 1060 0 0 0 {name=l_1060_0 lab=sel1}
C {lab_pin.sym} 1100 -30 2 0 {name=l_1100_-30 lab=vdd}
C {lab_pin.sym} 1100 0 2 0 {name=l_1100_0 lab=vdd}
T {select decode, static} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MONn1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 2 0 {name=l_1460_-30 lab=ladder_on}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=sel0b}
C {lab_pin.sym} 1460 30 2 0 {name=l_1460_30 lab=on_s}
C {lab_pin.sym} 1460 0 2 0 {name=l_1460_0 lab=vss}
T {ladder on for any code but 00} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MONn2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 lab=on_s}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=sel1b}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 lab=vss}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 lab=vss}
T {ladder on for any code but 00} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MONp1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=ladder_on}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=sel0b}
C {lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=vdd}
C {lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vdd}
T {ladder on for any code but 00} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=MONp2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 2 0 {name=l_380_250 lab=ladder_on}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=sel1b}
C {lab_pin.sym} 380 190 2 0 {name=l_380_190 lab=vdd}
C {lab_pin.sym} 380 220 2 0 {name=l_380_220 lab=vdd}
T {ladder on for any code but 00} 320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MDLOWn1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 2 0 {name=l_740_190 lab=low_b}
C {lab_pin.sym} 700 220 0 0 {name=l_700_220 lab=sel0}
C {lab_pin.sym} 740 250 2 0 {name=l_740_250 lab=dlow_s}
C {lab_pin.sym} 740 220 2 0 {name=l_740_220 lab=vss}
T {tap decode} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MDLOWn2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 2 0 {name=l_1100_190 lab=dlow_s}
C {lab_pin.sym} 1060 220 0 0 {name=l_1060_220 lab=sel1b}
C {lab_pin.sym} 1100 250 2 0 {name=l_1100_250 lab=vss}
C {lab_pin.sym} 1100 220 2 0 {name=l_1100_220 lab=vss}
T {tap decode} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=MDLOWp1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 2 0 {name=l_1460_250 lab=low_b}
C {lab_pin.sym} 1420 220 0 0 {name=l_1420_220 lab=sel0}
C {lab_pin.sym} 1460 190 2 0 {name=l_1460_190 lab=vdd}
C {lab_pin.sym} 1460 220 2 0 {name=l_1460_220 lab=vdd}
T {tap decode} 1400 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MDLOWp2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 2 0 {name=l_1820_250 lab=low_b}
C {lab_pin.sym} 1780 220 0 0 {name=l_1780_220 lab=sel1b}
C {lab_pin.sym} 1820 190 2 0 {name=l_1820_190 lab=vdd}
C {lab_pin.sym} 1820 220 2 0 {name=l_1820_220 lab=vdd}
T {tap decode} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MGLOWn
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=low_on}
C {lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=low_b}
C {lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=vss}
C {lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vss}
T {drives the pass gate} -40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MGLOWp
L=0.15
W=1.68
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 2 0 {name=l_380_470 lab=low_on}
C {lab_pin.sym} 340 440 0 0 {name=l_340_440 lab=low_b}
C {lab_pin.sym} 380 410 2 0 {name=l_380_410 lab=vdd}
C {lab_pin.sym} 380 440 2 0 {name=l_380_440 lab=vdd}
T {drives the pass gate} 320 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MDMIDn1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 2 0 {name=l_740_410 lab=mid_b}
C {lab_pin.sym} 700 440 0 0 {name=l_700_440 lab=sel0b}
C {lab_pin.sym} 740 470 2 0 {name=l_740_470 lab=dmid_s}
C {lab_pin.sym} 740 440 2 0 {name=l_740_440 lab=vss}
T {tap decode} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MDMIDn2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 2 0 {name=l_1100_410 lab=dmid_s}
C {lab_pin.sym} 1060 440 0 0 {name=l_1060_440 lab=sel1}
C {lab_pin.sym} 1100 470 2 0 {name=l_1100_470 lab=vss}
C {lab_pin.sym} 1100 440 2 0 {name=l_1100_440 lab=vss}
T {tap decode} 1040 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 440 0 0 {name=MDMIDp1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 470 2 0 {name=l_1460_470 lab=mid_b}
C {lab_pin.sym} 1420 440 0 0 {name=l_1420_440 lab=sel0b}
C {lab_pin.sym} 1460 410 2 0 {name=l_1460_410 lab=vdd}
C {lab_pin.sym} 1460 440 2 0 {name=l_1460_440 lab=vdd}
T {tap decode} 1400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MDMIDp2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 2 0 {name=l_1820_470 lab=mid_b}
C {lab_pin.sym} 1780 440 0 0 {name=l_1780_440 lab=sel1}
C {lab_pin.sym} 1820 410 2 0 {name=l_1820_410 lab=vdd}
C {lab_pin.sym} 1820 440 2 0 {name=l_1820_440 lab=vdd}
T {tap decode} 1760 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MGMIDn
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 2 0 {name=l_20_630 lab=mid_on}
C {lab_pin.sym} -20 660 0 0 {name=l_-20_660 lab=mid_b}
C {lab_pin.sym} 20 690 2 0 {name=l_20_690 lab=vss}
C {lab_pin.sym} 20 660 2 0 {name=l_20_660 lab=vss}
T {drives the pass gate} -40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 660 0 0 {name=MGMIDp
L=0.15
W=1.68
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 690 2 0 {name=l_380_690 lab=mid_on}
C {lab_pin.sym} 340 660 0 0 {name=l_340_660 lab=mid_b}
C {lab_pin.sym} 380 630 2 0 {name=l_380_630 lab=vdd}
C {lab_pin.sym} 380 660 2 0 {name=l_380_660 lab=vdd}
T {drives the pass gate} 320 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MDHIGHn1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 2 0 {name=l_740_630 lab=high_b}
C {lab_pin.sym} 700 660 0 0 {name=l_700_660 lab=sel0}
C {lab_pin.sym} 740 690 2 0 {name=l_740_690 lab=dhigh_s}
C {lab_pin.sym} 740 660 2 0 {name=l_740_660 lab=vss}
T {tap decode} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 660 0 0 {name=MDHIGHn2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 630 2 0 {name=l_1100_630 lab=dhigh_s}
C {lab_pin.sym} 1060 660 0 0 {name=l_1060_660 lab=sel1}
C {lab_pin.sym} 1100 690 2 0 {name=l_1100_690 lab=vss}
C {lab_pin.sym} 1100 660 2 0 {name=l_1100_660 lab=vss}
T {tap decode} 1040 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 660 0 0 {name=MDHIGHp1
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 690 2 0 {name=l_1460_690 lab=high_b}
C {lab_pin.sym} 1420 660 0 0 {name=l_1420_660 lab=sel0}
C {lab_pin.sym} 1460 630 2 0 {name=l_1460_630 lab=vdd}
C {lab_pin.sym} 1460 660 2 0 {name=l_1460_660 lab=vdd}
T {tap decode} 1400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MDHIGHp2
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 2 0 {name=l_1820_690 lab=high_b}
C {lab_pin.sym} 1780 660 0 0 {name=l_1780_660 lab=sel1}
C {lab_pin.sym} 1820 630 2 0 {name=l_1820_630 lab=vdd}
C {lab_pin.sym} 1820 660 2 0 {name=l_1820_660 lab=vdd}
T {tap decode} 1760 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MGHIGHn
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l_20_850 lab=high_on}
C {lab_pin.sym} -20 880 0 0 {name=l_-20_880 lab=high_b}
C {lab_pin.sym} 20 910 2 0 {name=l_20_910 lab=vss}
C {lab_pin.sym} 20 880 2 0 {name=l_20_880 lab=vss}
T {drives the pass gate} -40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=MGHIGHp
L=0.15
W=1.68
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 910 2 0 {name=l_380_910 lab=high_on}
C {lab_pin.sym} 340 880 0 0 {name=l_340_880 lab=high_b}
C {lab_pin.sym} 380 850 2 0 {name=l_380_850 lab=vdd}
C {lab_pin.sym} 380 880 2 0 {name=l_380_880 lab=vdd}
T {drives the pass gate} 320 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MGHBn
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 2 0 {name=l_740_850 lab=high_on_b}
C {lab_pin.sym} 700 880 0 0 {name=l_700_880 lab=high_on}
C {lab_pin.sym} 740 910 2 0 {name=l_740_910 lab=vss}
C {lab_pin.sym} 740 880 2 0 {name=l_740_880 lab=vss}
T {tee pull-down drive} 680 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=MGHBp
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 910 2 0 {name=l_1100_910 lab=high_on_b}
C {lab_pin.sym} 1060 880 0 0 {name=l_1060_880 lab=high_on}
C {lab_pin.sym} 1100 850 2 0 {name=l_1100_850 lab=vdd}
C {lab_pin.sym} 1100 880 2 0 {name=l_1100_880 lab=vdd}
T {tee pull-down drive} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 880 0 0 {name=MSW
L=0.15
W=40
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 850 2 0 {name=l_1460_850 lab=ladder_bot}
C {lab_pin.sym} 1420 880 0 0 {name=l_1420_880 lab=ladder_on}
C {lab_pin.sym} 1460 910 2 0 {name=l_1460_910 lab=vss}
C {lab_pin.sym} 1460 880 2 0 {name=l_1460_880 lab=vss}
T {ladder switch, about 12 ohm against 4 kohm} 1400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 880 0 0 {name=RB
L=7.35
mult=1
model=res_high_po_2p85 spiceprefix=X}
C {lab_pin.sym} 1800 910 0 0 {name=l_1800_910 lab=tap_low}
C {lab_pin.sym} 1800 850 0 0 {name=l_1800_850 lab=ladder_bot}
C {lab_pin.sym} 1780 880 0 0 {name=l_1780_880 lab=vss}
T {0.25 VDD less the switch, wide for ratio accuracy} 1760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 1100 0 0 {name=RM1
L=6.5
mult=1
model=res_high_po_2p85 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l_0_1130 lab=tap_mid}
C {lab_pin.sym} 0 1070 0 0 {name=l_0_1070 lab=tap_low}
C {lab_pin.sym} -20 1100 0 0 {name=l_-20_1100 lab=vss}
T {0.22 VDD step} -40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 360 1100 0 0 {name=RM2
L=6.5
mult=1
model=res_high_po_2p85 spiceprefix=X}
C {lab_pin.sym} 360 1130 0 0 {name=l_360_1130 lab=tap_high}
C {lab_pin.sym} 360 1070 0 0 {name=l_360_1070 lab=tap_mid}
C {lab_pin.sym} 340 1100 0 0 {name=l_340_1100 lab=vss}
T {0.22 VDD step} 320 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 1100 0 0 {name=RT
L=9.6
mult=1
model=res_high_po_2p85 spiceprefix=X}
C {lab_pin.sym} 720 1130 0 0 {name=l_720_1130 lab=vdd}
C {lab_pin.sym} 720 1070 0 0 {name=l_720_1070 lab=tap_high}
C {lab_pin.sym} 700 1100 0 0 {name=l_700_1100 lab=vss}
T {0.31 VDD to the supply} 680 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 1100 0 0 {name=MTLOW
L=0.15
W=48
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 1070 2 0 {name=l_1100_1070 lab=vctrl}
C {lab_pin.sym} 1060 1100 0 0 {name=l_1060_1100 lab=low_on}
C {lab_pin.sym} 1100 1130 2 0 {name=l_1100_1130 lab=tap_low}
C {lab_pin.sym} 1100 1100 2 0 {name=l_1100_1100 lab=vss}
T {nmos pass switch, source resistance with the ladder below 1.3 kohm} 1040 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1100 0 0 {name=MTMID
L=0.15
W=48
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 1070 2 0 {name=l_1460_1070 lab=vctrl}
C {lab_pin.sym} 1420 1100 0 0 {name=l_1420_1100 lab=mid_on}
C {lab_pin.sym} 1460 1130 2 0 {name=l_1460_1130 lab=tap_mid}
C {lab_pin.sym} 1460 1100 2 0 {name=l_1460_1100 lab=vss}
T {nmos pass switch, source resistance with the ladder below 1.3 kohm} 1400 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=MTHIGH1
L=0.15
W=120
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1130 2 0 {name=l_1820_1130 lab=tee}
C {lab_pin.sym} 1780 1100 0 0 {name=l_1780_1100 lab=high_b}
C {lab_pin.sym} 1820 1070 2 0 {name=l_1820_1070 lab=tap_high}
C {lab_pin.sym} 1820 1100 2 0 {name=l_1820_1100 lab=vdd}
T {pmos pass switch for the high tap, first half} 1760 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MTHIGH2
L=0.15
W=120
nf=12
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 2 0 {name=l_20_1350 lab=vctrl}
C {lab_pin.sym} -20 1320 0 0 {name=l_-20_1320 lab=high_b}
C {lab_pin.sym} 20 1290 2 0 {name=l_20_1290 lab=tee}
C {lab_pin.sym} 20 1320 2 0 {name=l_20_1320 lab=vdd}
T {second half, off with its gate above vctrl} -40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=MTEE
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 2 0 {name=l_380_1290 lab=tee}
C {lab_pin.sym} 340 1320 0 0 {name=l_340_1320 lab=high_on_b}
C {lab_pin.sym} 380 1350 2 0 {name=l_380_1350 lab=vss}
C {lab_pin.sym} 380 1320 2 0 {name=l_380_1320 lab=vss}
T {sinks the first half's leakage while off} 320 1380 0 0 0.2 0.2 {}
C {parax_cap.sym} 720 1320 0 0 {name=Cwtap_low gnd=vss value=5f m=1}
C {lab_pin.sym} 720 1310 0 0 {name=l_720_1310 lab=tap_low}
T {wire load} 680 1380 0 0 0.2 0.2 {}
C {parax_cap.sym} 1080 1320 0 0 {name=Cwtap_mid gnd=vss value=5f m=1}
C {lab_pin.sym} 1080 1310 0 0 {name=l_1080_1310 lab=tap_mid}
T {wire load} 1040 1380 0 0 0.2 0.2 {}
C {parax_cap.sym} 1440 1320 0 0 {name=Cwtap_high gnd=vss value=5f m=1}
C {lab_pin.sym} 1440 1310 0 0 {name=l_1440_1310 lab=tap_high}
T {wire load} 1400 1380 0 0 0.2 0.2 {}
C {parax_cap.sym} 1800 1320 0 0 {name=Cwvctrl gnd=vss value=10f m=1}
C {lab_pin.sym} 1800 1310 0 0 {name=l_1800_1310 lab=vctrl}
T {wire load} 1760 1380 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 1540 0 0 {name=Cwtee gnd=vss value=3f m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l_0_1530 lab=tee}
T {wire load} -40 1600 0 0 0.2 0.2 {}
C {parax_cap.sym} 360 1540 0 0 {name=Cwladder_bot gnd=vss value=5f m=1}
C {lab_pin.sym} 360 1530 0 0 {name=l_360_1530 lab=ladder_bot}
T {wire load} 320 1600 0 0 0.2 0.2 {}
