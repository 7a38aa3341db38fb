v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=op}
C {opin.sym} -300 120 0 0 {name=p4 lab=on}
C {ipin.sym} -300 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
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
T {diode, 50 uA at moderate inversion} -40 60 0 0 0.2 0.2 {}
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
T {1:1 copy into the nmos diode} 320 60 0 0 0.2 0.2 {}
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
T {diode, one tail finger at 50 uA} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 0 0 0 {name=C1
W=10
L=10
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l_1080_-30 lab=inp}
C {lab_pin.sym} 1080 30 0 0 {name=l_1080_30 lab=ckp}
T {200 fF, 4x the clock gate load} 1040 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 0 0 0 {name=C2
W=10
L=10
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 0 {name=l_1440_-30 lab=inn}
C {lab_pin.sym} 1440 30 0 0 {name=l_1440_30 lab=ckn}
T {200 fF, 4x the clock gate load} 1400 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1800 0 0 0 {name=R1
L=20
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 1800 30 0 0 {name=l_1800_30 lab=ckp}
C {lab_pin.sym} 1800 -30 0 0 {name=l_1800_-30 lab=vcm}
C {lab_pin.sym} 1780 0 0 0 {name=l_1780_0 lab=vss}
T {21k, corner near 35 MHz with the coupling cap} 1760 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 220 0 0 {name=R2
L=20
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 0 250 0 0 {name=l_0_250 lab=ckn}
C {lab_pin.sym} 0 190 0 0 {name=l_0_190 lab=vcm}
C {lab_pin.sym} -20 220 0 0 {name=l_-20_220 lab=vss}
T {21k, corner near 35 MHz with the coupling cap} -40 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 360 220 0 0 {name=R3
L=34
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 360 250 0 0 {name=l_360_250 lab=vdd}
C {lab_pin.sym} 360 190 0 0 {name=l_360_190 lab=vcm}
C {lab_pin.sym} 340 220 0 0 {name=l_340_220 lab=vss}
T {divider top, 0.95 V at 1.8 V} 320 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 720 220 0 0 {name=R4
L=38
mult=1
model=res_high_po_0p35 spiceprefix=X}
C {lab_pin.sym} 720 250 0 0 {name=l_720_250 lab=vcm}
C {lab_pin.sym} 720 190 0 0 {name=l_720_190 lab=vss}
C {lab_pin.sym} 700 220 0 0 {name=l_700_220 lab=vss}
T {divider bottom, 24 uA} 680 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 220 0 0 {name=C3
W=15
L=15
MF=1
model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1080 190 0 0 {name=l_1080_190 lab=vcm}
C {lab_pin.sym} 1080 250 0 0 {name=l_1080_250 lab=vss}
T {460 fF, holds vcm against clock feedthrough} 1040 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 220 0 0 {name=MT1
L=0.3
W=45
nf=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1460 190 2 0 {name=l_1460_190 lab=tm}
C {lab_pin.sym} 1420 220 0 0 {name=l_1420_220 lab=nbias}
C {lab_pin.sym} 1460 250 2 0 {name=l_1460_250 lab=vss}
C {lab_pin.sym} 1460 220 2 0 {name=l_1460_220 lab=vss}
T {master tail, 15 diode fingers, about 0.8 mA} 1400 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 220 0 0 {name=MC1
L=0.15
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 190 2 0 {name=l_1820_190 lab=sm}
C {lab_pin.sym} 1780 220 0 0 {name=l_1780_220 lab=ckp}
C {lab_pin.sym} 1820 250 2 0 {name=l_1820_250 lab=tm}
C {lab_pin.sym} 1820 220 2 0 {name=l_1820_220 lab=vss}
T {master track clock, wide for a small switching voltage} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MC2
L=0.15
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 410 2 0 {name=l_20_410 lab=hm}
C {lab_pin.sym} -20 440 0 0 {name=l_-20_440 lab=ckn}
C {lab_pin.sym} 20 470 2 0 {name=l_20_470 lab=tm}
C {lab_pin.sym} 20 440 2 0 {name=l_20_440 lab=vss}
T {master hold clock} -40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 440 0 0 {name=MD1
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 410 2 0 {name=l_380_410 lab=mn}
C {lab_pin.sym} 340 440 0 0 {name=l_340_440 lab=on}
C {lab_pin.sym} 380 470 2 0 {name=l_380_470 lab=sm}
C {lab_pin.sym} 380 440 2 0 {name=l_380_440 lab=vss}
T {master data pair, gain above 1 at 0.4 V swing} 320 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 440 0 0 {name=MD2
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 410 2 0 {name=l_740_410 lab=mp}
C {lab_pin.sym} 700 440 0 0 {name=l_700_440 lab=op}
C {lab_pin.sym} 740 470 2 0 {name=l_740_470 lab=sm}
C {lab_pin.sym} 740 440 2 0 {name=l_740_440 lab=vss}
T {master data pair} 680 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 440 0 0 {name=ML1
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 410 2 0 {name=l_1100_410 lab=mn}
C {lab_pin.sym} 1060 440 0 0 {name=l_1060_440 lab=mp}
C {lab_pin.sym} 1100 470 2 0 {name=l_1100_470 lab=hm}
C {lab_pin.sym} 1100 440 2 0 {name=l_1100_440 lab=vss}
T {master latch pair, loop gain above 1} 1040 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 440 0 0 {name=ML2
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 410 2 0 {name=l_1460_410 lab=mp}
C {lab_pin.sym} 1420 440 0 0 {name=l_1420_440 lab=mn}
C {lab_pin.sym} 1460 470 2 0 {name=l_1460_470 lab=hm}
C {lab_pin.sym} 1460 440 2 0 {name=l_1460_440 lab=vss}
T {master latch pair} 1400 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 440 0 0 {name=R5
L=3.1
mult=1
model=res_high_po_2p85 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l_1800_470 lab=vdd}
C {lab_pin.sym} 1800 410 0 0 {name=l_1800_410 lab=mp}
C {lab_pin.sym} 1780 440 0 0 {name=l_1780_440 lab=vss}
T {500 ohm, 0.4 V swing at 0.8 mA} 1760 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 660 0 0 {name=R6
L=3.1
mult=1
model=res_high_po_2p85 spiceprefix=X}
C {lab_pin.sym} 0 690 0 0 {name=l_0_690 lab=vdd}
C {lab_pin.sym} 0 630 0 0 {name=l_0_630 lab=mn}
C {lab_pin.sym} -20 660 0 0 {name=l_-20_660 lab=vss}
T {500 ohm, 0.4 V swing at 0.8 mA} -40 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 660 0 0 {name=MT2
L=0.3
W=45
nf=15
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 630 2 0 {name=l_380_630 lab=ts}
C {lab_pin.sym} 340 660 0 0 {name=l_340_660 lab=nbias}
C {lab_pin.sym} 380 690 2 0 {name=l_380_690 lab=vss}
C {lab_pin.sym} 380 660 2 0 {name=l_380_660 lab=vss}
T {slave tail, 15 diode fingers, about 0.8 mA} 320 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 660 0 0 {name=MC3
L=0.15
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 740 630 2 0 {name=l_740_630 lab=ss}
C {lab_pin.sym} 700 660 0 0 {name=l_700_660 lab=ckn}
C {lab_pin.sym} 740 690 2 0 {name=l_740_690 lab=ts}
C {lab_pin.sym} 740 660 2 0 {name=l_740_660 lab=vss}
T {slave track clock} 680 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 660 0 0 {name=MC4
L=0.15
W=16
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1100 630 2 0 {name=l_1100_630 lab=hs}
C {lab_pin.sym} 1060 660 0 0 {name=l_1060_660 lab=ckp}
C {lab_pin.sym} 1100 690 2 0 {name=l_1100_690 lab=ts}
C {lab_pin.sym} 1100 660 2 0 {name=l_1100_660 lab=vss}
T {slave hold clock} 1040 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 660 0 0 {name=MD3
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1460 630 2 0 {name=l_1460_630 lab=on}
C {lab_pin.sym} 1420 660 0 0 {name=l_1420_660 lab=mp}
C {lab_pin.sym} 1460 690 2 0 {name=l_1460_690 lab=ss}
C {lab_pin.sym} 1460 660 2 0 {name=l_1460_660 lab=vss}
T {slave data pair} 1400 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 660 0 0 {name=MD4
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 630 2 0 {name=l_1820_630 lab=op}
C {lab_pin.sym} 1780 660 0 0 {name=l_1780_660 lab=mn}
C {lab_pin.sym} 1820 690 2 0 {name=l_1820_690 lab=ss}
C {lab_pin.sym} 1820 660 2 0 {name=l_1820_660 lab=vss}
T {slave data pair} 1760 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 880 0 0 {name=ML3
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 850 2 0 {name=l_20_850 lab=on}
C {lab_pin.sym} -20 880 0 0 {name=l_-20_880 lab=op}
C {lab_pin.sym} 20 910 2 0 {name=l_20_910 lab=hs}
C {lab_pin.sym} 20 880 2 0 {name=l_20_880 lab=vss}
T {slave latch pair} -40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 880 0 0 {name=ML4
L=0.15
W=12
nf=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
mult=1
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 850 2 0 {name=l_380_850 lab=op}
C {lab_pin.sym} 340 880 0 0 {name=l_340_880 lab=on}
C {lab_pin.sym} 380 910 2 0 {name=l_380_910 lab=hs}
C {lab_pin.sym} 380 880 2 0 {name=l_380_880 lab=vss}
T {slave latch pair} 320 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 720 880 0 0 {name=R7
L=3.1
mult=1
model=res_high_po_2p85 spiceprefix=X}
C {lab_pin.sym} 720 910 0 0 {name=l_720_910 lab=vdd}
C {lab_pin.sym} 720 850 0 0 {name=l_720_850 lab=op}
C {lab_pin.sym} 700 880 0 0 {name=l_700_880 lab=vss}
T {500 ohm, 0.4 V swing at 0.8 mA} 680 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_2p85.sym} 1080 880 0 0 {name=R8
L=3.1
mult=1
model=res_high_po_2p85 spiceprefix=X}
C {lab_pin.sym} 1080 910 0 0 {name=l_1080_910 lab=vdd}
C {lab_pin.sym} 1080 850 0 0 {name=l_1080_850 lab=on}
C {lab_pin.sym} 1060 880 0 0 {name=l_1060_880 lab=vss}
T {500 ohm, 0.4 V swing at 0.8 mA} 1040 940 0 0 0.2 0.2 {}
C {parax_cap.sym} 1440 880 0 0 {name=Cw1 gnd=vss value=3f m=1}
C {lab_pin.sym} 1440 870 0 0 {name=l_1440_870 lab=ckp}
T {wire load} 1400 940 0 0 0.2 0.2 {}
C {parax_cap.sym} 1800 880 0 0 {name=Cw2 gnd=vss value=3f m=1}
C {lab_pin.sym} 1800 870 0 0 {name=l_1800_870 lab=ckn}
T {wire load} 1760 940 0 0 0.2 0.2 {}
C {parax_cap.sym} 0 1100 0 0 {name=Cw3 gnd=vss value=4f m=1}
C {lab_pin.sym} 0 1090 0 0 {name=l_0_1090 lab=mp}
T {wire load} -40 1160 0 0 0.2 0.2 {}
C {parax_cap.sym} 360 1100 0 0 {name=Cw4 gnd=vss value=4f m=1}
C {lab_pin.sym} 360 1090 0 0 {name=l_360_1090 lab=mn}
T {wire load} 320 1160 0 0 0.2 0.2 {}
C {parax_cap.sym} 720 1100 0 0 {name=Cw5 gnd=vss value=4f m=1}
C {lab_pin.sym} 720 1090 0 0 {name=l_720_1090 lab=op}
T {wire load} 680 1160 0 0 0.2 0.2 {}
C {parax_cap.sym} 1080 1100 0 0 {name=Cw6 gnd=vss value=4f m=1}
C {lab_pin.sym} 1080 1090 0 0 {name=l_1080_1090 lab=on}
T {wire load} 1040 1160 0 0 0.2 0.2 {}
C {parax_cap.sym} 1440 1100 0 0 {name=Cw7 gnd=vss value=2f m=1}
C {lab_pin.sym} 1440 1090 0 0 {name=l_1440_1090 lab=tm}
T {wire load} 1400 1160 0 0 0.2 0.2 {}
C {parax_cap.sym} 1800 1100 0 0 {name=Cw8 gnd=vss value=2f m=1}
C {lab_pin.sym} 1800 1090 0 0 {name=l_1800_1090 lab=ts}
T {wire load} 1760 1160 0 0 0.2 0.2 {}
