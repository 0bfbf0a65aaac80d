v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {opin.sym} -400 80 0 0 {name=p2 lab=outp}
C {opin.sym} -400 120 0 0 {name=p3 lab=outn}
C {iopin.sym} -400 160 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 200 0 0 {name=p5 lab=sample}
C {ipin.sym} -400 220 0 0 {name=p9 lab=rejoin}
C {ipin.sym} -400 230 0 0 {name=p10 lab=tail_on}
C {ipin.sym} -400 240 0 0 {name=p6 lab=pd}
C {iopin.sym} -400 280 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.18 W=24 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=gate_p}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=outn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair, wide for weak inversion: its low vgs leaves the tail 80 mV of headroom at ss_cold} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.18 W=24 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=gate_n}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=outp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {input pair, matches M1} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.5 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 20 430 0 1 {name=l10 lab=outp}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vdd}
T {diode load, sets the output common mode} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M4 L=0.5 W=3 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=outn}
C {lab_pin.sym} 20 630 0 1 {name=l14 lab=outn}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vdd}
T {diode load, matches M3} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=outn}
C {lab_pin.sym} 20 830 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 20 770 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {cross-coupled load at 2/3 of the diode width: loop gain 0.67 stays below 1 at every corner, gain five times that of the diodes alone} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=outp}
C {lab_pin.sym} 520 30 0 1 {name=l22 lab=outn}
C {lab_pin.sym} 520 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=vdd}
T {cross-coupled load, matches M5} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M7 L=1 W=60 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l25 lab=ibias}
C {lab_pin.sym} 520 170 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} 520 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l28 lab=vss}
T {tail, four times M8 for 40 uA, wide for a low vdsat} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M8 L=1 W=15 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l29 lab=ibias}
C {lab_pin.sym} 520 370 0 1 {name=l30 lab=ibias}
C {lab_pin.sym} 520 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l32 lab=vss}
T {diode for the 10 uA from the bias generator} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l33 lab=pd}
C {lab_pin.sym} 520 570 0 1 {name=l34 lab=ibias}
C {lab_pin.sym} 520 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l36 lab=vss}
T {power-down: pulls the mirror gate to vss} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 800 0 0 {name=M10 L=0.15 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l37 lab=sample}
C {lab_pin.sym} 520 770 0 1 {name=l38 lab=outp}
C {lab_pin.sym} 520 830 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 520 800 0 1 {name=l40 lab=vss}
T {equalizer, on while the top plates track} 560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M11 L=0.35 W=6 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l41 lab=sample_b}
C {lab_pin.sym} 1020 30 0 1 {name=l42 lab=outp}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 lab=outn}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=vdd}
T {equalizer, pmos half for the high common mode} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l45 lab=sample}
C {lab_pin.sym} 1020 170 0 1 {name=l46 lab=sample_b}
C {lab_pin.sym} 1020 230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=l48 lab=vss}
T {sample inverter} 1060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l49 lab=sample}
C {lab_pin.sym} 1020 430 0 1 {name=l50 lab=sample_b}
C {lab_pin.sym} 1020 370 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l52 lab=vdd}
T {sample inverter, hvt against leakage} 1060 380 0 0 0.2 0.2 {}
C {capa.sym} 1000 600 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 570 0 0 {name=l53 lab=outp}
C {lab_pin.sym} 1000 630 0 0 {name=l54 lab=vss}
T {wire load to the latch, 5 fF estimated} 1060 580 0 0 0.2 0.2 {}
C {capa.sym} 1000 800 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1000 770 0 0 {name=l55 lab=outn}
C {lab_pin.sym} 1000 830 0 0 {name=l56 lab=vss}
T {wire load to the latch, 5 fF estimated} 1060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M14 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=lm14g lab=rejoin}
C {lab_pin.sym} 1520 -30 0 1 {name=lm14d lab=inp}
C {lab_pin.sym} 1520 30 0 1 {name=lm14s lab=gate_p}
C {lab_pin.sym} 1520 0 0 1 {name=lm14b lab=vss}
T {gate isolation: off while the top plates track, so the pair's bending gate charge is not sampled. 1.5 um lets the Miller-loaded gate settle within 25 ns of a DAC step at ss_cold; its own junction stays on the plate} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=M15 L=0.35 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=lm15g lab=rejoin_b}
C {lab_pin.sym} 1520 170 0 1 {name=lm15d lab=inp}
C {lab_pin.sym} 1520 230 0 1 {name=lm15s lab=gate_p}
C {lab_pin.sym} 1520 200 0 1 {name=lm15b lab=vdd}
T {gate isolation, pmos half, matches the junction load of M14 from vdd} 1560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 400 0 0 {name=M16 L=0.15 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=lm16g lab=rejoin}
C {lab_pin.sym} 1520 370 0 1 {name=lm16d lab=inn}
C {lab_pin.sym} 1520 430 0 1 {name=lm16s lab=gate_n}
C {lab_pin.sym} 1520 400 0 1 {name=lm16b lab=vss}
T {gate isolation, matches M14} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=M17 L=0.35 W=1.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=lm17g lab=rejoin_b}
C {lab_pin.sym} 1520 570 0 1 {name=lm17d lab=inn}
C {lab_pin.sym} 1520 630 0 1 {name=lm17s lab=gate_n}
C {lab_pin.sym} 1520 600 0 1 {name=lm17b lab=vdd}
T {gate isolation, matches M15} 1560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=lm18g lab=sample}
C {lab_pin.sym} 2020 -30 0 1 {name=lm18d lab=gate_p}
C {lab_pin.sym} 2020 30 0 1 {name=lm18s lab=gate_n}
C {lab_pin.sym} 2020 0 0 1 {name=lm18b lab=vss}
T {gate short while tracking, so both gates rejoin at one common voltage} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M19 L=0.35 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=lm19g lab=sample_b}
C {lab_pin.sym} 2020 170 0 1 {name=lm19d lab=gate_p}
C {lab_pin.sym} 2020 230 0 1 {name=lm19s lab=gate_n}
C {lab_pin.sym} 2020 200 0 1 {name=lm19b lab=vdd}
T {gate short, pmos half} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=lm20g lab=rejoin}
C {lab_pin.sym} 2020 370 0 1 {name=lm20d lab=rejoin_b}
C {lab_pin.sym} 2020 430 0 1 {name=lm20s lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=lm20b lab=vss}
T {rejoin inverter} 2060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 600 0 0 {name=lm21g lab=rejoin}
C {lab_pin.sym} 2020 570 0 1 {name=lm21d lab=vdd}
C {lab_pin.sym} 2020 630 0 1 {name=lm21s lab=rejoin_b}
C {lab_pin.sym} 2020 600 0 1 {name=lm21b lab=vdd}
T {rejoin inverter, hvt against leakage} 2060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=M22 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2480 0 0 0 {name=lm22g lab=tail_on}
C {lab_pin.sym} 2520 -30 0 1 {name=lm22d lab=tail}
C {lab_pin.sym} 2520 30 0 1 {name=lm22s lab=mirror}
C {lab_pin.sym} 2520 0 0 1 {name=lm22b lab=vss}
T {tail switch, on only while the converter compares. In the drain so that the mirror's gate line stays biased; 4 um drops under 10 mV at 40 uA} 2560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 200 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2480 200 0 0 {name=lm23g lab=tail_on}
C {lab_pin.sym} 2520 170 0 1 {name=lm23d lab=outp}
C {lab_pin.sym} 2520 230 0 1 {name=lm23s lab=vdd}
C {lab_pin.sym} 2520 200 0 1 {name=lm23b lab=vdd}
T {holds outp at vdd while the tail is off; with no load current the kick of the equalizer's turn-off left the outputs floating above vdd} 2560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2500 400 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 2480 400 0 0 {name=lm24g lab=tail_on}
C {lab_pin.sym} 2520 370 0 1 {name=lm24d lab=outn}
C {lab_pin.sym} 2520 430 0 1 {name=lm24s lab=vdd}
C {lab_pin.sym} 2520 400 0 1 {name=lm24b lab=vdd}
T {holds outn at vdd, matches M23} 2560 380 0 0 0.2 0.2 {}
