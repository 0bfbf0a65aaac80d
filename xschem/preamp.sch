v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 200 -160 0 0 {name=p0 lab=inp}
C {ipin.sym} 200 300 0 0 {name=p1 lab=inn}
C {opin.sym} 3220 320 0 0 {name=p2 lab=outp}
C {opin.sym} 3220 360 0 0 {name=p3 lab=outn}
C {iopin.sym} 200 390 0 1 {name=p4 lab=ibias}
C {ipin.sym} 200 430 0 0 {name=p5 lab=sample}
C {ipin.sym} 200 465 0 0 {name=p9 lab=rejoin}
C {ipin.sym} 200 500 0 0 {name=p10 lab=tail_on}
C {ipin.sym} 200 535 0 0 {name=p6 lab=pd}
C {iopin.sym} 200 570 0 1 {name=p7 lab=vdd}
C {iopin.sym} 200 620 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 0 0 0 {name=M1 L=0.18 W=24 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, wide for weak
inversion: its low vgs leaves
the tail 80 mV of headroom at
ss_cold} 1280 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1760 0 0 1 {name=M2 L=0.18 W=24 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, matches M1} 1800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 -260 0 0 {name=M3 L=0.5 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode load, sets the
output common mode} 2060 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1320 -260 0 1 {name=M4 L=0.5 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {diode load, matches M3} 1220 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -260 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cross-coupled load at 2/3 of the
diode width: loop gain 0.67 stays
below 1 at every corner, gain five
times that of the diodes alone} 1640 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -260 0 1 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {cross-coupled load,
matches M5} 1420 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 460 0 0 {name=M7 L=1 W=60 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail, four times M8 for 40 uA,
wide for a low vdsat} 1740 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1440 460 0 1 {name=M8 L=1 W=15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {diode for the 10 uA from the bias generator} 1310 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1160 460 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {power-down: pulls the mirror gate to vss} 1000 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 -100 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {equalizer, on while the top plates track} 2030 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2460 -100 2 0 {name=M11 L=0.35 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {equalizer, pmos half for the high common mode} 2300 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 340 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {sample inverter} 2330 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2200 220 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {sample inverter, hvt against leakage} 2330 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -80 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {gate isolation: off while the top plates track,
so the pair's bending gate charge is not
sampled. 1.5 um lets the Miller-loaded gate
settle within 25 ns of a DAC step at ss_cold;
its own junction stays on the plate} 240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 -80 0 1 {name=M15 L=0.35 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gate isolation, pmos half, matches
the junction load of M14 from vdd} 560 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 220 2 1 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {gate isolation, matches M14} 240 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 220 2 0 {name=M17 L=0.35 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gate isolation, matches M15} 560 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 70 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {gate short while tracking, so both gates
rejoin at one common voltage} 880 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 70 0 1 {name=M19 L=0.35 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {gate short, pmos half} 1120 210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 340 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rejoin inverter} 2830 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 220 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {rejoin inverter, hvt against leakage} 2830 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 240 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {tail switch, on only while the converter
compares. In the drain so that the
mirror's gate line stays biased; 4 um
drops under 10 mV at 40 uA} 1800 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2620 -240 2 1 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {holds outp at vdd while the tail is
off; with no load current the kick
of the equalizer's turn-off left the
outputs floating above vdd} 2480 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3020 -240 2 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {holds outn at vdd, matches M23} 2880 -390 0 0 0.2 0.2 {}
C {lab_wire.sym} 1350 0 0 0 {name=l1 lab=gate_p}
C {lab_wire.sym} 1350 140 0 0 {name=l2 lab=gate_n}
C {lab_pin.sym} 1620 0 1 0 {name=l3 lab=vss}
C {lab_wire.sym} 1560 60 0 0 {name=l4 lab=tail}
C {lab_pin.sym} 1580 240 0 0 {name=l5 lab=tail_on}
C {lab_pin.sym} 1740 240 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 1620 350 0 1 {name=l7 lab=mirror}
C {lab_pin.sym} 1140 460 0 0 {name=l8 lab=pd}
C {lab_pin.sym} 2210 -100 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 2330 -100 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} 2060 -100 0 0 {name=l11 lab=sample}
C {lab_pin.sym} 2480 -100 0 1 {name=l12 lab=sample_b}
C {lab_pin.sym} 2600 -240 0 0 {name=l13 lab=tail_on}
C {lab_pin.sym} 3040 -240 0 1 {name=l14 lab=tail_on}
C {lab_pin.sym} 200 -340 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 280 -80 0 0 {name=l16 lab=rejoin}
C {lab_pin.sym} 700 -80 0 1 {name=l17 lab=rejoin_b}
C {lab_pin.sym} 280 220 0 0 {name=l18 lab=rejoin}
C {lab_pin.sym} 700 220 0 1 {name=l19 lab=rejoin_b}
C {lab_pin.sym} 880 70 0 0 {name=l20 lab=sample}
C {lab_pin.sym} 1280 70 0 1 {name=l21 lab=sample_b}
C {lab_pin.sym} 430 -80 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 550 -80 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 430 220 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 550 220 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1030 70 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1130 70 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2220 160 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2220 400 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2340 280 0 1 {name=l30 lab=sample_b}
C {lab_pin.sym} 2140 280 0 0 {name=l31 lab=sample}
C {lab_pin.sym} 2720 160 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 2720 400 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 2840 280 0 1 {name=l34 lab=rejoin_b}
C {lab_pin.sym} 2640 280 0 0 {name=l35 lab=rejoin}
N 200 -160 320 -160 {lab=inp}
N 320 -160 660 -160 {lab=inp}
N 320 -160 320 -110 {lab=inp}
N 660 -160 660 -110 {lab=inp}
N 200 300 320 300 {lab=inn}
N 320 300 660 300 {lab=inn}
N 320 300 320 250 {lab=inn}
N 660 300 660 250 {lab=inn}
N 320 -50 320 0 {lab=gate_p}
N 660 -50 660 0 {lab=gate_p}
N 920 40 920 0 {lab=gate_p}
N 1240 40 1240 0 {lab=gate_p}
N 320 0 660 0 {lab=gate_p}
N 660 0 920 0 {lab=gate_p}
N 920 0 1240 0 {lab=gate_p}
N 1240 0 1350 0 {lab=gate_p}
N 1350 0 1460 0 {lab=gate_p}
N 320 190 320 140 {lab=gate_n}
N 660 190 660 140 {lab=gate_n}
N 920 100 920 140 {lab=gate_n}
N 1240 100 1240 140 {lab=gate_n}
N 320 140 660 140 {lab=gate_n}
N 660 140 920 140 {lab=gate_n}
N 920 140 1240 140 {lab=gate_n}
N 1240 140 1350 140 {lab=gate_n}
N 1350 140 1780 140 {lab=gate_n}
N 1780 140 1780 0 {lab=gate_n}
N 1300 -260 1300 -290 {lab=vdd}
N 1300 -290 1300 -340 {lab=vdd}
N 1500 -260 1500 -290 {lab=vdd}
N 1500 -290 1500 -340 {lab=vdd}
N 1740 -260 1740 -290 {lab=vdd}
N 1740 -290 1740 -340 {lab=vdd}
N 1940 -260 1940 -290 {lab=vdd}
N 1940 -290 1940 -340 {lab=vdd}
N 1300 -230 1300 -160 {lab=outn}
N 1300 -160 1340 -160 {lab=outn}
N 1340 -160 1500 -160 {lab=outn}
N 1340 -260 1340 -160 {lab=outn}
N 1500 -230 1500 -200 {lab=outn}
N 1500 -200 1500 -160 {lab=outn}
N 1500 -160 1500 -60 {lab=outn}
N 1500 -60 1500 -30 {lab=outn}
N 1700 -260 1700 -200 {lab=outn}
N 1700 -200 1500 -200 {lab=outn}
N 1940 -230 1940 -160 {lab=outp}
N 1940 -160 1900 -160 {lab=outp}
N 1900 -160 1740 -160 {lab=outp}
N 1900 -260 1900 -160 {lab=outp}
N 1740 -230 1740 -180 {lab=outp}
N 1740 -180 1740 -160 {lab=outp}
N 1740 -160 1740 -140 {lab=outp}
N 1740 -140 1740 -30 {lab=outp}
N 1540 -260 1540 -180 {lab=outp}
N 1540 -180 1740 -180 {lab=outp}
N 1500 0 1620 0 {lab=vss}
N 1740 0 1620 0 {lab=vss}
N 1500 30 1500 60 {lab=tail}
N 1500 60 1560 60 {lab=tail}
N 1560 60 1620 60 {lab=tail}
N 1740 30 1740 60 {lab=tail}
N 1740 60 1620 60 {lab=tail}
N 1620 60 1620 210 {lab=tail}
N 1620 240 1740 240 {lab=vss}
N 1620 270 1620 350 {lab=mirror}
N 1620 350 1620 430 {lab=mirror}
N 200 390 1180 390 {lab=ibias}
N 1180 390 1420 390 {lab=ibias}
N 1420 390 1500 390 {lab=ibias}
N 1500 390 1500 460 {lab=ibias}
N 1180 430 1180 390 {lab=ibias}
N 1420 430 1420 390 {lab=ibias}
N 1460 460 1500 460 {lab=ibias}
N 1500 460 1580 460 {lab=ibias}
N 1620 460 1620 490 {lab=vss}
N 1620 490 1620 620 {lab=vss}
N 1420 460 1420 490 {lab=vss}
N 1420 490 1420 620 {lab=vss}
N 1180 460 1180 490 {lab=vss}
N 1180 490 1180 620 {lab=vss}
N 200 620 1180 620 {lab=vss}
N 1180 620 1420 620 {lab=vss}
N 1420 620 1620 620 {lab=vss}
N 1740 -140 2100 -140 {lab=outp}
N 2100 -140 2440 -140 {lab=outp}
N 2440 -140 2640 -140 {lab=outp}
N 2640 -140 3180 -140 {lab=outp}
N 3180 -140 3180 320 {lab=outp}
N 3180 320 3220 320 {lab=outp}
N 2100 -130 2100 -140 {lab=outp}
N 2440 -130 2440 -140 {lab=outp}
N 2640 -210 2640 -140 {lab=outp}
N 1500 -60 2100 -60 {lab=outn}
N 2100 -60 2440 -60 {lab=outn}
N 2440 -60 3000 -60 {lab=outn}
N 3000 -60 3140 -60 {lab=outn}
N 3140 -60 3140 360 {lab=outn}
N 3140 360 3220 360 {lab=outn}
N 2100 -70 2100 -60 {lab=outn}
N 2440 -70 2440 -60 {lab=outn}
N 3000 -210 3000 -60 {lab=outn}
N 2100 -100 2210 -100 {lab=vss}
N 2440 -100 2330 -100 {lab=vdd}
N 2640 -240 2640 -270 {lab=vdd}
N 2640 -270 2640 -340 {lab=vdd}
N 3000 -240 3000 -270 {lab=vdd}
N 3000 -270 3000 -340 {lab=vdd}
N 200 -340 1300 -340 {lab=vdd}
N 1300 -340 1500 -340 {lab=vdd}
N 1500 -340 1740 -340 {lab=vdd}
N 1740 -340 1940 -340 {lab=vdd}
N 1940 -340 2640 -340 {lab=vdd}
N 2640 -340 3000 -340 {lab=vdd}
N 320 -80 430 -80 {lab=vss}
N 660 -80 550 -80 {lab=vdd}
N 320 220 430 220 {lab=vss}
N 660 220 550 220 {lab=vdd}
N 920 70 1030 70 {lab=vss}
N 1240 70 1130 70 {lab=vdd}
N 2220 220 2220 190 {lab=vdd}
N 2220 190 2220 160 {lab=vdd}
N 2220 340 2220 370 {lab=vss}
N 2220 370 2220 400 {lab=vss}
N 2220 250 2220 280 {lab=sample_b}
N 2220 280 2220 310 {lab=sample_b}
N 2220 280 2340 280 {lab=sample_b}
N 2180 220 2180 280 {lab=sample}
N 2180 280 2180 340 {lab=sample}
N 2140 280 2180 280 {lab=sample}
N 2720 220 2720 190 {lab=vdd}
N 2720 190 2720 160 {lab=vdd}
N 2720 340 2720 370 {lab=vss}
N 2720 370 2720 400 {lab=vss}
N 2720 250 2720 280 {lab=rejoin_b}
N 2720 280 2720 310 {lab=rejoin_b}
N 2720 280 2840 280 {lab=rejoin_b}
N 2680 220 2680 280 {lab=rejoin}
N 2680 280 2680 340 {lab=rejoin}
N 2640 280 2680 280 {lab=rejoin}
