v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=pll}
C {ipin.sym} -300 40 0 0 {name=p2 lab=ref}
C {ipin.sym} -300 80 0 0 {name=p3 lab=bypass}
C {ipin.sym} -300 120 0 0 {name=p4 lab=en}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vco_en}
C {opin.sym} -300 200 0 0 {name=p6 lab=clk}
C {opin.sym} -300 240 0 0 {name=p7 lab=pass}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBN
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=bypb}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=bypass}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vss}
T {select inverter, static, minimum} -40 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MBP
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 2 0 {name=l_380_30 lab=bypb}
C {lab_pin.sym} 340 0 0 0 {name=l_340_0 lab=bypass}
C {lab_pin.sym} 380 -30 2 0 {name=l_380_-30 lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=l_380_0 lab=vdd}
T {select inverter, p 2x} 320 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MA1
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 2 0 {name=l_740_-30 lab=selp}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 lab=pll}
C {lab_pin.sym} 740 30 2 0 {name=l_740_30 lab=na}
C {lab_pin.sym} 740 0 2 0 {name=l_740_0 lab=vss}
T {pll input on top of the stack; with MA3 the same 3.5 um of gate as the old buffer input} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MA2
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 2 0 {name=l_1100_-30 lab=na}
C {lab_pin.sym} 1060 0 0 0 {name=l_1060_0 lab=bypb}
C {lab_pin.sym} 1100 30 2 0 {name=l_1100_30 lab=vss}
C {lab_pin.sym} 1100 0 2 0 {name=l_1100_0 lab=vss}
T {select, as wide as the pll input} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MA3
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 30 2 0 {name=l_1460_30 lab=selp}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=pll}
C {lab_pin.sym} 1460 -30 2 0 {name=l_1460_-30 lab=vdd}
C {lab_pin.sym} 1460 0 2 0 {name=l_1460_0 lab=vdd}
T {pll pull-up, 2.7x the n stack for even edges} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MA4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 lab=selp}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=bypb}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 lab=vdd}
T {holds selp high in bypass, minimum to keep its drain off the clock} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MR1
L=0.15
W=0.6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=selr}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=ref}
C {lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=nr}
C {lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vss}
T {reference input; with MR3 about 2 fF on the detector's reference node} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 220 0 0 {name=MR2
L=0.15
W=0.6
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 190 2 0 {name=l_380_190 lab=nr}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=bypass}
C {lab_pin.sym} 380 250 2 0 {name=l_380_250 lab=vss}
C {lab_pin.sym} 380 220 2 0 {name=l_380_220 lab=vss}
T {select, as wide as the reference input} 320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 220 0 0 {name=MR3
L=0.15
W=0.8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 250 2 0 {name=l_740_250 lab=selr}
C {lab_pin.sym} 700 220 0 0 {name=l_700_220 lab=ref}
C {lab_pin.sym} 740 190 2 0 {name=l_740_190 lab=vdd}
C {lab_pin.sym} 740 220 2 0 {name=l_740_220 lab=vdd}
T {reference pull-up, 2.7x the n stack} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=MR4
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 250 2 0 {name=l_1100_250 lab=selr}
C {lab_pin.sym} 1060 220 0 0 {name=l_1060_220 lab=bypass}
C {lab_pin.sym} 1100 190 2 0 {name=l_1100_190 lab=vdd}
C {lab_pin.sym} 1100 220 2 0 {name=l_1100_220 lab=vdd}
T {holds selr high outside bypass, minimum} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=MC1
L=0.15
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 2 0 {name=l_1460_190 lab=clk}
C {lab_pin.sym} 1420 220 0 0 {name=l_1420_220 lab=selp}
C {lab_pin.sym} 1460 250 2 0 {name=l_1460_250 lab=nc}
C {lab_pin.sym} 1460 220 2 0 {name=l_1460_220 lab=vss}
T {output nand, pll path on top of the stack, drives the buffer and the clock inverter} 1400 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MC2
L=0.15
W=3
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 2 0 {name=l_1820_190 lab=nc}
C {lab_pin.sym} 1780 220 0 0 {name=l_1780_220 lab=selr}
C {lab_pin.sym} 1820 250 2 0 {name=l_1820_250 lab=vss}
C {lab_pin.sym} 1820 220 2 0 {name=l_1820_220 lab=vss}
T {reference path at the bottom, as wide as MC1} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MC3
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=clk}
C {lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=selp}
C {lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=vdd}
C {lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vdd}
T {pll pull-up, 2.7x the n stack for even edges} -40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 440 0 0 {name=MC4
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 470 2 0 {name=l_380_470 lab=clk}
C {lab_pin.sym} 340 440 0 0 {name=l_340_440 lab=selr}
C {lab_pin.sym} 380 410 2 0 {name=l_380_410 lab=vdd}
C {lab_pin.sym} 380 440 2 0 {name=l_380_440 lab=vdd}
T {reference pull-up, small: its drain loads clk, and 125 MHz needs no sharp edge} 320 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MK1
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 2 0 {name=l_740_410 lab=ckb}
C {lab_pin.sym} 700 440 0 0 {name=l_700_440 lab=clk}
C {lab_pin.sym} 740 470 2 0 {name=l_740_470 lab=vss}
C {lab_pin.sym} 740 440 2 0 {name=l_740_440 lab=vss}
T {flop clock inverter; its rise opens the second flop's slave, so it is sized for speed} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 440 0 0 {name=MK2
L=0.15
W=3.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 470 2 0 {name=l_1100_470 lab=ckb}
C {lab_pin.sym} 1060 440 0 0 {name=l_1060_440 lab=clk}
C {lab_pin.sym} 1100 410 2 0 {name=l_1100_410 lab=vdd}
C {lab_pin.sym} 1100 440 2 0 {name=l_1100_440 lab=vdd}
T {flop clock inverter, p 2.3x} 1040 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 440 0 0 {name=MK3
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 410 2 0 {name=l_1460_410 lab=ck}
C {lab_pin.sym} 1420 440 0 0 {name=l_1420_440 lab=ckb}
C {lab_pin.sym} 1460 470 2 0 {name=l_1460_470 lab=vss}
C {lab_pin.sym} 1460 440 2 0 {name=l_1460_440 lab=vss}
T {second clock inverter, drives eight gates} 1400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 440 0 0 {name=MK4
L=0.15
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 2 0 {name=l_1820_470 lab=ck}
C {lab_pin.sym} 1780 440 0 0 {name=l_1780_440 lab=ckb}
C {lab_pin.sym} 1820 410 2 0 {name=l_1820_410 lab=vdd}
C {lab_pin.sym} 1820 440 2 0 {name=l_1820_440 lab=vdd}
T {second clock inverter, p 2.5x} 1760 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=MZ1
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 2 0 {name=l_20_630 lab=clr}
C {lab_pin.sym} -20 660 0 0 {name=l_-20_660 lab=vco_en}
C {lab_pin.sym} 20 690 2 0 {name=l_20_690 lab=vss}
C {lab_pin.sym} 20 660 2 0 {name=l_20_660 lab=vss}
T {clear nor, static} -40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MZ2
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 2 0 {name=l_380_630 lab=clr}
C {lab_pin.sym} 340 660 0 0 {name=l_340_660 lab=bypass}
C {lab_pin.sym} 380 690 2 0 {name=l_380_690 lab=vss}
C {lab_pin.sym} 380 660 2 0 {name=l_380_660 lab=vss}
T {clear nor, static} 320 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 660 0 0 {name=MZ3
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 690 2 0 {name=l_740_690 lab=nz}
C {lab_pin.sym} 700 660 0 0 {name=l_700_660 lab=vco_en}
C {lab_pin.sym} 740 630 2 0 {name=l_740_630 lab=vdd}
C {lab_pin.sym} 740 660 2 0 {name=l_740_660 lab=vdd}
T {clear nor, p stack of two} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 660 0 0 {name=MZ4
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 690 2 0 {name=l_1100_690 lab=clr}
C {lab_pin.sym} 1060 660 0 0 {name=l_1060_660 lab=bypass}
C {lab_pin.sym} 1100 630 2 0 {name=l_1100_630 lab=nz}
C {lab_pin.sym} 1100 660 2 0 {name=l_1100_660 lab=vdd}
T {clear nor, p stack of two} 1040 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 660 0 0 {name=MZ5
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 630 2 0 {name=l_1460_630 lab=clrb}
C {lab_pin.sym} 1420 660 0 0 {name=l_1420_660 lab=clr}
C {lab_pin.sym} 1460 690 2 0 {name=l_1460_690 lab=vss}
C {lab_pin.sym} 1460 660 2 0 {name=l_1460_660 lab=vss}
T {clear inverter, static, minimum} 1400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MZ6
L=0.15
W=0.84
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 2 0 {name=l_1820_690 lab=clrb}
C {lab_pin.sym} 1780 660 0 0 {name=l_1780_660 lab=clr}
C {lab_pin.sym} 1820 630 2 0 {name=l_1820_630 lab=vdd}
C {lab_pin.sym} 1820 660 2 0 {name=l_1820_660 lab=vdd}
T {clear inverter, p 2x} 1760 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M1A
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l_20_850 lab=m1}
C {lab_pin.sym} -20 880 0 0 {name=l_-20_880 lab=ckb}
C {lab_pin.sym} 20 910 2 0 {name=l_20_910 lab=en}
C {lab_pin.sym} 20 880 2 0 {name=l_20_880 lab=vss}
T {rising-edge flop, input gate open while clk is low} -40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 880 0 0 {name=M1B
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 910 2 0 {name=l_380_910 lab=m1}
C {lab_pin.sym} 340 880 0 0 {name=l_340_880 lab=ck}
C {lab_pin.sym} 380 850 2 0 {name=l_380_850 lab=en}
C {lab_pin.sym} 380 880 2 0 {name=l_380_880 lab=vdd}
T {input gate, as wide as the n} 320 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=M1C
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 2 0 {name=l_740_850 lab=m1b}
C {lab_pin.sym} 700 880 0 0 {name=l_700_880 lab=m1}
C {lab_pin.sym} 740 910 2 0 {name=l_740_910 lab=n1}
C {lab_pin.sym} 740 880 2 0 {name=l_740_880 lab=vss}
T {master nand with the clear; q1 must reach the second flop within half a period at 2 GHz, slow and hot} 680 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 880 0 0 {name=M1D
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 850 2 0 {name=l_1100_850 lab=n1}
C {lab_pin.sym} 1060 880 0 0 {name=l_1060_880 lab=clrb}
C {lab_pin.sym} 1100 910 2 0 {name=l_1100_910 lab=vss}
C {lab_pin.sym} 1100 880 2 0 {name=l_1100_880 lab=vss}
T {master nand, clear} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=M1E
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 910 2 0 {name=l_1460_910 lab=m1b}
C {lab_pin.sym} 1420 880 0 0 {name=l_1420_880 lab=m1}
C {lab_pin.sym} 1460 850 2 0 {name=l_1460_850 lab=vdd}
C {lab_pin.sym} 1460 880 2 0 {name=l_1460_880 lab=vdd}
T {master nand pull-up} 1400 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 880 0 0 {name=M1F
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 910 2 0 {name=l_1820_910 lab=m1b}
C {lab_pin.sym} 1780 880 0 0 {name=l_1780_880 lab=clrb}
C {lab_pin.sym} 1820 850 2 0 {name=l_1820_850 lab=vdd}
C {lab_pin.sym} 1820 880 2 0 {name=l_1820_880 lab=vdd}
T {clear pull-up, minimum} 1760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M1G
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1070 2 0 {name=l_20_1070 lab=m1f}
C {lab_pin.sym} -20 1100 0 0 {name=l_-20_1100 lab=m1b}
C {lab_pin.sym} 20 1130 2 0 {name=l_20_1130 lab=vss}
C {lab_pin.sym} 20 1100 2 0 {name=l_20_1100 lab=vss}
T {master keeper inverter, minimum} -40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1100 0 0 {name=M1H
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1130 2 0 {name=l_380_1130 lab=m1f}
C {lab_pin.sym} 340 1100 0 0 {name=l_340_1100 lab=m1b}
C {lab_pin.sym} 380 1070 2 0 {name=l_380_1070 lab=vdd}
C {lab_pin.sym} 380 1100 2 0 {name=l_380_1100 lab=vdd}
T {master keeper inverter, minimum} 320 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=M1I
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 2 0 {name=l_740_1070 lab=m1}
C {lab_pin.sym} 700 1100 0 0 {name=l_700_1100 lab=ck}
C {lab_pin.sym} 740 1130 2 0 {name=l_740_1130 lab=m1f}
C {lab_pin.sym} 740 1100 2 0 {name=l_740_1100 lab=vss}
T {master keeper gate, closed while clk is low} 680 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1100 0 0 {name=M1J
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1130 2 0 {name=l_1100_1130 lab=m1}
C {lab_pin.sym} 1060 1100 0 0 {name=l_1060_1100 lab=ckb}
C {lab_pin.sym} 1100 1070 2 0 {name=l_1100_1070 lab=m1f}
C {lab_pin.sym} 1100 1100 2 0 {name=l_1100_1100 lab=vdd}
T {master keeper gate, minimum} 1040 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=M1K
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 2 0 {name=l_1460_1070 lab=s1}
C {lab_pin.sym} 1420 1100 0 0 {name=l_1420_1100 lab=ck}
C {lab_pin.sym} 1460 1130 2 0 {name=l_1460_1130 lab=m1b}
C {lab_pin.sym} 1460 1100 2 0 {name=l_1460_1100 lab=vss}
T {slave input gate, open while clk is high} 1400 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1100 0 0 {name=M1L
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1130 2 0 {name=l_1820_1130 lab=s1}
C {lab_pin.sym} 1780 1100 0 0 {name=l_1780_1100 lab=ckb}
C {lab_pin.sym} 1820 1070 2 0 {name=l_1820_1070 lab=m1b}
C {lab_pin.sym} 1820 1100 2 0 {name=l_1820_1100 lab=vdd}
T {slave input gate, as wide as the n} 1760 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M1M
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1290 2 0 {name=l_20_1290 lab=q1}
C {lab_pin.sym} -20 1320 0 0 {name=l_-20_1320 lab=s1}
C {lab_pin.sym} 20 1350 2 0 {name=l_20_1350 lab=vss}
C {lab_pin.sym} 20 1320 2 0 {name=l_20_1320 lab=vss}
T {output inverter, drives the second flop's input} -40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 1320 0 0 {name=M1N
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1290 2 0 {name=l_380_1290 lab=q1}
C {lab_pin.sym} 340 1320 0 0 {name=l_340_1320 lab=clr}
C {lab_pin.sym} 380 1350 2 0 {name=l_380_1350 lab=vss}
C {lab_pin.sym} 380 1320 2 0 {name=l_380_1320 lab=vss}
T {clear pull-down on q1, minimum} 320 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 1320 0 0 {name=M1O
L=0.15
W=2.4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1350 2 0 {name=l_740_1350 lab=q1}
C {lab_pin.sym} 700 1320 0 0 {name=l_700_1320 lab=s1}
C {lab_pin.sym} 740 1290 2 0 {name=l_740_1290 lab=vdd}
C {lab_pin.sym} 740 1320 2 0 {name=l_740_1320 lab=vdd}
T {output inverter, p 2.4x} 680 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1320 0 0 {name=M1P
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1350 2 0 {name=l_1100_1350 lab=s1}
C {lab_pin.sym} 1060 1320 0 0 {name=l_1060_1320 lab=clrb}
C {lab_pin.sym} 1100 1290 2 0 {name=l_1100_1290 lab=vdd}
C {lab_pin.sym} 1100 1320 2 0 {name=l_1100_1320 lab=vdd}
T {clear, holds s1 high, minimum} 1040 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1320 0 0 {name=M1Q
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1290 2 0 {name=l_1460_1290 lab=s1f}
C {lab_pin.sym} 1420 1320 0 0 {name=l_1420_1320 lab=q1}
C {lab_pin.sym} 1460 1350 2 0 {name=l_1460_1350 lab=vss}
C {lab_pin.sym} 1460 1320 2 0 {name=l_1460_1320 lab=vss}
T {slave keeper inverter, minimum} 1400 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1320 0 0 {name=M1R
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1350 2 0 {name=l_1820_1350 lab=s1f}
C {lab_pin.sym} 1780 1320 0 0 {name=l_1780_1320 lab=q1}
C {lab_pin.sym} 1820 1290 2 0 {name=l_1820_1290 lab=vdd}
C {lab_pin.sym} 1820 1320 2 0 {name=l_1820_1320 lab=vdd}
T {slave keeper inverter, minimum} 1760 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M1S
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1510 2 0 {name=l_20_1510 lab=s1}
C {lab_pin.sym} -20 1540 0 0 {name=l_-20_1540 lab=ckb}
C {lab_pin.sym} 20 1570 2 0 {name=l_20_1570 lab=s1f}
C {lab_pin.sym} 20 1540 2 0 {name=l_20_1540 lab=vss}
T {slave keeper gate, closed while clk is high} -40 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1540 0 0 {name=M1T
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1570 2 0 {name=l_380_1570 lab=s1}
C {lab_pin.sym} 340 1540 0 0 {name=l_340_1540 lab=ck}
C {lab_pin.sym} 380 1510 2 0 {name=l_380_1510 lab=s1f}
C {lab_pin.sym} 380 1540 2 0 {name=l_380_1540 lab=vdd}
T {slave keeper gate, minimum} 320 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1540 0 0 {name=M2A
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1510 2 0 {name=l_740_1510 lab=m2}
C {lab_pin.sym} 700 1540 0 0 {name=l_700_1540 lab=ck}
C {lab_pin.sym} 740 1570 2 0 {name=l_740_1570 lab=q1}
C {lab_pin.sym} 740 1540 2 0 {name=l_740_1540 lab=vss}
T {falling-edge flop, input gate open while clk is high} 680 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1540 0 0 {name=M2B
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1570 2 0 {name=l_1100_1570 lab=m2}
C {lab_pin.sym} 1060 1540 0 0 {name=l_1060_1540 lab=ckb}
C {lab_pin.sym} 1100 1510 2 0 {name=l_1100_1510 lab=q1}
C {lab_pin.sym} 1100 1540 2 0 {name=l_1100_1540 lab=vdd}
T {input gate, as wide as the n} 1040 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1540 0 0 {name=M2C
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1510 2 0 {name=l_1460_1510 lab=m2b}
C {lab_pin.sym} 1420 1540 0 0 {name=l_1420_1540 lab=m2}
C {lab_pin.sym} 1460 1570 2 0 {name=l_1460_1570 lab=n2}
C {lab_pin.sym} 1460 1540 2 0 {name=l_1460_1540 lab=vss}
T {master nand with the clear, same as the first flop} 1400 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=M2D
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 2 0 {name=l_1820_1510 lab=n2}
C {lab_pin.sym} 1780 1540 0 0 {name=l_1780_1540 lab=clrb}
C {lab_pin.sym} 1820 1570 2 0 {name=l_1820_1570 lab=vss}
C {lab_pin.sym} 1820 1540 2 0 {name=l_1820_1540 lab=vss}
T {master nand, clear} 1760 1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M2E
L=0.15
W=1.2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 2 0 {name=l_20_1790 lab=m2b}
C {lab_pin.sym} -20 1760 0 0 {name=l_-20_1760 lab=m2}
C {lab_pin.sym} 20 1730 2 0 {name=l_20_1730 lab=vdd}
C {lab_pin.sym} 20 1760 2 0 {name=l_20_1760 lab=vdd}
T {master nand pull-up} -40 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1760 0 0 {name=M2F
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1790 2 0 {name=l_380_1790 lab=m2b}
C {lab_pin.sym} 340 1760 0 0 {name=l_340_1760 lab=clrb}
C {lab_pin.sym} 380 1730 2 0 {name=l_380_1730 lab=vdd}
C {lab_pin.sym} 380 1760 2 0 {name=l_380_1760 lab=vdd}
T {clear pull-up, minimum} 320 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1760 0 0 {name=M2G
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1730 2 0 {name=l_740_1730 lab=m2f}
C {lab_pin.sym} 700 1760 0 0 {name=l_700_1760 lab=m2b}
C {lab_pin.sym} 740 1790 2 0 {name=l_740_1790 lab=vss}
C {lab_pin.sym} 740 1760 2 0 {name=l_740_1760 lab=vss}
T {master keeper inverter, minimum} 680 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 1760 0 0 {name=M2H
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1790 2 0 {name=l_1100_1790 lab=m2f}
C {lab_pin.sym} 1060 1760 0 0 {name=l_1060_1760 lab=m2b}
C {lab_pin.sym} 1100 1730 2 0 {name=l_1100_1730 lab=vdd}
C {lab_pin.sym} 1100 1760 2 0 {name=l_1100_1760 lab=vdd}
T {master keeper inverter, minimum} 1040 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1760 0 0 {name=M2I
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1730 2 0 {name=l_1460_1730 lab=m2}
C {lab_pin.sym} 1420 1760 0 0 {name=l_1420_1760 lab=ckb}
C {lab_pin.sym} 1460 1790 2 0 {name=l_1460_1790 lab=m2f}
C {lab_pin.sym} 1460 1760 2 0 {name=l_1460_1760 lab=vss}
T {master keeper gate, closed while clk is high} 1400 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1760 0 0 {name=M2J
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1790 2 0 {name=l_1820_1790 lab=m2}
C {lab_pin.sym} 1780 1760 0 0 {name=l_1780_1760 lab=ck}
C {lab_pin.sym} 1820 1730 2 0 {name=l_1820_1730 lab=m2f}
C {lab_pin.sym} 1820 1760 2 0 {name=l_1820_1760 lab=vdd}
T {master keeper gate, minimum} 1760 1820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=M2K
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1950 2 0 {name=l_20_1950 lab=s2}
C {lab_pin.sym} -20 1980 0 0 {name=l_-20_1980 lab=ckb}
C {lab_pin.sym} 20 2010 2 0 {name=l_20_2010 lab=m2b}
C {lab_pin.sym} 20 1980 2 0 {name=l_20_1980 lab=vss}
T {slave input gate, open while clk is low} -40 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 1980 0 0 {name=M2L
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2010 2 0 {name=l_380_2010 lab=s2}
C {lab_pin.sym} 340 1980 0 0 {name=l_340_1980 lab=ck}
C {lab_pin.sym} 380 1950 2 0 {name=l_380_1950 lab=m2b}
C {lab_pin.sym} 380 1980 2 0 {name=l_380_1980 lab=vdd}
T {slave input gate, as wide as the n} 320 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 1980 0 0 {name=M2M
L=0.15
W=1.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1950 2 0 {name=l_740_1950 lab=pass}
C {lab_pin.sym} 700 1980 0 0 {name=l_700_1980 lab=s2}
C {lab_pin.sym} 740 2010 2 0 {name=l_740_2010 lab=vss}
C {lab_pin.sym} 740 1980 2 0 {name=l_740_1980 lab=vss}
T {output inverter; pass settles within the low half of clk at 2 GHz, slow and hot} 680 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1980 0 0 {name=M2N
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1950 2 0 {name=l_1100_1950 lab=pass}
C {lab_pin.sym} 1060 1980 0 0 {name=l_1060_1980 lab=clr}
C {lab_pin.sym} 1100 2010 2 0 {name=l_1100_2010 lab=vss}
C {lab_pin.sym} 1100 1980 2 0 {name=l_1100_1980 lab=vss}
T {clear pull-down on pass, minimum} 1040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 1980 0 0 {name=M2O
L=0.15
W=3.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2010 2 0 {name=l_1460_2010 lab=pass}
C {lab_pin.sym} 1420 1980 0 0 {name=l_1420_1980 lab=s2}
C {lab_pin.sym} 1460 1950 2 0 {name=l_1460_1950 lab=vdd}
C {lab_pin.sym} 1460 1980 2 0 {name=l_1460_1980 lab=vdd}
T {output inverter, p 2.3x} 1400 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1980 0 0 {name=M2P
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2010 2 0 {name=l_1820_2010 lab=s2}
C {lab_pin.sym} 1780 1980 0 0 {name=l_1780_1980 lab=clrb}
C {lab_pin.sym} 1820 1950 2 0 {name=l_1820_1950 lab=vdd}
C {lab_pin.sym} 1820 1980 2 0 {name=l_1820_1980 lab=vdd}
T {clear, holds s2 high, minimum} 1760 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M2Q
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 2 0 {name=l_20_2170 lab=s2f}
C {lab_pin.sym} -20 2200 0 0 {name=l_-20_2200 lab=pass}
C {lab_pin.sym} 20 2230 2 0 {name=l_20_2230 lab=vss}
C {lab_pin.sym} 20 2200 2 0 {name=l_20_2200 lab=vss}
T {slave keeper inverter, minimum} -40 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 2200 0 0 {name=M2R
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2230 2 0 {name=l_380_2230 lab=s2f}
C {lab_pin.sym} 340 2200 0 0 {name=l_340_2200 lab=pass}
C {lab_pin.sym} 380 2170 2 0 {name=l_380_2170 lab=vdd}
C {lab_pin.sym} 380 2200 2 0 {name=l_380_2200 lab=vdd}
T {slave keeper inverter, minimum} 320 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 2200 0 0 {name=M2S
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2170 2 0 {name=l_740_2170 lab=s2}
C {lab_pin.sym} 700 2200 0 0 {name=l_700_2200 lab=ck}
C {lab_pin.sym} 740 2230 2 0 {name=l_740_2230 lab=s2f}
C {lab_pin.sym} 740 2200 2 0 {name=l_740_2200 lab=vss}
T {slave keeper gate, closed while clk is low} 680 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 2200 0 0 {name=M2T
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 2230 2 0 {name=l_1100_2230 lab=s2}
C {lab_pin.sym} 1060 2200 0 0 {name=l_1060_2200 lab=ckb}
C {lab_pin.sym} 1100 2170 2 0 {name=l_1100_2170 lab=s2f}
C {lab_pin.sym} 1100 2200 2 0 {name=l_1100_2200 lab=vdd}
T {slave keeper gate, minimum} 1040 2260 0 0 0.2 0.2 {}
C {parax_cap.sym} 1440 2200 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 1440 2190 0 0 {name=l_1440_2190 lab=clk}
T {wire load, clk runs to the buffer} 1400 2260 0 0 0.2 0.2 {}
C {parax_cap.sym} 1800 2200 0 0 {name=Cw2 gnd=vss value=1f m=1}
C {lab_pin.sym} 1800 2190 0 0 {name=l_1800_2190 lab=selp}
T {wire load} 1760 2260 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 2420 0 0 {name=Cw3 gnd=vss value=1f m=1}
C {lab_pin.sym} 0 2410 0 0 {name=l_0_2410 lab=selr}
T {wire load} -40 2480 0 0 0.2 0.2 {}
C {parax_cap.sym} 360 2420 0 0 {name=Cw4 gnd=vss value=1.5f m=1}
C {lab_pin.sym} 360 2410 0 0 {name=l_360_2410 lab=ckb}
T {wire load} 320 2480 0 0 0.2 0.2 {}
C {parax_cap.sym} 720 2420 0 0 {name=Cw5 gnd=vss value=1.5f m=1}
C {lab_pin.sym} 720 2410 0 0 {name=l_720_2410 lab=ck}
T {wire load} 680 2480 0 0 0.2 0.2 {}
C {parax_cap.sym} 1080 2420 0 0 {name=Cw6 gnd=vss value=2f m=1}
C {lab_pin.sym} 1080 2410 0 0 {name=l_1080_2410 lab=pass}
T {wire load, pass runs to the buffer} 1040 2480 0 0 0.2 0.2 {}
