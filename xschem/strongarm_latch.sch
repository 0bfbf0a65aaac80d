v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inn}
C {ipin.sym} -400 80 0 0 {name=p2 lab=clk}
C {opin.sym} -400 120 0 0 {name=p3 lab=outp}
C {opin.sym} -400 160 0 0 {name=p4 lab=outn}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=xp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {input pair, lvt for the 0.8 to 1.5 V output common mode of the preamplifier} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=inn}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=xn}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {input pair, matches M1} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=fn}
C {lab_pin.sym} 20 370 0 1 {name=l10 lab=fp}
C {lab_pin.sym} 20 430 0 1 {name=l11 lab=xp}
C {lab_pin.sym} 20 400 0 1 {name=l12 lab=vss}
T {regenerative nmos} 60 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l13 lab=fp}
C {lab_pin.sym} 20 570 0 1 {name=l14 lab=fn}
C {lab_pin.sym} 20 630 0 1 {name=l15 lab=xn}
C {lab_pin.sym} 20 600 0 1 {name=l16 lab=vss}
T {regenerative nmos} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=M5 L=0.35 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l17 lab=fn}
C {lab_pin.sym} 20 830 0 1 {name=l18 lab=fp}
C {lab_pin.sym} 20 770 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l20 lab=vdd}
T {regenerative pmos, lvt for speed at ss_cold} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 480 0 0 0 {name=l21 lab=fp}
C {lab_pin.sym} 520 30 0 1 {name=l22 lab=fn}
C {lab_pin.sym} 520 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 520 0 0 1 {name=l24 lab=vdd}
T {regenerative pmos} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M7 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 200 0 0 {name=l25 lab=clk}
C {lab_pin.sym} 520 170 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 520 230 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l28 lab=vss}
T {clocked tail} 560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 400 0 0 {name=l29 lab=clk}
C {lab_pin.sym} 520 430 0 1 {name=l30 lab=fp}
C {lab_pin.sym} 520 370 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l32 lab=vdd}
T {reset} 560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 600 0 0 {name=l33 lab=clk}
C {lab_pin.sym} 520 630 0 1 {name=l34 lab=fn}
C {lab_pin.sym} 520 570 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l36 lab=vdd}
T {reset} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 800 0 0 {name=l37 lab=clk}
C {lab_pin.sym} 520 830 0 1 {name=l38 lab=xp}
C {lab_pin.sym} 520 770 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 520 800 0 1 {name=l40 lab=vdd}
T {reset of the pair drains, clears memory between decisions} 560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 0 0 0 {name=l41 lab=clk}
C {lab_pin.sym} 1020 30 0 1 {name=l42 lab=xn}
C {lab_pin.sym} 1020 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l44 lab=vdd}
T {reset of the pair drains} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 200 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 200 0 0 {name=l45 lab=fp}
C {lab_pin.sym} 1020 230 0 1 {name=l46 lab=rp}
C {lab_pin.sym} 1020 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1020 200 0 1 {name=l48 lab=vdd}
T {buffer: loaded directly, the sr latch loads fp and fn by its state and pulls the next decision toward the last one. hvt against leakage} 1060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l49 lab=fp}
C {lab_pin.sym} 1020 370 0 1 {name=l50 lab=rp}
C {lab_pin.sym} 1020 430 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l52 lab=vss}
T {buffer} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 600 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 980 600 0 0 {name=l53 lab=fn}
C {lab_pin.sym} 1020 630 0 1 {name=l54 lab=rn}
C {lab_pin.sym} 1020 570 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l56 lab=vdd}
T {buffer} 1060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 800 0 0 {name=l57 lab=fn}
C {lab_pin.sym} 1020 770 0 1 {name=l58 lab=rn}
C {lab_pin.sym} 1020 830 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l60 lab=vss}
T {buffer} 1060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l61 lab=rn}
C {lab_pin.sym} 1520 30 0 1 {name=l62 lab=up}
C {lab_pin.sym} 1520 -30 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1520 0 0 1 {name=l64 lab=vdd}
T {nor pull-up, hvt against leakage, series pair twice as wide} 1560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 200 0 0 {name=M17 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l65 lab=outn}
C {lab_pin.sym} 1520 230 0 1 {name=l66 lab=outp}
C {lab_pin.sym} 1520 170 0 1 {name=l67 lab=up}
C {lab_pin.sym} 1520 200 0 1 {name=l68 lab=vdd}
T {nor pull-up} 1560 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l69 lab=rn}
C {lab_pin.sym} 1520 370 0 1 {name=l70 lab=outp}
C {lab_pin.sym} 1520 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l72 lab=vss}
T {nor pull-down, reset by the other side} 1560 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 600 0 0 {name=l73 lab=outn}
C {lab_pin.sym} 1520 570 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 1520 630 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l76 lab=vss}
T {nor pull-down, hold} 1560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 800 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1480 800 0 0 {name=l77 lab=rp}
C {lab_pin.sym} 1520 830 0 1 {name=l78 lab=un}
C {lab_pin.sym} 1520 770 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 800 0 1 {name=l80 lab=vdd}
T {nor pull-up} 1560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 0 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {lab_pin.sym} 1980 0 0 0 {name=l81 lab=outp}
C {lab_pin.sym} 2020 30 0 1 {name=l82 lab=outn}
C {lab_pin.sym} 2020 -30 0 1 {name=l83 lab=un}
C {lab_pin.sym} 2020 0 0 1 {name=l84 lab=vdd}
T {nor pull-up} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 200 0 0 {name=l85 lab=rp}
C {lab_pin.sym} 2020 170 0 1 {name=l86 lab=outn}
C {lab_pin.sym} 2020 230 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l88 lab=vss}
T {nor pull-down} 2060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 400 0 0 {name=l89 lab=outp}
C {lab_pin.sym} 2020 370 0 1 {name=l90 lab=outn}
C {lab_pin.sym} 2020 430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l92 lab=vss}
T {nor pull-down, hold} 2060 380 0 0 0.2 0.2 {}
C {capa.sym} 2000 600 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 570 0 0 {name=l93 lab=outp}
C {lab_pin.sym} 2000 630 0 0 {name=l94 lab=vss}
T {wire load to the SAR logic, 5 fF estimated} 2060 580 0 0 0.2 0.2 {}
C {capa.sym} 2000 800 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2000 770 0 0 {name=l95 lab=outn}
C {lab_pin.sym} 2000 830 0 0 {name=l96 lab=vss}
T {wire load to the SAR logic, 5 fF estimated} 2060 780 0 0 0.2 0.2 {}
