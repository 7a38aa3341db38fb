v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input stack, data} -40 60 0 0 0.2 0.2 {}
T {input stack, clock} 320 60 0 0 0.2 0.2 {}
T {input pull-down} 680 60 0 0 0.2 0.2 {}
T {precharge} 1040 60 0 0 0.2 0.2 {}
T {evaluate stack, fast b fall} 1400 60 0 0 0.2 0.2 {}
T {evaluate stack, clock} 1760 60 0 0 0.2 0.2 {}
T {strong pull-up, c rises one stage after b} -40 280 0 0 0.2 0.2 {}
T {weak output stack, 1.1 um centres the q duty over the corners} 320 280 0 0 0.2 0.2 {}
T {weak output stack, same as MN4} 680 280 0 0 0.2 0.2 {}
T {buffer, keeps the load off c} 1040 280 0 0 0.2 0.2 {}
T {buffer, p 4x evens the q edges} 1400 280 0 0 0.2 0.2 {}
T {output inverter, drives the next clock and outbuf} 1760 280 0 0 0.2 0.2 {}
T {output inverter, p 2.5x for even edges} -40 500 0 0 0.2 0.2 {}
T {wire load} 320 500 0 0 0.2 0.2 {}
T {wire load} 680 500 0 0 0.2 0.2 {}
T {wire load} 1040 500 0 0 0.2 0.2 {}
T {wire load} 1400 500 0 0 0.2 0.2 {}
T {wire load} 1760 500 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {opin.sym} -300 40 0 0 {name=p2 lab=q}
C {opin.sym} -300 80 0 0 {name=p3 lab=qb}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=p1}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=c}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MP2
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 2 0 {name=l_380_30 lab=a}
C {lab_pin.sym} 340 0 0 0 {name=l_340_0 lab=clk}
C {lab_pin.sym} 380 -30 2 0 {name=l_380_-30 lab=p1}
C {lab_pin.sym} 380 0 2 0 {name=l_380_0 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN1
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l_740_-30 lab=a}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 lab=c}
C {lab_pin.sym} 740 30 2 0 {name=l_740_30 lab=vss}
C {lab_pin.sym} 740 0 2 0 {name=l_740_0 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=MP3
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 30 2 0 {name=l_1100_30 lab=b}
C {lab_pin.sym} 1060 0 0 0 {name=l_1060_0 lab=clk}
C {lab_pin.sym} 1100 -30 2 0 {name=l_1100_-30 lab=vdd}
C {lab_pin.sym} 1100 0 2 0 {name=l_1100_0 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MN2
L=0.15
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 -30 2 0 {name=l_1460_-30 lab=b}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=a}
C {lab_pin.sym} 1460 30 2 0 {name=l_1460_30 lab=n2}
C {lab_pin.sym} 1460 0 2 0 {name=l_1460_0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN3
L=0.15
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 lab=n2}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=clk}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 lab=vss}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MP4
L=0.15
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=c}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=b}
C {lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=vdd}
C {lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MN4
L=0.15
W=1.1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 2 0 {name=l_380_190 lab=c}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=clk}
C {lab_pin.sym} 380 250 2 0 {name=l_380_250 lab=n3}
C {lab_pin.sym} 380 220 2 0 {name=l_380_220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MN5
L=0.15
W=1.1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 2 0 {name=l_740_190 lab=n3}
C {lab_pin.sym} 700 220 0 0 {name=l_700_220 lab=b}
C {lab_pin.sym} 740 250 2 0 {name=l_740_250 lab=vss}
C {lab_pin.sym} 740 220 2 0 {name=l_740_220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MN6
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 2 0 {name=l_1100_190 lab=qb}
C {lab_pin.sym} 1060 220 0 0 {name=l_1060_220 lab=c}
C {lab_pin.sym} 1100 250 2 0 {name=l_1100_250 lab=vss}
C {lab_pin.sym} 1100 220 2 0 {name=l_1100_220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=MP6
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 2 0 {name=l_1460_250 lab=qb}
C {lab_pin.sym} 1420 220 0 0 {name=l_1420_220 lab=c}
C {lab_pin.sym} 1460 190 2 0 {name=l_1460_190 lab=vdd}
C {lab_pin.sym} 1460 220 2 0 {name=l_1460_220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MN7
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 2 0 {name=l_1820_190 lab=q}
C {lab_pin.sym} 1780 220 0 0 {name=l_1780_220 lab=qb}
C {lab_pin.sym} 1820 250 2 0 {name=l_1820_250 lab=vss}
C {lab_pin.sym} 1820 220 2 0 {name=l_1820_220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MP7
L=0.15
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=q}
C {lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=qb}
C {lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=vdd}
C {lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vdd}
C {parax_cap.sym} 360 440 0 0 {name=Cw1 gnd=vss value=1f m=1}
C {lab_pin.sym} 360 430 0 0 {name=l_360_430 lab=a}
C {parax_cap.sym} 720 440 0 0 {name=Cw2 gnd=vss value=1f m=1}
C {lab_pin.sym} 720 430 0 0 {name=l_720_430 lab=b}
C {parax_cap.sym} 1080 440 0 0 {name=Cw3 gnd=vss value=1.5f m=1}
C {lab_pin.sym} 1080 430 0 0 {name=l_1080_430 lab=c}
C {parax_cap.sym} 1440 440 0 0 {name=Cw4 gnd=vss value=2f m=1}
C {lab_pin.sym} 1440 430 0 0 {name=l_1440_430 lab=q}
C {parax_cap.sym} 1800 440 0 0 {name=Cw5 gnd=vss value=2f m=1}
C {lab_pin.sym} 1800 430 0 0 {name=l_1800_430 lab=qb}
