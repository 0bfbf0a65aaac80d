v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=vin}
C {opin.sym} -400 -350 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=sample}
C {ipin.sym} -400 -250 0 0 {name=p4 lab=sample_b}
C {ipin.sym} -400 -225 0 0 {name=p7 lab=rejoin}
C {iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -150 0 0 {name=p6 lab=vss}
T {hold (sample low) charges C1 to vdd, track puts C1 across gate and source of M1} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.5 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l7 lab=g}
C {lab_pin.sym} 20 -30 0 1 {name=l8 lab=vout}
C {lab_pin.sym} 20 30 0 1 {name=l9 lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=pwell}
T {in its own p-well on vin while tracking, so its threshold and channel charge do not follow the input. 2.5 um holds Ron under 500 ohm at 1.62 V and 85 C} 80 -40 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l11 lab=g}
C {lab_pin.sym} 620 -30 0 1 {name=l12 lab=cbb}
C {lab_pin.sym} 620 30 0 1 {name=l13 lab=vin}
C {lab_pin.sym} 620 0 0 1 {name=l14 lab=vss}
T {lifts the bottom of C1 to vin} 680 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l15 lab=cbt}
C {lab_pin.sym} 1200 30 0 1 {name=l16 lab=cbb}
T {0.4 pF, about 25x the gate load} 1280 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l17 lab=sample_b}
C {lab_pin.sym} 1820 -30 0 1 {name=l18 lab=cbb}
C {lab_pin.sym} 1820 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l20 lab=vss}
T {grounds the bottom of C1 in hold} 1880 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=g}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 20 370 0 1 {name=l23 lab=cbt}
C {lab_pin.sym} 20 400 0 1 {name=l24 lab=well}
T {recharges C1 in hold} 80 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l25 lab=pg}
C {lab_pin.sym} 620 430 0 1 {name=l26 lab=g}
C {lab_pin.sym} 620 370 0 1 {name=l27 lab=cbt}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=well}
T {connects C1 to the gate in track} 680 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 400 0 0 {name=l29 lab=g}
C {lab_pin.sym} 1220 430 0 1 {name=l30 lab=pg}
C {lab_pin.sym} 1220 370 0 1 {name=l31 lab=cbt}
C {lab_pin.sym} 1220 400 0 1 {name=l32 lab=well}
T {keeps M5 off in hold} 1280 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 400 0 0 {name=l33 lab=sample}
C {lab_pin.sym} 1820 370 0 1 {name=l34 lab=pg}
C {lab_pin.sym} 1820 430 0 1 {name=l35 lab=cbb}
C {lab_pin.sym} 1820 400 0 1 {name=l36 lab=vss}
T {turns M5 on at the start of track} 1880 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 400 0 0 {name=l37 lab=g}
C {lab_pin.sym} 2420 370 0 1 {name=l38 lab=pg}
C {lab_pin.sym} 2420 430 0 1 {name=l39 lab=cbb}
C {lab_pin.sym} 2420 400 0 1 {name=l40 lab=vss}
T {holds pg at vin once the gate is up} 2480 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 800 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 20 770 0 1 {name=l42 lab=g}
C {lab_pin.sym} 20 830 0 1 {name=l43 lab=dis}
C {lab_pin.sym} 20 800 0 1 {name=l44 lab=vss}
T {gate at vdd keeps Vdg within vdd} 80 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 800 0 0 {name=l45 lab=sample_b}
C {lab_pin.sym} 620 770 0 1 {name=l46 lab=dis}
C {lab_pin.sym} 620 830 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 620 800 0 1 {name=l48 lab=vss}
T {discharges the gate in hold} 680 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 800 0 0 {name=l49 lab=sample_b}
C {lab_pin.sym} 1220 830 0 1 {name=l50 lab=dis}
C {lab_pin.sym} 1220 770 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1220 800 0 1 {name=l52 lab=vdd}
T {dis at vdd in track keeps Vds of M9 within vdd} 1280 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l53 lab=g}
C {lab_pin.sym} 20 1230 0 1 {name=l54 lab=well}
C {lab_pin.sym} 20 1170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l56 lab=well}
T {well to vdd in hold} 80 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 1200 0 0 {name=l57 lab=pg}
C {lab_pin.sym} 620 1230 0 1 {name=l58 lab=well}
C {lab_pin.sym} 620 1170 0 1 {name=l59 lab=cbt}
C {lab_pin.sym} 620 1200 0 1 {name=l60 lab=well}
T {well to cbt in track} 680 1180 0 0 0.3 0.3 {}
C {capa.sym} 1800 800 0 0 {name=C2 m=1 value=10f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 770 0 1 {name=l61 lab=vout}
C {lab_pin.sym} 1800 830 0 1 {name=l62 lab=vss}
T {wire load to the top plates} 1880 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 800 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 800 0 0 {name=l63 lab=g}
C {lab_pin.sym} 2420 770 0 1 {name=l64 lab=pwell}
C {lab_pin.sym} 2420 830 0 1 {name=l65 lab=vin}
C {lab_pin.sym} 2420 800 0 1 {name=l66 lab=vss}
T {well on vin while tracking; with its body effect it turns off just before M1, and the well floats near vin until rejoin} 2480 780 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1600 0 0 {name=l67 lab=rejoin}
C {lab_pin.sym} 20 1570 0 1 {name=l68 lab=pwell}
C {lab_pin.sym} 20 1630 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l70 lab=vss}
T {well to vss in hold, from rejoin half a cycle after the switch is off; in the substrate, so its n+ never faces the well} 80 1580 0 0 0.3 0.3 {}
C {diode.sym} 600 1600 0 0 {name=D1 model=pwell_dnw area="30e-12 pj=22e-6"}
C {lab_pin.sym} 600 1570 0 1 {name=l71 lab=pwell}
C {lab_pin.sym} 600 1630 0 1 {name=l72 lab=vdd}
T {isolated p-well to its deep n-well on vdd, 6 x 5 um. The kit's pw2dn diode stalls the transient when M14 switches the well, so its nominal parameters are typed into a plain diode model} 680 1580 0 0 0.3 0.3 {}
C {code_shown.sym} 600 1700 0 0 {name=pwell_model only_toplevel=false value=".model pwell_dnw d cj=3.83e-4 mj=0.34 vj=0.588 cjsw=3.6e-10 mjsw=0.234 vjsw=0.535 is=1.47e-5 jsw=7.41e-12 n=1.08"}
