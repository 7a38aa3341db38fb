v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pair, gm about 3x the tank loss, 7 um fingers} -40 60 0 0 0.2 0.2 {}
T {pair, gm about 3x the tank loss, 7 um fingers} 320 60 0 0 0.2 0.2 {}
T {enable gate, no dc} 680 280 0 0 0.2 0.2 {}
T {enable gate, no dc} 1040 280 0 0 0.2 0.2 {}
T {pulls the tail gate up when en low} 1400 280 0 0 0.2 0.2 {}
T {minimum inverter} 1760 280 0 0 0.2 0.2 {}
T {minimum inverter} -40 500 0 0 0.2 0.2 {}
T {coupling, over 5x the varactor at cap low} 320 500 0 0 0.2 0.2 {}
T {varactor, outer slice weighted up for a flat c-v} 680 500 0 0 0.2 0.2 {}
T {bias, same rc in every slice, small tank loss} 1040 500 0 0 0.2 0.2 {}
T {coupling, over 5x the varactor at cap low} 1400 500 0 0 0.2 0.2 {}
T {varactor, outer slice weighted up for a flat c-v} 1760 500 0 0 0.2 0.2 {}
T {bias, same rc in every slice, small tank loss} -40 720 0 0 0.2 0.2 {}
T {coupling, over 5x the varactor at cap low} 320 720 0 0 0.2 0.2 {}
T {varactor, middle slice weighted down} 680 720 0 0 0.2 0.2 {}
T {bias, same rc in every slice, small tank loss} 1040 720 0 0 0.2 0.2 {}
T {coupling, over 5x the varactor at cap low} 1400 720 0 0 0.2 0.2 {}
T {varactor, middle slice weighted down} 1760 720 0 0 0.2 0.2 {}
T {bias, same rc in every slice, small tank loss} -40 940 0 0 0.2 0.2 {}
T {coupling, over 5x the varactor at cap low} 320 940 0 0 0.2 0.2 {}
T {varactor, middle slice weighted down} 680 940 0 0 0.2 0.2 {}
T {bias, same rc in every slice, small tank loss} 1040 940 0 0 0.2 0.2 {}
T {coupling, over 5x the varactor at cap low} 1400 940 0 0 0.2 0.2 {}
T {varactor, middle slice weighted down} 1760 940 0 0 0.2 0.2 {}
T {bias, same rc in every slice, small tank loss} -40 1160 0 0 0.2 0.2 {}
T {coupling, over 5x the varactor at cap low} 320 1160 0 0 0.2 0.2 {}
T {varactor, outer slice weighted up for a flat c-v} 680 1160 0 0 0.2 0.2 {}
T {bias, same rc in every slice, small tank loss} 1040 1160 0 0 0.2 0.2 {}
T {coupling, over 5x the varactor at cap low} 1400 1160 0 0 0.2 0.2 {}
T {varactor, outer slice weighted up for a flat c-v} 1760 1160 0 0 0.2 0.2 {}
T {bias, same rc in every slice, small tank loss} -40 1380 0 0 0.2 0.2 {}
T {ladder and followers off when en low} 320 1380 0 0 0.2 0.2 {}
T {minimum inverter} 1760 1820 0 0 0.2 0.2 {}
T {minimum inverter} -40 2040 0 0 0.2 0.2 {}
T {bank, binary weight for about 43 MHz a step} 320 2040 0 0 0.2 0.2 {}
T {bank, binary weight for about 43 MHz a step} 680 2040 0 0 0.2 0.2 {}
T {switch, sized with its cap for Q above 20} 1040 2040 0 0 0.2 0.2 {}
T {bias, parks the open switch at vdd} 1400 2040 0 0 0.2 0.2 {}
T {bias, parks the open switch at vdd} 1760 2040 0 0 0.2 0.2 {}
T {minimum inverter} -40 2260 0 0 0.2 0.2 {}
T {minimum inverter} 320 2260 0 0 0.2 0.2 {}
T {bank, binary weight for about 43 MHz a step} 680 2260 0 0 0.2 0.2 {}
T {bank, binary weight for about 43 MHz a step} 1040 2260 0 0 0.2 0.2 {}
T {switch, sized with its cap for Q above 20} 1400 2260 0 0 0.2 0.2 {}
T {bias, parks the open switch at vdd} 1760 2260 0 0 0.2 0.2 {}
T {bias, parks the open switch at vdd} -40 2480 0 0 0.2 0.2 {}
T {minimum inverter} 320 2480 0 0 0.2 0.2 {}
T {minimum inverter} 680 2480 0 0 0.2 0.2 {}
T {bank, binary weight for about 43 MHz a step} 1040 2480 0 0 0.2 0.2 {}
T {bank, binary weight for about 43 MHz a step} 1400 2480 0 0 0.2 0.2 {}
T {switch, sized with its cap for Q above 20} 1760 2480 0 0 0.2 0.2 {}
T {bias, parks the open switch at vdd} -40 2700 0 0 0.2 0.2 {}
T {bias, parks the open switch at vdd} 320 2700 0 0 0.2 0.2 {}
T {wire load} 680 3140 0 0 0.2 0.2 {}
T {wire load} 1040 3140 0 0 0.2 0.2 {}
T {wire load} 1400 3140 0 0 0.2 0.2 {}
T {wire load} 1760 3140 0 0 0.2 0.2 {}
T {ladder top, every tap a fixed fraction of vdd} 1400 1380 0 0 0.2 0.2 {}
T {ladder segment, sets a follower gate} 1760 1380 0 0 0.2 0.2 {}
T {ladder segment, sets a follower gate} -40 1600 0 0 0.2 0.2 {}
T {ladder segment, sets a follower gate} 320 1600 0 0 0.2 0.2 {}
T {ladder segment, sets a follower gate} 680 1600 0 0 0.2 0.2 {}
T {follower, 0.08 uA/um so vb0 rises 75 mV from -40 to 125 C} 1040 1600 0 0 0.2 0.2 {}
T {follower, density for an 82 mV rise} 1760 1600 0 0 0.2 0.2 {}
T {follower, density for an 88 mV rise} 320 1820 0 0 0.2 0.2 {}
T {follower, dense so slice 3 rises 50 mV less than its threshold falls} 1040 1820 0 0 0.2 0.2 {}
T {follower load, 2.4 uA} 1400 1600 0 0 0.2 0.2 {}
T {follower load, 6.4 uA} -40 1820 0 0 0.2 0.2 {}
T {follower load, 15 uA} 680 1820 0 0 0.2 0.2 {}
T {follower load, 34 uA} 1400 1820 0 0 0.2 0.2 {}
T {fixed, native on vdd, inverted over the whole swing, flat with heat} 680 2700 0 0 0.2 0.2 {}
T {fixed, native on vdd, inverted over the whole swing, flat with heat} 1040 2700 0 0 0.2 0.2 {}
T {fixed, native on vdd, inverted over the whole swing, flat with heat} 1400 2700 0 0 0.2 0.2 {}
T {fixed, native on vdd, inverted over the whole swing, flat with heat} 1760 2700 0 0 0.2 0.2 {}
T {diode, 94 uA, lvt for headroom on ibias} 680 60 0 0 0.2 0.2 {}
T {tail, 45x the diode for 4.2 mA, long for flicker} 1040 60 0 0 0.2 0.2 {}
T {tail, 45x the diode for 4.2 mA, long for flicker} 1400 60 0 0 0.2 0.2 {}
T {tail, 45x the diode for 4.2 mA, long for flicker} 1760 60 0 0 0.2 0.2 {}
T {tail, 45x the diode for 4.2 mA, long for flicker} -40 280 0 0 0.2 0.2 {}
T {tail, 45x the diode for 4.2 mA, long for flicker} 320 280 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} -40 2920 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 320 2920 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 680 2920 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1040 2920 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1400 2920 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1760 2920 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} -40 3140 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 320 3140 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} -40 3360 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 320 3360 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 680 3360 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1040 3360 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1400 3360 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1760 3360 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} -40 3580 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 320 3580 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 680 3580 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1040 3580 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1400 3580 0 0 0.2 0.2 {}
T {fixed, native gate on the tank, loses 1.2 % hot against the pair} 1760 3580 0 0 0.2 0.2 {}
T {switch, reference off with en} -40 3800 0 0 0.2 0.2 {}
T {tail reference, vdd less the diode over r, nearly flat with heat} 320 3800 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=tp}
C {iopin.sym} -300 40 0 0 {name=p2 lab=tn}
C {iopin.sym} -300 80 0 0 {name=p3 lab=tc}
C {ipin.sym} -300 120 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -300 160 0 0 {name=p5 lab=band0}
C {ipin.sym} -300 200 0 0 {name=p6 lab=band1}
C {ipin.sym} -300 240 0 0 {name=p7 lab=band2}
C {ipin.sym} -300 280 0 0 {name=p8 lab=en}
C {ipin.sym} -300 320 0 0 {name=p9 lab=ibias}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MP
L=0.15
W=56
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 2 0 {name=l_20_-30 lab=tp}
C {lab_pin.sym} -20 0 0 0 {name=l_-20_0 lab=tn}
C {lab_pin.sym} 20 30 2 0 {name=l_20_30 lab=vss}
C {lab_pin.sym} 20 0 2 0 {name=l_20_0 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MN
L=0.15
W=56
nf=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 2 0 {name=l_380_-30 lab=tn}
C {lab_pin.sym} 340 0 0 0 {name=l_340_0 lab=tp}
C {lab_pin.sym} 380 30 2 0 {name=l_380_30 lab=vss}
C {lab_pin.sym} 380 0 2 0 {name=l_380_0 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 0 0 0 {name=MD
L=0.5
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 30 2 0 {name=l_740_30 lab=ibias}
C {lab_pin.sym} 700 0 0 0 {name=l_700_0 lab=ibias}
C {lab_pin.sym} 740 -30 2 0 {name=l_740_-30 lab=vdd}
C {lab_pin.sym} 740 0 2 0 {name=l_740_0 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 0 0 0 {name=MT0
L=0.5
W=90
nf=18
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 30 2 0 {name=l_1100_30 lab=tc}
C {lab_pin.sym} 1060 0 0 0 {name=l_1060_0 lab=gate}
C {lab_pin.sym} 1100 -30 2 0 {name=l_1100_-30 lab=vdd}
C {lab_pin.sym} 1100 0 2 0 {name=l_1100_0 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 0 0 0 {name=MT1
L=0.5
W=90
nf=18
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 30 2 0 {name=l_1460_30 lab=tc}
C {lab_pin.sym} 1420 0 0 0 {name=l_1420_0 lab=gate}
C {lab_pin.sym} 1460 -30 2 0 {name=l_1460_-30 lab=vdd}
C {lab_pin.sym} 1460 0 2 0 {name=l_1460_0 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=MT2
L=0.5
W=90
nf=18
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 2 0 {name=l_1820_30 lab=tc}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=gate}
C {lab_pin.sym} 1820 -30 2 0 {name=l_1820_-30 lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l_1820_0 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 220 0 0 {name=MT3
L=0.5
W=90
nf=18
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 250 2 0 {name=l_20_250 lab=tc}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=gate}
C {lab_pin.sym} 20 190 2 0 {name=l_20_190 lab=vdd}
C {lab_pin.sym} 20 220 2 0 {name=l_20_220 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 220 0 0 {name=MT4
L=0.5
W=90
nf=18
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 250 2 0 {name=l_380_250 lab=tc}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=gate}
C {lab_pin.sym} 380 190 2 0 {name=l_380_190 lab=vdd}
C {lab_pin.sym} 380 220 2 0 {name=l_380_220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=MSN
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 190 2 0 {name=l_740_190 lab=ibias}
C {lab_pin.sym} 700 220 0 0 {name=l_700_220 lab=en}
C {lab_pin.sym} 740 250 2 0 {name=l_740_250 lab=gate}
C {lab_pin.sym} 740 220 2 0 {name=l_740_220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 220 0 0 {name=MSP
L=0.15
W=2
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 250 2 0 {name=l_1100_250 lab=ibias}
C {lab_pin.sym} 1060 220 0 0 {name=l_1060_220 lab=enb}
C {lab_pin.sym} 1100 190 2 0 {name=l_1100_190 lab=gate}
C {lab_pin.sym} 1100 220 2 0 {name=l_1100_220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1440 220 0 0 {name=MOFF
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 250 2 0 {name=l_1460_250 lab=gate}
C {lab_pin.sym} 1420 220 0 0 {name=l_1420_220 lab=en}
C {lab_pin.sym} 1460 190 2 0 {name=l_1460_190 lab=vdd}
C {lab_pin.sym} 1460 220 2 0 {name=l_1460_220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 220 0 0 {name=MIN
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 190 2 0 {name=l_1820_190 lab=enb}
C {lab_pin.sym} 1780 220 0 0 {name=l_1780_220 lab=en}
C {lab_pin.sym} 1820 250 2 0 {name=l_1820_250 lab=vss}
C {lab_pin.sym} 1820 220 2 0 {name=l_1820_220 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MIP
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=enb}
C {lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=en}
C {lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=vdd}
C {lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 440 0 0 {name=CVp0
W=22
L=22
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 410 0 0 {name=l_360_410 lab=tp}
C {lab_pin.sym} 360 470 0 0 {name=l_360_470 lab=xp0}
C {sky130_fd_pr/nfet_01v8.sym} 720 440 0 0 {name=MVp0
L=0.5
W=30
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 410 2 0 {name=l_740_410 lab=xp0}
C {lab_pin.sym} 700 440 0 0 {name=l_700_440 lab=vctrl}
C {lab_pin.sym} 740 470 2 0 {name=l_740_470 lab=xp0}
C {lab_pin.sym} 740 440 2 0 {name=l_740_440 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 440 0 0 {name=RVp0
L=3.1
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 470 0 0 {name=l_1080_470 lab=xp0}
C {lab_pin.sym} 1080 410 0 0 {name=l_1080_410 lab=vb0}
C {lab_pin.sym} 1060 440 0 0 {name=l_1060_440 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 440 0 0 {name=CVn0
W=22
L=22
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 410 0 0 {name=l_1440_410 lab=tn}
C {lab_pin.sym} 1440 470 0 0 {name=l_1440_470 lab=xn0}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MVn0
L=0.5
W=30
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 410 2 0 {name=l_1820_410 lab=xn0}
C {lab_pin.sym} 1780 440 0 0 {name=l_1780_440 lab=vctrl}
C {lab_pin.sym} 1820 470 2 0 {name=l_1820_470 lab=xn0}
C {lab_pin.sym} 1820 440 2 0 {name=l_1820_440 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 660 0 0 {name=RVn0
L=3.1
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l_0_690 lab=xn0}
C {lab_pin.sym} 0 630 0 0 {name=l_0_630 lab=vb0}
C {lab_pin.sym} -20 660 0 0 {name=l_-20_660 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 660 0 0 {name=CVp1
W=9
L=9
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 630 0 0 {name=l_360_630 lab=tp}
C {lab_pin.sym} 360 690 0 0 {name=l_360_690 lab=xp1}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=MVp1
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 630 2 0 {name=l_740_630 lab=xp1}
C {lab_pin.sym} 700 660 0 0 {name=l_700_660 lab=vctrl}
C {lab_pin.sym} 740 690 2 0 {name=l_740_690 lab=xp1}
C {lab_pin.sym} 740 660 2 0 {name=l_740_660 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 660 0 0 {name=RVp1
L=24
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 690 0 0 {name=l_1080_690 lab=xp1}
C {lab_pin.sym} 1080 630 0 0 {name=l_1080_630 lab=vb1}
C {lab_pin.sym} 1060 660 0 0 {name=l_1060_660 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 660 0 0 {name=CVn1
W=9
L=9
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 630 0 0 {name=l_1440_630 lab=tn}
C {lab_pin.sym} 1440 690 0 0 {name=l_1440_690 lab=xn1}
C {sky130_fd_pr/nfet_01v8.sym} 1800 660 0 0 {name=MVn1
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 630 2 0 {name=l_1820_630 lab=xn1}
C {lab_pin.sym} 1780 660 0 0 {name=l_1780_660 lab=vctrl}
C {lab_pin.sym} 1820 690 2 0 {name=l_1820_690 lab=xn1}
C {lab_pin.sym} 1820 660 2 0 {name=l_1820_660 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 880 0 0 {name=RVn1
L=24
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 910 0 0 {name=l_0_910 lab=xn1}
C {lab_pin.sym} 0 850 0 0 {name=l_0_850 lab=vb1}
C {lab_pin.sym} -20 880 0 0 {name=l_-20_880 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 880 0 0 {name=CVp2
W=9
L=9
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 850 0 0 {name=l_360_850 lab=tp}
C {lab_pin.sym} 360 910 0 0 {name=l_360_910 lab=xp2}
C {sky130_fd_pr/nfet_01v8.sym} 720 880 0 0 {name=MVp2
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 850 2 0 {name=l_740_850 lab=xp2}
C {lab_pin.sym} 700 880 0 0 {name=l_700_880 lab=vctrl}
C {lab_pin.sym} 740 910 2 0 {name=l_740_910 lab=xp2}
C {lab_pin.sym} 740 880 2 0 {name=l_740_880 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 880 0 0 {name=RVp2
L=24
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 910 0 0 {name=l_1080_910 lab=xp2}
C {lab_pin.sym} 1080 850 0 0 {name=l_1080_850 lab=vb2}
C {lab_pin.sym} 1060 880 0 0 {name=l_1060_880 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 880 0 0 {name=CVn2
W=9
L=9
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 850 0 0 {name=l_1440_850 lab=tn}
C {lab_pin.sym} 1440 910 0 0 {name=l_1440_910 lab=xn2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 880 0 0 {name=MVn2
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 850 2 0 {name=l_1820_850 lab=xn2}
C {lab_pin.sym} 1780 880 0 0 {name=l_1780_880 lab=vctrl}
C {lab_pin.sym} 1820 910 2 0 {name=l_1820_910 lab=xn2}
C {lab_pin.sym} 1820 880 2 0 {name=l_1820_880 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1100 0 0 {name=RVn2
L=24
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1130 0 0 {name=l_0_1130 lab=xn2}
C {lab_pin.sym} 0 1070 0 0 {name=l_0_1070 lab=vb2}
C {lab_pin.sym} -20 1100 0 0 {name=l_-20_1100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1100 0 0 {name=CVp3
W=20
L=20
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1070 0 0 {name=l_360_1070 lab=tp}
C {lab_pin.sym} 360 1130 0 0 {name=l_360_1130 lab=xp3}
C {sky130_fd_pr/nfet_01v8.sym} 720 1100 0 0 {name=MVp3
L=0.5
W=25
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 1070 2 0 {name=l_740_1070 lab=xp3}
C {lab_pin.sym} 700 1100 0 0 {name=l_700_1100 lab=vctrl}
C {lab_pin.sym} 740 1130 2 0 {name=l_740_1130 lab=xp3}
C {lab_pin.sym} 740 1100 2 0 {name=l_740_1100 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1080 1100 0 0 {name=RVp3
L=4
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1080 1130 0 0 {name=l_1080_1130 lab=xp3}
C {lab_pin.sym} 1080 1070 0 0 {name=l_1080_1070 lab=vb3}
C {lab_pin.sym} 1060 1100 0 0 {name=l_1060_1100 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 1100 0 0 {name=CVn3
W=20
L=20
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 1070 0 0 {name=l_1440_1070 lab=tn}
C {lab_pin.sym} 1440 1130 0 0 {name=l_1440_1130 lab=xn3}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1100 0 0 {name=MVn3
L=0.5
W=25
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1070 2 0 {name=l_1820_1070 lab=xn3}
C {lab_pin.sym} 1780 1100 0 0 {name=l_1780_1100 lab=vctrl}
C {lab_pin.sym} 1820 1130 2 0 {name=l_1820_1130 lab=xn3}
C {lab_pin.sym} 1820 1100 2 0 {name=l_1820_1100 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1320 0 0 {name=RVn3
L=4
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1350 0 0 {name=l_0_1350 lab=xn3}
C {lab_pin.sym} 0 1290 0 0 {name=l_0_1290 lab=vb3}
C {lab_pin.sym} -20 1320 0 0 {name=l_-20_1320 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 1320 0 0 {name=MLE
L=0.15
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1350 2 0 {name=l_380_1350 lab=lsup}
C {lab_pin.sym} 340 1320 0 0 {name=l_340_1320 lab=enb}
C {lab_pin.sym} 380 1290 2 0 {name=l_380_1290 lab=vdd}
C {lab_pin.sym} 380 1320 2 0 {name=l_380_1320 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1320 0 0 {name=RL0
L=11.53
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1350 0 0 {name=l_1440_1350 lab=lsup}
C {lab_pin.sym} 1440 1290 0 0 {name=l_1440_1290 lab=vg3}
C {lab_pin.sym} 1420 1320 0 0 {name=l_1420_1320 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1320 0 0 {name=RL1
L=14.75
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 1350 0 0 {name=l_1800_1350 lab=vg3}
C {lab_pin.sym} 1800 1290 0 0 {name=l_1800_1290 lab=vg2}
C {lab_pin.sym} 1780 1320 0 0 {name=l_1780_1320 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1540 0 0 {name=RL2
L=8.03
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l_0_1570 lab=vg2}
C {lab_pin.sym} 0 1510 0 0 {name=l_0_1510 lab=vg1}
C {lab_pin.sym} -20 1540 0 0 {name=l_-20_1540 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 1540 0 0 {name=RL3
L=13.93
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 1570 0 0 {name=l_360_1570 lab=vg1}
C {lab_pin.sym} 360 1510 0 0 {name=l_360_1510 lab=vg0}
C {lab_pin.sym} 340 1540 0 0 {name=l_340_1540 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1540 0 0 {name=RL4
L=24.3
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 1570 0 0 {name=l_720_1570 lab=vg0}
C {lab_pin.sym} 720 1510 0 0 {name=l_720_1510 lab=vss}
C {lab_pin.sym} 700 1540 0 0 {name=l_700_1540 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1540 0 0 {name=MF0
L=0.5
W=30
nf=6
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1510 2 0 {name=l_1100_1510 lab=vdd}
C {lab_pin.sym} 1060 1540 0 0 {name=l_1060_1540 lab=vg0}
C {lab_pin.sym} 1100 1570 2 0 {name=l_1100_1570 lab=vb0}
C {lab_pin.sym} 1100 1540 2 0 {name=l_1100_1540 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1540 0 0 {name=RS0
L=24
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1570 0 0 {name=l_1440_1570 lab=vb0}
C {lab_pin.sym} 1440 1510 0 0 {name=l_1440_1510 lab=vss}
C {lab_pin.sym} 1420 1540 0 0 {name=l_1420_1540 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1540 0 0 {name=MF1
L=0.5
W=10
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1510 2 0 {name=l_1820_1510 lab=vdd}
C {lab_pin.sym} 1780 1540 0 0 {name=l_1780_1540 lab=vg1}
C {lab_pin.sym} 1820 1570 2 0 {name=l_1820_1570 lab=vb1}
C {lab_pin.sym} 1820 1540 2 0 {name=l_1820_1540 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1760 0 0 {name=RS1
L=42.7
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 1790 0 0 {name=l_0_1790 lab=vb1}
C {lab_pin.sym} 0 1730 0 0 {name=l_0_1730 lab=vss}
C {lab_pin.sym} -20 1760 0 0 {name=l_-20_1760 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 1760 0 0 {name=MF2
L=0.5
W=25
nf=5
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1730 2 0 {name=l_380_1730 lab=vdd}
C {lab_pin.sym} 340 1760 0 0 {name=l_340_1760 lab=vg2}
C {lab_pin.sym} 380 1790 2 0 {name=l_380_1790 lab=vb2}
C {lab_pin.sym} 380 1760 2 0 {name=l_380_1760 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 1760 0 0 {name=RS2
L=30.1
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 1790 0 0 {name=l_720_1790 lab=vb2}
C {lab_pin.sym} 720 1730 0 0 {name=l_720_1730 lab=vss}
C {lab_pin.sym} 700 1760 0 0 {name=l_700_1760 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1760 0 0 {name=MF3
L=0.5
W=5
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1730 2 0 {name=l_1100_1730 lab=vdd}
C {lab_pin.sym} 1060 1760 0 0 {name=l_1060_1760 lab=vg3}
C {lab_pin.sym} 1100 1790 2 0 {name=l_1100_1790 lab=vb3}
C {lab_pin.sym} 1100 1760 2 0 {name=l_1100_1760 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1760 0 0 {name=RS3
L=18.2
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 1790 0 0 {name=l_1440_1790 lab=vb3}
C {lab_pin.sym} 1440 1730 0 0 {name=l_1440_1730 lab=vss}
C {lab_pin.sym} 1420 1760 0 0 {name=l_1420_1760 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1760 0 0 {name=MBI0
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1730 2 0 {name=l_1820_1730 lab=bb0}
C {lab_pin.sym} 1780 1760 0 0 {name=l_1780_1760 lab=band0}
C {lab_pin.sym} 1820 1790 2 0 {name=l_1820_1790 lab=vss}
C {lab_pin.sym} 1820 1760 2 0 {name=l_1820_1760 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=MBP0
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 2 0 {name=l_20_2010 lab=bb0}
C {lab_pin.sym} -20 1980 0 0 {name=l_-20_1980 lab=band0}
C {lab_pin.sym} 20 1950 2 0 {name=l_20_1950 lab=vdd}
C {lab_pin.sym} 20 1980 2 0 {name=l_20_1980 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 1980 0 0 {name=CBP0
W=4.84
L=4.84
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 360 1950 0 0 {name=l_360_1950 lab=tp}
C {lab_pin.sym} 360 2010 0 0 {name=l_360_2010 lab=ba0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 1980 0 0 {name=CBN0
W=4.84
L=4.84
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 1950 0 0 {name=l_720_1950 lab=tn}
C {lab_pin.sym} 720 2010 0 0 {name=l_720_2010 lab=bn0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1980 0 0 {name=MB0
L=0.15
W=7
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 1950 2 0 {name=l_1100_1950 lab=ba0}
C {lab_pin.sym} 1060 1980 0 0 {name=l_1060_1980 lab=band0}
C {lab_pin.sym} 1100 2010 2 0 {name=l_1100_2010 lab=bn0}
C {lab_pin.sym} 1100 1980 2 0 {name=l_1100_1980 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1440 1980 0 0 {name=RBA0
L=18
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1440 2010 0 0 {name=l_1440_2010 lab=ba0}
C {lab_pin.sym} 1440 1950 0 0 {name=l_1440_1950 lab=bb0}
C {lab_pin.sym} 1420 1980 0 0 {name=l_1420_1980 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 1980 0 0 {name=RBN0
L=18
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 2010 0 0 {name=l_1800_2010 lab=bn0}
C {lab_pin.sym} 1800 1950 0 0 {name=l_1800_1950 lab=bb0}
C {lab_pin.sym} 1780 1980 0 0 {name=l_1780_1980 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MBI1
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2170 2 0 {name=l_20_2170 lab=bb1}
C {lab_pin.sym} -20 2200 0 0 {name=l_-20_2200 lab=band1}
C {lab_pin.sym} 20 2230 2 0 {name=l_20_2230 lab=vss}
C {lab_pin.sym} 20 2200 2 0 {name=l_20_2200 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 360 2200 0 0 {name=MBP1
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2230 2 0 {name=l_380_2230 lab=bb1}
C {lab_pin.sym} 340 2200 0 0 {name=l_340_2200 lab=band1}
C {lab_pin.sym} 380 2170 2 0 {name=l_380_2170 lab=vdd}
C {lab_pin.sym} 380 2200 2 0 {name=l_380_2200 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 2200 0 0 {name=CBP1
W=6.81
L=6.81
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 720 2170 0 0 {name=l_720_2170 lab=tp}
C {lab_pin.sym} 720 2230 0 0 {name=l_720_2230 lab=ba1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 2200 0 0 {name=CBN1
W=6.81
L=6.81
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 2170 0 0 {name=l_1080_2170 lab=tn}
C {lab_pin.sym} 1080 2230 0 0 {name=l_1080_2230 lab=bn1}
C {sky130_fd_pr/nfet_01v8.sym} 1440 2200 0 0 {name=MB1
L=0.15
W=14
nf=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 2170 2 0 {name=l_1460_2170 lab=ba1}
C {lab_pin.sym} 1420 2200 0 0 {name=l_1420_2200 lab=band1}
C {lab_pin.sym} 1460 2230 2 0 {name=l_1460_2230 lab=bn1}
C {lab_pin.sym} 1460 2200 2 0 {name=l_1460_2200 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 2200 0 0 {name=RBA1
L=18
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 2230 0 0 {name=l_1800_2230 lab=ba1}
C {lab_pin.sym} 1800 2170 0 0 {name=l_1800_2170 lab=bb1}
C {lab_pin.sym} 1780 2200 0 0 {name=l_1780_2200 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2420 0 0 {name=RBN1
L=18
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 2450 0 0 {name=l_0_2450 lab=bn1}
C {lab_pin.sym} 0 2390 0 0 {name=l_0_2390 lab=bb1}
C {lab_pin.sym} -20 2420 0 0 {name=l_-20_2420 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 360 2420 0 0 {name=MBI2
L=0.15
W=0.42
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 2390 2 0 {name=l_380_2390 lab=bb2}
C {lab_pin.sym} 340 2420 0 0 {name=l_340_2420 lab=band2}
C {lab_pin.sym} 380 2450 2 0 {name=l_380_2450 lab=vss}
C {lab_pin.sym} 380 2420 2 0 {name=l_380_2420 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 2420 0 0 {name=MBP2
L=0.15
W=1
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 2450 2 0 {name=l_740_2450 lab=bb2}
C {lab_pin.sym} 700 2420 0 0 {name=l_700_2420 lab=band2}
C {lab_pin.sym} 740 2390 2 0 {name=l_740_2390 lab=vdd}
C {lab_pin.sym} 740 2420 2 0 {name=l_740_2420 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 2420 0 0 {name=CBP2
W=9.63
L=9.63
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 2390 0 0 {name=l_1080_2390 lab=tp}
C {lab_pin.sym} 1080 2450 0 0 {name=l_1080_2450 lab=ba2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 2420 0 0 {name=CBN2
W=9.63
L=9.63
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 2390 0 0 {name=l_1440_2390 lab=tn}
C {lab_pin.sym} 1440 2450 0 0 {name=l_1440_2450 lab=bn2}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2420 0 0 {name=MB2
L=0.15
W=28
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2390 2 0 {name=l_1820_2390 lab=ba2}
C {lab_pin.sym} 1780 2420 0 0 {name=l_1780_2420 lab=band2}
C {lab_pin.sym} 1820 2450 2 0 {name=l_1820_2450 lab=bn2}
C {lab_pin.sym} 1820 2420 2 0 {name=l_1820_2420 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 2640 0 0 {name=RBA2
L=18
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 2670 0 0 {name=l_0_2670 lab=ba2}
C {lab_pin.sym} 0 2610 0 0 {name=l_0_2610 lab=bb2}
C {lab_pin.sym} -20 2640 0 0 {name=l_-20_2640 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 2640 0 0 {name=RBN2
L=18
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 2670 0 0 {name=l_360_2670 lab=bn2}
C {lab_pin.sym} 360 2610 0 0 {name=l_360_2610 lab=bb2}
C {lab_pin.sym} 340 2640 0 0 {name=l_340_2640 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 720 2640 0 0 {name=MCFp0
L=0.5
W=80
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 740 2610 2 0 {name=l_740_2610 lab=tp}
C {lab_pin.sym} 700 2640 0 0 {name=l_700_2640 lab=vdd}
C {lab_pin.sym} 740 2670 2 0 {name=l_740_2670 lab=tp}
C {lab_pin.sym} 740 2640 2 0 {name=l_740_2640 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1080 2640 0 0 {name=MCFn0
L=0.5
W=80
nf=16
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1100 2610 2 0 {name=l_1100_2610 lab=tn}
C {lab_pin.sym} 1060 2640 0 0 {name=l_1060_2640 lab=vdd}
C {lab_pin.sym} 1100 2670 2 0 {name=l_1100_2670 lab=tn}
C {lab_pin.sym} 1100 2640 2 0 {name=l_1100_2640 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1440 2640 0 0 {name=MCFp1
L=0.5
W=85
nf=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1460 2610 2 0 {name=l_1460_2610 lab=tp}
C {lab_pin.sym} 1420 2640 0 0 {name=l_1420_2640 lab=vdd}
C {lab_pin.sym} 1460 2670 2 0 {name=l_1460_2670 lab=tp}
C {lab_pin.sym} 1460 2640 2 0 {name=l_1460_2640 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 2640 0 0 {name=MCFn1
L=0.5
W=85
nf=17
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 2610 2 0 {name=l_1820_2610 lab=tn}
C {lab_pin.sym} 1780 2640 0 0 {name=l_1780_2640 lab=vdd}
C {lab_pin.sym} 1820 2670 2 0 {name=l_1820_2670 lab=tn}
C {lab_pin.sym} 1820 2640 2 0 {name=l_1820_2640 lab=vss}
C {parax_cap.sym} 720 3080 0 0 {name=Cwtp gnd=vss value=10f m=1}
C {lab_pin.sym} 720 3070 0 0 {name=l_720_3070 lab=tp}
C {parax_cap.sym} 1080 3080 0 0 {name=Cwtn gnd=vss value=10f m=1}
C {lab_pin.sym} 1080 3070 0 0 {name=l_1080_3070 lab=tn}
C {parax_cap.sym} 1440 3080 0 0 {name=Cwtc gnd=vss value=5f m=1}
C {lab_pin.sym} 1440 3070 0 0 {name=l_1440_3070 lab=tc}
C {parax_cap.sym} 1800 3080 0 0 {name=Cwvc gnd=vss value=10f m=1}
C {lab_pin.sym} 1800 3070 0 0 {name=l_1800_3070 lab=vctrl}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2860 0 0 {name=MCTp0
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 2830 2 0 {name=l_20_2830 lab=vss}
C {lab_pin.sym} -20 2860 0 0 {name=l_-20_2860 lab=tp}
C {lab_pin.sym} 20 2890 2 0 {name=l_20_2890 lab=vss}
C {lab_pin.sym} 20 2860 2 0 {name=l_20_2860 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 360 2860 0 0 {name=MCTn0
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 380 2830 2 0 {name=l_380_2830 lab=vss}
C {lab_pin.sym} 340 2860 0 0 {name=l_340_2860 lab=tn}
C {lab_pin.sym} 380 2890 2 0 {name=l_380_2890 lab=vss}
C {lab_pin.sym} 380 2860 2 0 {name=l_380_2860 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 720 2860 0 0 {name=MCTp1
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 740 2830 2 0 {name=l_740_2830 lab=vss}
C {lab_pin.sym} 700 2860 0 0 {name=l_700_2860 lab=tp}
C {lab_pin.sym} 740 2890 2 0 {name=l_740_2890 lab=vss}
C {lab_pin.sym} 740 2860 2 0 {name=l_740_2860 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1080 2860 0 0 {name=MCTn1
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1100 2830 2 0 {name=l_1100_2830 lab=vss}
C {lab_pin.sym} 1060 2860 0 0 {name=l_1060_2860 lab=tn}
C {lab_pin.sym} 1100 2890 2 0 {name=l_1100_2890 lab=vss}
C {lab_pin.sym} 1100 2860 2 0 {name=l_1100_2860 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1440 2860 0 0 {name=MCTp2
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1460 2830 2 0 {name=l_1460_2830 lab=vss}
C {lab_pin.sym} 1420 2860 0 0 {name=l_1420_2860 lab=tp}
C {lab_pin.sym} 1460 2890 2 0 {name=l_1460_2890 lab=vss}
C {lab_pin.sym} 1460 2860 2 0 {name=l_1460_2860 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 2860 0 0 {name=MCTn2
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 2830 2 0 {name=l_1820_2830 lab=vss}
C {lab_pin.sym} 1780 2860 0 0 {name=l_1780_2860 lab=tn}
C {lab_pin.sym} 1820 2890 2 0 {name=l_1820_2890 lab=vss}
C {lab_pin.sym} 1820 2860 2 0 {name=l_1820_2860 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3080 0 0 {name=MCTp3
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 3050 2 0 {name=l_20_3050 lab=vss}
C {lab_pin.sym} -20 3080 0 0 {name=l_-20_3080 lab=tp}
C {lab_pin.sym} 20 3110 2 0 {name=l_20_3110 lab=vss}
C {lab_pin.sym} 20 3080 2 0 {name=l_20_3080 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 360 3080 0 0 {name=MCTn3
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 380 3050 2 0 {name=l_380_3050 lab=vss}
C {lab_pin.sym} 340 3080 0 0 {name=l_340_3080 lab=tn}
C {lab_pin.sym} 380 3110 2 0 {name=l_380_3110 lab=vss}
C {lab_pin.sym} 380 3080 2 0 {name=l_380_3080 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3300 0 0 {name=MCTp4
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 3270 2 0 {name=l_20_3270 lab=vss}
C {lab_pin.sym} -20 3300 0 0 {name=l_-20_3300 lab=tp}
C {lab_pin.sym} 20 3330 2 0 {name=l_20_3330 lab=vss}
C {lab_pin.sym} 20 3300 2 0 {name=l_20_3300 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 360 3300 0 0 {name=MCTn4
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 380 3270 2 0 {name=l_380_3270 lab=vss}
C {lab_pin.sym} 340 3300 0 0 {name=l_340_3300 lab=tn}
C {lab_pin.sym} 380 3330 2 0 {name=l_380_3330 lab=vss}
C {lab_pin.sym} 380 3300 2 0 {name=l_380_3300 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 720 3300 0 0 {name=MCTp5
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 740 3270 2 0 {name=l_740_3270 lab=vss}
C {lab_pin.sym} 700 3300 0 0 {name=l_700_3300 lab=tp}
C {lab_pin.sym} 740 3330 2 0 {name=l_740_3330 lab=vss}
C {lab_pin.sym} 740 3300 2 0 {name=l_740_3300 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1080 3300 0 0 {name=MCTn5
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1100 3270 2 0 {name=l_1100_3270 lab=vss}
C {lab_pin.sym} 1060 3300 0 0 {name=l_1060_3300 lab=tn}
C {lab_pin.sym} 1100 3330 2 0 {name=l_1100_3330 lab=vss}
C {lab_pin.sym} 1100 3300 2 0 {name=l_1100_3300 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1440 3300 0 0 {name=MCTp6
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1460 3270 2 0 {name=l_1460_3270 lab=vss}
C {lab_pin.sym} 1420 3300 0 0 {name=l_1420_3300 lab=tp}
C {lab_pin.sym} 1460 3330 2 0 {name=l_1460_3330 lab=vss}
C {lab_pin.sym} 1460 3300 2 0 {name=l_1460_3300 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 3300 0 0 {name=MCTn6
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 3270 2 0 {name=l_1820_3270 lab=vss}
C {lab_pin.sym} 1780 3300 0 0 {name=l_1780_3300 lab=tn}
C {lab_pin.sym} 1820 3330 2 0 {name=l_1820_3330 lab=vss}
C {lab_pin.sym} 1820 3300 2 0 {name=l_1820_3300 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 3520 0 0 {name=MCTp7
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 20 3490 2 0 {name=l_20_3490 lab=vss}
C {lab_pin.sym} -20 3520 0 0 {name=l_-20_3520 lab=tp}
C {lab_pin.sym} 20 3550 2 0 {name=l_20_3550 lab=vss}
C {lab_pin.sym} 20 3520 2 0 {name=l_20_3520 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 360 3520 0 0 {name=MCTn7
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 380 3490 2 0 {name=l_380_3490 lab=vss}
C {lab_pin.sym} 340 3520 0 0 {name=l_340_3520 lab=tn}
C {lab_pin.sym} 380 3550 2 0 {name=l_380_3550 lab=vss}
C {lab_pin.sym} 380 3520 2 0 {name=l_380_3520 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 720 3520 0 0 {name=MCTp8
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 740 3490 2 0 {name=l_740_3490 lab=vss}
C {lab_pin.sym} 700 3520 0 0 {name=l_700_3520 lab=tp}
C {lab_pin.sym} 740 3550 2 0 {name=l_740_3550 lab=vss}
C {lab_pin.sym} 740 3520 2 0 {name=l_740_3520 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1080 3520 0 0 {name=MCTn8
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1100 3490 2 0 {name=l_1100_3490 lab=vss}
C {lab_pin.sym} 1060 3520 0 0 {name=l_1060_3520 lab=tn}
C {lab_pin.sym} 1100 3550 2 0 {name=l_1100_3550 lab=vss}
C {lab_pin.sym} 1100 3520 2 0 {name=l_1100_3520 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1440 3520 0 0 {name=MCTp9
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1460 3490 2 0 {name=l_1460_3490 lab=vss}
C {lab_pin.sym} 1420 3520 0 0 {name=l_1420_3520 lab=tp}
C {lab_pin.sym} 1460 3550 2 0 {name=l_1460_3550 lab=vss}
C {lab_pin.sym} 1460 3520 2 0 {name=l_1460_3520 lab=vss}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 3520 0 0 {name=MCTn9
L=0.5
W=100
nf=20
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 3490 2 0 {name=l_1820_3490 lab=vss}
C {lab_pin.sym} 1780 3520 0 0 {name=l_1780_3520 lab=tn}
C {lab_pin.sym} 1820 3550 2 0 {name=l_1820_3550 lab=vss}
C {lab_pin.sym} 1820 3520 2 0 {name=l_1820_3520 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3740 0 0 {name=MRS
L=0.15
W=4
nf=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3710 2 0 {name=l_20_3710 lab=rxb}
C {lab_pin.sym} -20 3740 0 0 {name=l_-20_3740 lab=en}
C {lab_pin.sym} 20 3770 2 0 {name=l_20_3770 lab=vss}
C {lab_pin.sym} 20 3740 2 0 {name=l_20_3740 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 360 3740 0 0 {name=RX
L=55
mult=1
model=res_high_po_1p41 spiceprefix=X}
C {lab_pin.sym} 360 3710 0 0 {name=l_360_3710 lab=ibias}
C {lab_pin.sym} 360 3770 0 0 {name=l_360_3770 lab=rxb}
C {lab_pin.sym} 340 3740 0 0 {name=l_340_3740 lab=vss}
