v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {logic inverter} -40 60 0 0 0.2 0.2 {}
T {logic inverter} 320 60 0 0 0.2 0.2 {}
T {core diode unit, 10 uA} 680 60 0 0 0.2 0.2 {}
T {four units for constant gm} 1040 60 0 0 0.2 0.2 {}
T {sets gm and the 10 uA core current} 1400 60 0 0 0.2 0.2 {}
T {core mirror, wide for headroom at 1.71 V} 1760 60 0 0 0.2 0.2 {}
T {core mirror diode} -40 280 0 0 0.2 0.2 {}
T {weak pull-up, about 1 uA} 320 280 0 0 0.2 0.2 {}
T {core unit, sinks 10x the pull-up once running} 680 280 0 0 0.2 0.2 {}
T {kicks the core out of zero current} 1040 280 0 0 0.2 0.2 {}
T {start-up off while disabled} 1400 280 0 0 0.2 0.2 {}
T {core off while disabled} 1760 280 0 0 0.2 0.2 {}
T {mirrors off while disabled} -40 500 0 0 0.2 0.2 {}
T {five core units, 50 uA} 680 500 0 0 0.2 0.2 {}
T {five core units, 50 uA} 1040 500 0 0 0.2 0.2 {}
T {divider unit, 45 kohm, eight give a 5 uA ladder} 1400 500 0 0 0.2 0.2 {}
T {divider unit} 1760 500 0 0 0.2 0.2 {}
T {divider unit} -40 720 0 0 0.2 0.2 {}
T {divider unit} 320 720 0 0 0.2 0.2 {}
T {divider unit} 680 720 0 0 0.2 0.2 {}
T {divider unit} 1040 720 0 0 0.2 0.2 {}
T {divider unit} 1400 720 0 0 0.2 0.2 {}
T {divider unit} 1760 720 0 0 0.2 0.2 {}
T {divider switch, 0.1 percent of the ladder} -40 940 0 0 0.2 0.2 {}
T {amplifier input pair} 320 940 0 0 0.2 0.2 {}
T {amplifier input pair} 680 940 0 0 0.2 0.2 {}
T {amplifier mirror load} 1040 940 0 0 0.2 0.2 {}
T {amplifier mirror load} 1400 940 0 0 0.2 0.2 {}
T {amplifier tail, one core unit} 1760 940 0 0 0.2 0.2 {}
T {forces half the supply on the reference resistor} -40 1160 0 0 0.2 0.2 {}
T {reference resistor, 45 kohm for 20 uA, same width as the loop filter resistor so they track} 320 1160 0 0 0.2 0.2 {}
T {copy of the forced current} 680 1160 0 0 0.2 0.2 {}
T {reference diode, 20 uA} 1040 1160 0 0 0.2 0.2 {}
T {pump reference output, 20 uA} 1400 1160 0 0 0.2 0.2 {}
T {reference off while disabled} 1760 1160 0 0 0.2 0.2 {}
T {forcing device off while disabled} -40 1380 0 0 0.2 0.2 {}
T {miller compensation around the forcing device, bottom plate on the low side} 320 1380 0 0 0.2 0.2 {}
T {wire load} 680 1380 0 0 0.2 0.2 {}
T {wire load} 1040 1380 0 0 0.2 0.2 {}
T {wire load} 1400 1380 0 0 0.2 0.2 {}
T {wire load} 1760 1380 0 0 0.2 0.2 {}
T {wire load} -40 1600 0 0 0.2 0.2 {}
T {wire load} 320 1600 0 0 0.2 0.2 {}
T {wire load} 680 1600 0 0 0.2 0.2 {}
T {wire load} 1040 1600 0 0 0.2 0.2 {}
T {wire load and the compensation cap bottom plate} 1400 1600 0 0 0.2 0.2 {}
T {one core unit, 10 uA, the oscillator adds its own flat share} 320 500 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=en}
C {opin.sym} -300 40 0 0 {name=p2 lab=nb_vco}
C {opin.sym} -300 80 0 0 {name=p3 lab=nb_div}
C {opin.sym} -300 120 0 0 {name=p4 lab=nb_c2c}
C {opin.sym} -300 160 0 0 {name=p5 lab=iref}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MI1
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=enb}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=en}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 0 0 0 {name=MI2
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 30 2 0 {name=l_380_30 lab=enb}
C {lab_pin.sym} 340 0 0 0 {name=l_340_0 lab=en}
C {lab_pin.sym} 380 -30 2 0 {name=l_380_-30 lab=vdd}
C {lab_pin.sym} 380 0 2 0 {name=l_380_0 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MC1
L=2
W=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=MC2
L=2
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 2 0 {name=l_1100_-30 lab=pbias}
C {lab_pin.sym} 1060 0 0 0 {name=l_1060_0 lab=nbias}
C {lab_pin.sym} 1100 30 2 0 {name=l_1100_30 lab=degen}
C {lab_pin.sym} 1100 0 2 0 {name=l_1100_0 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 0 0 0 {name=RS
L=8.62
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 30 0 0 {name=l_1440_30 lab=degen}
C {lab_pin.sym} 1440 -30 0 0 {name=l_1440_-30 lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MC3
L=2
W=20
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 lab=nbias}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=pbias}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MC4
L=2
W=20
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=pbias}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=pbias}
C {lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=vdd}
C {lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 360 220 0 0 {name=MS1
L=8
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 250 2 0 {name=l_380_250 lab=kick}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=enb}
C {lab_pin.sym} 380 190 2 0 {name=l_380_190 lab=vdd}
C {lab_pin.sym} 380 220 2 0 {name=l_380_220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MS2
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 2 0 {name=l_740_190 lab=kick}
C {lab_pin.sym} 700 220 0 0 {name=l_700_220 lab=nbias}
C {lab_pin.sym} 740 250 2 0 {name=l_740_250 lab=vss}
C {lab_pin.sym} 740 220 2 0 {name=l_740_220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 220 0 0 {name=MS3
L=0.5
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 190 2 0 {name=l_1100_190 lab=pbias}
C {lab_pin.sym} 1060 220 0 0 {name=l_1060_220 lab=kick}
C {lab_pin.sym} 1100 250 2 0 {name=l_1100_250 lab=vss}
C {lab_pin.sym} 1100 220 2 0 {name=l_1100_220 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=MS4
L=0.15
W=0.5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 2 0 {name=l_1460_190 lab=kick}
C {lab_pin.sym} 1420 220 0 0 {name=l_1420_220 lab=enb}
C {lab_pin.sym} 1460 250 2 0 {name=l_1460_250 lab=vss}
C {lab_pin.sym} 1460 220 2 0 {name=l_1460_220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 220 0 0 {name=MD1
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 2 0 {name=l_1820_250 lab=pbias}
C {lab_pin.sym} 1780 220 0 0 {name=l_1780_220 lab=en}
C {lab_pin.sym} 1820 190 2 0 {name=l_1820_190 lab=vdd}
C {lab_pin.sym} 1820 220 2 0 {name=l_1820_220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MD2
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=nbias}
C {lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=enb}
C {lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=vss}
C {lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 440 0 0 {name=MO1
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 410 2 0 {name=l_380_410 lab=nb_vco}
C {lab_pin.sym} 340 440 0 0 {name=l_340_440 lab=nbias}
C {lab_pin.sym} 380 470 2 0 {name=l_380_470 lab=vss}
C {lab_pin.sym} 380 440 2 0 {name=l_380_440 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MO2
L=2
W=20
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 2 0 {name=l_740_410 lab=nb_div}
C {lab_pin.sym} 700 440 0 0 {name=l_700_440 lab=nbias}
C {lab_pin.sym} 740 470 2 0 {name=l_740_470 lab=vss}
C {lab_pin.sym} 740 440 2 0 {name=l_740_440 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 440 0 0 {name=MO3
L=2
W=20
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 410 2 0 {name=l_1100_410 lab=nb_c2c}
C {lab_pin.sym} 1060 440 0 0 {name=l_1060_440 lab=nbias}
C {lab_pin.sym} 1100 470 2 0 {name=l_1100_470 lab=vss}
C {lab_pin.sym} 1100 440 2 0 {name=l_1100_440 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 440 0 0 {name=RD1
L=44.25
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 470 0 0 {name=l_1440_470 lab=vdd}
C {lab_pin.sym} 1440 410 0 0 {name=l_1440_410 lab=half1}
C {lab_pin.sym} 1420 440 0 0 {name=l_1420_440 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 440 0 0 {name=RD2
L=44.25
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l_1800_470 lab=half1}
C {lab_pin.sym} 1800 410 0 0 {name=l_1800_410 lab=half2}
C {lab_pin.sym} 1780 440 0 0 {name=l_1780_440 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 660 0 0 {name=RD3
L=44.25
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l_0_690 lab=half2}
C {lab_pin.sym} 0 630 0 0 {name=l_0_630 lab=half3}
C {lab_pin.sym} -20 660 0 0 {name=l_-20_660 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 660 0 0 {name=RD4
L=44.25
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 690 0 0 {name=l_360_690 lab=half3}
C {lab_pin.sym} 360 630 0 0 {name=l_360_630 lab=half}
C {lab_pin.sym} 340 660 0 0 {name=l_340_660 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 660 0 0 {name=RD5
L=44.25
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 690 0 0 {name=l_720_690 lab=half}
C {lab_pin.sym} 720 630 0 0 {name=l_720_630 lab=low3}
C {lab_pin.sym} 700 660 0 0 {name=l_700_660 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 660 0 0 {name=RD6
L=44.25
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 690 0 0 {name=l_1080_690 lab=low3}
C {lab_pin.sym} 1080 630 0 0 {name=l_1080_630 lab=low2}
C {lab_pin.sym} 1060 660 0 0 {name=l_1060_660 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 660 0 0 {name=RD7
L=44.25
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 690 0 0 {name=l_1440_690 lab=low2}
C {lab_pin.sym} 1440 630 0 0 {name=l_1440_630 lab=low1}
C {lab_pin.sym} 1420 660 0 0 {name=l_1420_660 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 660 0 0 {name=RD8
L=44.25
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=l_1800_690 lab=low1}
C {lab_pin.sym} 1800 630 0 0 {name=l_1800_630 lab=divlow}
C {lab_pin.sym} 1780 660 0 0 {name=l_1780_660 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MD3
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l_20_850 lab=divlow}
C {lab_pin.sym} -20 880 0 0 {name=l_-20_880 lab=en}
C {lab_pin.sym} 20 910 2 0 {name=l_20_910 lab=vss}
C {lab_pin.sym} 20 880 2 0 {name=l_20_880 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 880 0 0 {name=MA1
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 850 2 0 {name=l_380_850 lab=amid}
C {lab_pin.sym} 340 880 0 0 {name=l_340_880 lab=sense}
C {lab_pin.sym} 380 910 2 0 {name=l_380_910 lab=tail}
C {lab_pin.sym} 380 880 2 0 {name=l_380_880 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MA2
L=1
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 2 0 {name=l_740_850 lab=aout}
C {lab_pin.sym} 700 880 0 0 {name=l_700_880 lab=half}
C {lab_pin.sym} 740 910 2 0 {name=l_740_910 lab=tail}
C {lab_pin.sym} 740 880 2 0 {name=l_740_880 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 880 0 0 {name=MA3
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 910 2 0 {name=l_1100_910 lab=amid}
C {lab_pin.sym} 1060 880 0 0 {name=l_1060_880 lab=amid}
C {lab_pin.sym} 1100 850 2 0 {name=l_1100_850 lab=vdd}
C {lab_pin.sym} 1100 880 2 0 {name=l_1100_880 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 880 0 0 {name=MA4
L=1
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 910 2 0 {name=l_1460_910 lab=aout}
C {lab_pin.sym} 1420 880 0 0 {name=l_1420_880 lab=amid}
C {lab_pin.sym} 1460 850 2 0 {name=l_1460_850 lab=vdd}
C {lab_pin.sym} 1460 880 2 0 {name=l_1460_880 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MA5
L=2
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 2 0 {name=l_1820_850 lab=tail}
C {lab_pin.sym} 1780 880 0 0 {name=l_1780_880 lab=nbias}
C {lab_pin.sym} 1820 910 2 0 {name=l_1820_910 lab=vss}
C {lab_pin.sym} 1820 880 2 0 {name=l_1820_880 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MF1
L=2
W=32
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1130 2 0 {name=l_20_1130 lab=sense}
C {lab_pin.sym} -20 1100 0 0 {name=l_-20_1100 lab=aout}
C {lab_pin.sym} 20 1070 2 0 {name=l_20_1070 lab=vdd}
C {lab_pin.sym} 20 1100 2 0 {name=l_20_1100 lab=vdd}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 1100 0 0 {name=RR
L=197.5
mult=1
model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 360 1130 0 0 {name=l_360_1130 lab=sense}
C {lab_pin.sym} 360 1070 0 0 {name=l_360_1070 lab=vss}
C {lab_pin.sym} 340 1100 0 0 {name=l_340_1100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 1100 0 0 {name=MF2
L=2
W=32
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1130 2 0 {name=l_740_1130 lab=rdiode}
C {lab_pin.sym} 700 1100 0 0 {name=l_700_1100 lab=aout}
C {lab_pin.sym} 740 1070 2 0 {name=l_740_1070 lab=vdd}
C {lab_pin.sym} 740 1100 2 0 {name=l_740_1100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1100 0 0 {name=MR1
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1070 2 0 {name=l_1100_1070 lab=rdiode}
C {lab_pin.sym} 1060 1100 0 0 {name=l_1060_1100 lab=rdiode}
C {lab_pin.sym} 1100 1130 2 0 {name=l_1100_1130 lab=vss}
C {lab_pin.sym} 1100 1100 2 0 {name=l_1100_1100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 1100 0 0 {name=MR2
L=2
W=8
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 1070 2 0 {name=l_1460_1070 lab=iref}
C {lab_pin.sym} 1420 1100 0 0 {name=l_1420_1100 lab=rdiode}
C {lab_pin.sym} 1460 1130 2 0 {name=l_1460_1130 lab=vss}
C {lab_pin.sym} 1460 1100 2 0 {name=l_1460_1100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MD4
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 2 0 {name=l_1820_1070 lab=rdiode}
C {lab_pin.sym} 1780 1100 0 0 {name=l_1780_1100 lab=enb}
C {lab_pin.sym} 1820 1130 2 0 {name=l_1820_1130 lab=vss}
C {lab_pin.sym} 1820 1100 2 0 {name=l_1820_1100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=MD5
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1350 2 0 {name=l_20_1350 lab=aout}
C {lab_pin.sym} -20 1320 0 0 {name=l_-20_1320 lab=en}
C {lab_pin.sym} 20 1290 2 0 {name=l_20_1290 lab=vdd}
C {lab_pin.sym} 20 1320 2 0 {name=l_20_1320 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1320 0 0 {name=CC
W=20
L=20
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1290 0 0 {name=l_360_1290 lab=aout}
C {lab_pin.sym} 360 1350 0 0 {name=l_360_1350 lab=sense}
C {parax_cap.sym} 720 1320 0 0 {name=Cw1 gnd=vss value=20f m=1}
C {lab_pin.sym} 720 1310 0 0 {name=l_720_1310 lab=nbias}
C {parax_cap.sym} 1080 1320 0 0 {name=Cw2 gnd=vss value=10f m=1}
C {lab_pin.sym} 1080 1310 0 0 {name=l_1080_1310 lab=pbias}
C {parax_cap.sym} 1440 1320 0 0 {name=Cw3 gnd=vss value=5f m=1}
C {lab_pin.sym} 1440 1310 0 0 {name=l_1440_1310 lab=aout}
C {parax_cap.sym} 1800 1320 0 0 {name=Cw4 gnd=vss value=5f m=1}
C {lab_pin.sym} 1800 1310 0 0 {name=l_1800_1310 lab=rdiode}
C {parax_cap.sym} 0 1540 0 0 {name=Cw5 gnd=vss value=10f m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l_0_1530 lab=nb_vco}
C {parax_cap.sym} 360 1540 0 0 {name=Cw6 gnd=vss value=10f m=1}
C {lab_pin.sym} 360 1530 0 0 {name=l_360_1530 lab=nb_div}
C {parax_cap.sym} 720 1540 0 0 {name=Cw7 gnd=vss value=10f m=1}
C {lab_pin.sym} 720 1530 0 0 {name=l_720_1530 lab=nb_c2c}
C {parax_cap.sym} 1080 1540 0 0 {name=Cw8 gnd=vss value=10f m=1}
C {lab_pin.sym} 1080 1530 0 0 {name=l_1080_1530 lab=iref}
C {parax_cap.sym} 1440 1540 0 0 {name=Cw9 gnd=vss value=15f m=1}
C {lab_pin.sym} 1440 1530 0 0 {name=l_1440_1530 lab=sense}
