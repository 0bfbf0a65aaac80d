v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 -400 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 -350 0 0 {name=p2 lab=pd}
C {iopin.sym} -400 -300 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -250 0 0 {name=p4 lab=vss}
T {beta multiplier in weak inversion, 8:1 and res_high_po, 9.5 uA a branch} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M1 L=1 W=10 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=ng}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=ng}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {unit of the 8:1 pair, wide for weak inversion} 80 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M2 L=1 W=80 nf=8 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l9 lab=ng}
C {lab_pin.sym} 620 170 0 1 {name=l10 lab=pg}
C {lab_pin.sym} 620 230 0 1 {name=l11 lab=sr}
C {lab_pin.sym} 620 200 0 1 {name=l12 lab=vss}
T {eight units, nVt ln8 across R1} 680 180 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 600 400 0 0 {name=R1 W=0.35 L=8.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 0 1 {name=l13 lab=sr}
C {lab_pin.sym} 600 430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 580 400 0 0 {name=l15 lab=vss}
T {sets 9.5 uA a branch at tt} 680 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M3 L=2 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 20 -70 0 1 {name=l17 lab=ng}
C {lab_pin.sym} 20 -130 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l19 lab=vdd}
T {lvt leaves headroom at 1.62 V, long for matching} 80 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -100 0 0 {name=M4 L=2 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 -100 0 0 {name=l20 lab=pg}
C {lab_pin.sym} 620 -70 0 1 {name=l21 lab=pg}
C {lab_pin.sym} 620 -130 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l23 lab=vdd}
T {matches M3} 680 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -100 0 0 {name=M5 L=2 W=8.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -100 0 0 {name=l24 lab=pg}
C {lab_pin.sym} 1220 -70 0 1 {name=l25 lab=ibias}
C {lab_pin.sym} 1220 -130 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l27 lab=vdd}
T {1.06 copy, 10 uA out of 9.5 uA a branch} 1280 -120 0 0 0.3 0.3 {}
C {capa.sym} 1200 100 0 0 {name=C1 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 70 0 1 {name=l28 lab=ibias}
C {lab_pin.sym} 1200 130 0 1 {name=l29 lab=vss}
T {wire load to the preamp} 1280 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M6 L=20 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l30 lab=pd}
C {lab_pin.sym} 20 730 0 1 {name=l31 lab=su}
C {lab_pin.sym} 20 670 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l33 lab=vdd}
T {weak pull-up, off in power-down} 80 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=M7 L=1 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l34 lab=ng}
C {lab_pin.sym} 20 970 0 1 {name=l35 lab=su}
C {lab_pin.sym} 20 1030 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l37 lab=vss}
T {sinks far more than M6 once ng is up, also at -40 C and 1.98 V} 80 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=M8 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 580 700 0 0 {name=l38 lab=su}
C {lab_pin.sym} 620 670 0 1 {name=l39 lab=pg}
C {lab_pin.sym} 620 730 0 1 {name=l40 lab=ng}
C {lab_pin.sym} 620 700 0 1 {name=l41 lab=vss}
T {kicks the loop out of zero current} 680 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1000 0 0 {name=l42 lab=pd}
C {lab_pin.sym} 620 970 0 1 {name=l43 lab=su}
C {lab_pin.sym} 620 1030 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l45 lab=vss}
T {holds the start-up off in power-down} 680 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 700 0 0 {name=l46 lab=pd}
C {lab_pin.sym} 1220 670 0 1 {name=l47 lab=ng}
C {lab_pin.sym} 1220 730 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 1220 700 0 1 {name=l49 lab=vss}
T {clamps ng, regular Vt for low leakage} 1280 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M11 L=0.5 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1000 0 0 {name=l50 lab=pd_b}
C {lab_pin.sym} 1220 1030 0 1 {name=l51 lab=pg}
C {lab_pin.sym} 1220 970 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1220 1000 0 1 {name=l53 lab=vdd}
T {clamps pg to vdd, cuts M3 to M5} 1280 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 700 0 0 {name=l54 lab=pd}
C {lab_pin.sym} 1820 730 0 1 {name=l55 lab=pd_b}
C {lab_pin.sym} 1820 670 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 1820 700 0 1 {name=l57 lab=vdd}
T {long, a short pfet leaks 40 nA at ff_hot} 1880 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 1000 0 0 {name=l58 lab=pd}
C {lab_pin.sym} 1820 970 0 1 {name=l59 lab=pd_b}
C {lab_pin.sym} 1820 1030 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1820 1000 0 1 {name=l61 lab=vss}
T {pd inverter} 1880 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1300 0 0 {name=l62 lab=pd}
C {lab_pin.sym} 1220 1270 0 1 {name=l63 lab=ibias}
C {lab_pin.sym} 1220 1330 0 1 {name=l64 lab=vss}
C {lab_pin.sym} 1220 1300 0 1 {name=l65 lab=vss}
T {holds the preamp mirror off in power-down} 1280 1280 0 0 0.3 0.3 {}
