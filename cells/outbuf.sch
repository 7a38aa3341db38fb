v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {ipin.sym} -300 40 0 0 {name=p5 lab=en}
C {opin.sym} -300 80 0 0 {name=p2 lab=out}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=x1}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=in}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=ns}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vss}
T {first stage nand, clock on top of the stack; 1.5 um each, set by the 2 GHz duty at the three corners} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP1
L=0.15
W=2.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 2 0 {name=l_380_30 lab=x1}
C {lab_pin.sym} 340 0 0 0 {name=l_340_0 lab=in}
C {lab_pin.sym} 380 -30 2 0 {name=l_380_-30 lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=l_380_0 lab=vdd}
T {first stage nand, clock pull-up, p 2.5x for even edges} 320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN2
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l_740_-30 lab=x2}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 lab=x1}
C {lab_pin.sym} 740 30 2 0 {name=l_740_30 lab=vss}
C {lab_pin.sym} 740 0 2 0 {name=l_740_0 lab=vss}
T {taper about 2.3} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MP2
L=0.15
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 2 0 {name=l_1100_30 lab=x2}
C {lab_pin.sym} 1060 0 0 0 {name=l_1060_0 lab=x1}
C {lab_pin.sym} 1100 -30 2 0 {name=l_1100_-30 lab=vdd}
C {lab_pin.sym} 1100 0 2 0 {name=l_1100_0 lab=vdd}
T {taper about 2.3} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MN3
L=0.15
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 2 0 {name=l_1460_-30 lab=x3}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=x2}
C {lab_pin.sym} 1460 30 2 0 {name=l_1460_30 lab=vss}
C {lab_pin.sym} 1460 0 2 0 {name=l_1460_0 lab=vss}
T {taper about 2.1} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP3
L=0.15
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 lab=x3}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=x2}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 lab=vdd}
T {taper about 2.1} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MN4
L=0.15
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=out}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=x3}
C {lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=vss}
C {lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vss}
T {drives the 100 fF load} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=MP4
L=0.15
W=20
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 2 0 {name=l_380_250 lab=out}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=x3}
C {lab_pin.sym} 380 190 2 0 {name=l_380_190 lab=vdd}
C {lab_pin.sym} 380 220 2 0 {name=l_380_220 lab=vdd}
T {drives the 100 fF load, p 2x} 320 280 0 0 0.2 0.2 {}
C {parax_cap.sym} 720 220 0 0 {name=Cw1 gnd=vss value=1f m=1}
C {lab_pin.sym} 720 210 0 0 {name=l_720_210 lab=x1}
T {wire load} 680 280 0 0 0.2 0.2 {}
C {parax_cap.sym} 1080 220 0 0 {name=Cw2 gnd=vss value=2f m=1}
C {lab_pin.sym} 1080 210 0 0 {name=l_1080_210 lab=x2}
T {wire load} 1040 280 0 0 0.2 0.2 {}
C {parax_cap.sym} 1440 220 0 0 {name=Cw3 gnd=vss value=3f m=1}
C {lab_pin.sym} 1440 210 0 0 {name=l_1440_210 lab=x3}
T {wire load} 1400 280 0 0 0.2 0.2 {}
C {parax_cap.sym} 1800 220 0 0 {name=Cw4 gnd=vss value=5f m=1}
C {lab_pin.sym} 1800 210 0 0 {name=l_1800_210 lab=out}
T {wire load} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN5
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=ns}
C {lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=en}
C {lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=vss}
C {lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vss}
T {first stage nand, enable at the bottom so ns rests at vss while the gate is open; as wide as MN1} -40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MP5
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 2 0 {name=l_380_470 lab=x1}
C {lab_pin.sym} 340 440 0 0 {name=l_340_440 lab=en}
C {lab_pin.sym} 380 410 2 0 {name=l_380_410 lab=vdd}
C {lab_pin.sym} 380 440 2 0 {name=l_380_440 lab=vdd}
T {holds x1 high while closed and the clock is high; minimum, its drain slows the x1 rise} 320 500 0 0 0.2 0.2 {}
