v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 160 0 0 {name=p0 lab=inp}
C {ipin.sym} -200 460 0 0 {name=p1 lab=inn}
C {ipin.sym} -200 540 0 0 {name=p2 lab=clk}
C {opin.sym} 3180 -20 0 0 {name=p3 lab=outp}
C {opin.sym} 3180 -260 0 0 {name=p4 lab=outn}
C {iopin.sym} -200 -260 0 0 {name=p5 lab=vdd}
C {iopin.sym} -200 620 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 160 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, lvt for the 0.8 to 1.5 V output common mode of the preamplifier} 49 175 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 160 0 1 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {input pair, matches M1} 1090 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 0 0 1 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {regenerative nmos} 555 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 980 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {regenerative nmos} 847 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 -140 0 1 {name=M5 L=0.35 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {regenerative pmos, lvt for speed at ss_cold} 555 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 980 -140 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {regenerative pmos} 847 -135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 730 300 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clocked tail} 860 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -140 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset} 300 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -140 0 1 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset} 1174 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 60 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset of the pair drains, clears memory between decisions} 137 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 60 0 1 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {reset of the pair drains} 1030 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 260 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {buffer: loaded directly, the sr latch loads fp and fn by its state and pulls the next decision toward the last one. hvt against leakage} 1810 255 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffer} 1810 395 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 -160 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {buffer} 1810 -165 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -20 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {buffer} 1810 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2660 -200 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {nor pull-up, hvt against leakage, series pair twice as wide} 2210 -215 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 -100 0 1 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {nor pull-up} 2590 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 40 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down, reset by the other side} 2690 95 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 40 0 1 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down, hold} 2830 115 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2660 280 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {nor pull-up} 2790 275 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2700 380 0 1 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {nor pull-up} 2590 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 520 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down} 2690 575 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2940 520 0 1 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {nor pull-down, hold} 2830 595 0 0 0.2 0.2 {}
N 460 -140 500 -140 {lab=vdd}
N 1000 -140 1040 -140 {lab=vdd}
N 280 -140 320 -140 {lab=vdd}
N 1180 -140 1220 -140 {lab=vdd}
N 280 60 320 60 {lab=vdd}
N 1180 60 1220 60 {lab=vdd}
N 1700 260 1740 260 {lab=vdd}
N 1700 -160 1740 -160 {lab=vdd}
N 2680 -200 2720 -200 {lab=vdd}
N 2640 -100 2680 -100 {lab=vdd}
N 2680 280 2720 280 {lab=vdd}
N 2640 380 2680 380 {lab=vdd}
N 500 160 540 160 {lab=vss}
N 960 160 1000 160 {lab=vss}
N 460 0 500 0 {lab=vss}
N 1000 0 1040 0 {lab=vss}
N 750 300 790 300 {lab=vss}
N 1700 400 1740 400 {lab=vss}
N 1700 -20 1740 -20 {lab=vss}
N 2680 40 2720 40 {lab=vss}
N 2880 40 2920 40 {lab=vss}
N 2680 520 2720 520 {lab=vss}
N 2880 520 2920 520 {lab=vss}
N 500 -110 500 -80 {lab=fp}
N 500 -80 500 -30 {lab=fp}
N 1000 -110 1000 -100 {lab=fn}
N 1000 -100 1000 -30 {lab=fn}
N 540 -140 540 -100 {lab=fn}
N 540 -100 540 0 {lab=fn}
N 960 -140 960 -80 {lab=fp}
N 960 -80 960 0 {lab=fp}
N 540 -100 1000 -100 {lab=fn}
N 1000 -100 1220 -100 {lab=fn}
N 1220 -110 1220 -100 {lab=fn}
N 1220 -100 1500 -100 {lab=fn}
N 1500 -100 1640 -100 {lab=fn}
N 280 -110 280 -80 {lab=fp}
N 280 -80 500 -80 {lab=fp}
N 500 -80 960 -80 {lab=fp}
N 960 -80 1350 -80 {lab=fp}
N 1350 -80 1600 -80 {lab=fp}
N 1600 -80 1600 330 {lab=fp}
N 1600 330 1640 330 {lab=fp}
N 500 30 500 90 {lab=xp}
N 500 90 500 130 {lab=xp}
N 280 90 420 90 {lab=xp}
N 420 90 500 90 {lab=xp}
N 1000 30 1000 90 {lab=xn}
N 1000 90 1000 130 {lab=xn}
N 1000 90 1100 90 {lab=xn}
N 1100 90 1220 90 {lab=xn}
N 500 190 500 240 {lab=tail}
N 500 240 680 240 {lab=tail}
N 680 240 750 240 {lab=tail}
N 750 240 1000 240 {lab=tail}
N 1000 190 1000 240 {lab=tail}
N 750 240 750 270 {lab=tail}
N 1640 -160 1660 -160 {lab=fn}
N 1640 -160 1640 -100 {lab=fn}
N 1640 -100 1640 -20 {lab=fn}
N 1640 -20 1660 -20 {lab=fn}
N 1700 -130 1700 -90 {lab=rn}
N 1700 -90 1700 -50 {lab=rn}
N 1640 260 1660 260 {lab=fp}
N 1640 260 1640 330 {lab=fp}
N 1640 330 1640 400 {lab=fp}
N 1640 400 1660 400 {lab=fp}
N 1700 290 1700 330 {lab=rp}
N 1700 330 1700 370 {lab=rp}
N 1700 -90 2300 -90 {lab=rn}
N 2300 -90 2520 -90 {lab=rn}
N 1700 330 2300 330 {lab=rp}
N 2300 330 2520 330 {lab=rp}
N 2520 -200 2640 -200 {lab=rn}
N 2520 -200 2520 -90 {lab=rn}
N 2520 -90 2520 40 {lab=rn}
N 2520 40 2640 40 {lab=rn}
N 2520 280 2640 280 {lab=rp}
N 2520 280 2520 330 {lab=rp}
N 2520 330 2520 520 {lab=rp}
N 2520 520 2640 520 {lab=rp}
N 2680 -170 2680 -150 {lab=up}
N 2680 -150 2680 -130 {lab=up}
N 2680 310 2680 330 {lab=un}
N 2680 330 2680 350 {lab=un}
N 2680 -70 2680 -20 {lab=outp}
N 2680 -20 2680 10 {lab=outp}
N 2680 -20 2920 -20 {lab=outp}
N 2920 -20 2920 10 {lab=outp}
N 2680 410 2680 460 {lab=outn}
N 2680 460 2680 490 {lab=outn}
N 2680 460 2920 460 {lab=outn}
N 2920 460 2920 490 {lab=outn}
N 2720 -100 3000 -100 {lab=outn}
N 2960 40 3000 40 {lab=outn}
N 2920 460 3000 460 {lab=outn}
N 3000 40 3000 460 {lab=outn}
N 3000 -100 3000 40 {lab=outn}
N 3000 -260 3000 -100 {lab=outn}
N 3000 -260 3180 -260 {lab=outn}
N 2920 -20 3080 -20 {lab=outp}
N 3080 -20 3180 -20 {lab=outp}
N 3080 -20 3080 380 {lab=outp}
N 2720 380 3080 380 {lab=outp}
N 3080 380 3080 520 {lab=outp}
N 2960 520 3080 520 {lab=outp}
N -200 160 460 160 {lab=inp}
N -200 460 1080 460 {lab=inn}
N 1080 160 1080 460 {lab=inn}
N 1040 160 1080 160 {lab=inn}
C {lab_pin.sym} 500 -170 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1000 -170 3 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -170 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 -170 3 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 30 3 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 30 3 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 230 3 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -190 3 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 -230 3 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2680 250 3 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 750 330 1 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 430 1 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 10 1 0 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 70 1 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 70 1 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 550 1 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2920 550 1 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 460 -140 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 1040 -140 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 320 -140 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} 1180 -140 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 320 60 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1180 60 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 1740 260 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 1740 -160 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 2720 -200 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 2640 -100 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 2720 280 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 2640 380 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 540 160 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 960 160 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 460 0 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1040 0 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 790 300 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 1740 400 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1740 -20 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 2720 40 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 2880 40 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 2720 520 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 2880 520 0 0 {name=l40 lab=vss}
C {lab_pin.sym} 710 300 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 240 -140 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 1260 -140 0 1 {name=l43 lab=clk}
C {lab_pin.sym} 240 60 0 0 {name=l44 lab=clk}
C {lab_pin.sym} 1260 60 0 1 {name=l45 lab=clk}
C {lab_wire.sym} 1350 -80 0 0 {name=l46 lab=fp}
C {lab_wire.sym} 1500 -100 0 0 {name=l47 lab=fn}
C {lab_wire.sym} 420 90 0 0 {name=l48 lab=xp}
C {lab_wire.sym} 1100 90 0 0 {name=l49 lab=xn}
C {lab_wire.sym} 680 240 0 0 {name=l50 lab=tail}
C {lab_wire.sym} 2300 -90 0 0 {name=l51 lab=rn}
C {lab_wire.sym} 2300 330 0 0 {name=l52 lab=rp}
C {lab_pin.sym} 2680 -150 0 1 {name=l53 lab=up}
C {lab_pin.sym} 2680 330 0 1 {name=l54 lab=un}
