v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -1400 0 0 {name=p1 lab=in[9]}
C {ipin.sym} -600 -1350 0 0 {name=p2 lab=in[8]}
C {ipin.sym} -600 -1300 0 0 {name=p3 lab=in[7]}
C {ipin.sym} -600 -1250 0 0 {name=p4 lab=in[6]}
C {ipin.sym} -600 -1200 0 0 {name=p5 lab=in[5]}
C {ipin.sym} -600 -1150 0 0 {name=p6 lab=in[4]}
C {ipin.sym} -600 -1100 0 0 {name=p7 lab=in[3]}
C {ipin.sym} -600 -1050 0 0 {name=p8 lab=in[2]}
C {ipin.sym} -600 -1000 0 0 {name=p9 lab=in[1]}
C {ipin.sym} -600 -950 0 0 {name=p10 lab=in[0]}
C {opin.sym} -600 -900 0 0 {name=p11 lab=bot[9]}
C {opin.sym} -600 -850 0 0 {name=p12 lab=bot[8]}
C {opin.sym} -600 -800 0 0 {name=p13 lab=bot[7]}
C {opin.sym} -600 -750 0 0 {name=p14 lab=bot[6]}
C {opin.sym} -600 -700 0 0 {name=p15 lab=bot[5]}
C {opin.sym} -600 -650 0 0 {name=p16 lab=bot[4]}
C {opin.sym} -600 -600 0 0 {name=p17 lab=bot[3]}
C {opin.sym} -600 -550 0 0 {name=p18 lab=bot[2]}
C {opin.sym} -600 -500 0 0 {name=p19 lab=bot[1]}
C {opin.sym} -600 -450 0 0 {name=p20 lab=bot[0]}
C {iopin.sym} -600 -400 0 0 {name=p21 lab=vref}
C {iopin.sym} -600 -350 0 0 {name=p22 lab=vss}
T {one inverter a bit on vref, sized to the units on its bottom plate} -400 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP9 L=0.15 W=8 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l23 lab=in[9]}
C {lab_pin.sym} 20 30 0 1 {name=l24 lab=bot[9]}
C {lab_pin.sym} 20 -30 0 1 {name=l25 lab=vref}
C {lab_pin.sym} 20 0 0 1 {name=l26 lab=vref}
T {8 units, 1 um a unit keeps tau near 0.2 ns at ss_cold} 80 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN9 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l27 lab=in[9]}
C {lab_pin.sym} 20 270 0 1 {name=l28 lab=bot[9]}
C {lab_pin.sym} 20 330 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l30 lab=vss}
T {half the pfet, gate at vdd above vref} 80 280 0 0 0.3 0.3 {}
C {capa.sym} 0 600 0 0 {name=C9 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 0 570 0 1 {name=l31 lab=bot[9]}
C {lab_pin.sym} 0 630 0 1 {name=l32 lab=vss}
T {wire load to the array} 80 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP8 L=0.15 W=4 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l33 lab=in[8]}
C {lab_pin.sym} 620 30 0 1 {name=l34 lab=bot[8]}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=vref}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vref}
T {4 units, 1 um a unit keeps tau near 0.2 ns at ss_cold} 680 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN8 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 300 0 0 {name=l37 lab=in[8]}
C {lab_pin.sym} 620 270 0 1 {name=l38 lab=bot[8]}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=vss}
T {half the pfet, gate at vdd above vref} 680 280 0 0 0.3 0.3 {}
C {capa.sym} 600 600 0 0 {name=C8 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 600 570 0 1 {name=l41 lab=bot[8]}
C {lab_pin.sym} 600 630 0 1 {name=l42 lab=vss}
T {wire load to the array} 680 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP7 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l43 lab=in[7]}
C {lab_pin.sym} 1220 30 0 1 {name=l44 lab=bot[7]}
C {lab_pin.sym} 1220 -30 0 1 {name=l45 lab=vref}
C {lab_pin.sym} 1220 0 0 1 {name=l46 lab=vref}
T {2 units, 1 um a unit keeps tau near 0.2 ns at ss_cold} 1280 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l47 lab=in[7]}
C {lab_pin.sym} 1220 270 0 1 {name=l48 lab=bot[7]}
C {lab_pin.sym} 1220 330 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l50 lab=vss}
T {half the pfet, gate at vdd above vref} 1280 280 0 0 0.3 0.3 {}
C {capa.sym} 1200 600 0 0 {name=C7 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1200 570 0 1 {name=l51 lab=bot[7]}
C {lab_pin.sym} 1200 630 0 1 {name=l52 lab=vss}
T {wire load to the array} 1280 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MP6 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 0 0 0 {name=l53 lab=in[6]}
C {lab_pin.sym} 1820 30 0 1 {name=l54 lab=bot[6]}
C {lab_pin.sym} 1820 -30 0 1 {name=l55 lab=vref}
C {lab_pin.sym} 1820 0 0 1 {name=l56 lab=vref}
T {1 unit, 1 um a unit keeps tau near 0.2 ns at ss_cold} 1880 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=in[6]}
C {lab_pin.sym} 1820 270 0 1 {name=l58 lab=bot[6]}
C {lab_pin.sym} 1820 330 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l60 lab=vss}
T {the least nfet width, gate at vdd above vref} 1880 280 0 0 0.3 0.3 {}
C {capa.sym} 1800 600 0 0 {name=C6 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 1800 570 0 1 {name=l61 lab=bot[6]}
C {lab_pin.sym} 1800 630 0 1 {name=l62 lab=vss}
T {wire load to the array} 1880 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MP5 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 0 0 0 {name=l63 lab=in[5]}
C {lab_pin.sym} 2420 30 0 1 {name=l64 lab=bot[5]}
C {lab_pin.sym} 2420 -30 0 1 {name=l65 lab=vref}
C {lab_pin.sym} 2420 0 0 1 {name=l66 lab=vref}
T {2 units, 1 um a unit keeps tau near 0.2 ns at ss_cold} 2480 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=MN5 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2380 300 0 0 {name=l67 lab=in[5]}
C {lab_pin.sym} 2420 270 0 1 {name=l68 lab=bot[5]}
C {lab_pin.sym} 2420 330 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2420 300 0 1 {name=l70 lab=vss}
T {half the pfet, gate at vdd above vref} 2480 280 0 0 0.3 0.3 {}
C {capa.sym} 2400 600 0 0 {name=C5 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 2400 570 0 1 {name=l71 lab=bot[5]}
C {lab_pin.sym} 2400 630 0 1 {name=l72 lab=vss}
T {wire load to the array} 2480 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MP4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 0 0 0 {name=l73 lab=in[4]}
C {lab_pin.sym} 3020 30 0 1 {name=l74 lab=bot[4]}
C {lab_pin.sym} 3020 -30 0 1 {name=l75 lab=vref}
C {lab_pin.sym} 3020 0 0 1 {name=l76 lab=vref}
T {1 unit, 1 um a unit keeps tau near 0.2 ns at ss_cold} 3080 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 300 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2980 300 0 0 {name=l77 lab=in[4]}
C {lab_pin.sym} 3020 270 0 1 {name=l78 lab=bot[4]}
C {lab_pin.sym} 3020 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 3020 300 0 1 {name=l80 lab=vss}
T {the least nfet width, gate at vdd above vref} 3080 280 0 0 0.3 0.3 {}
C {capa.sym} 3000 600 0 0 {name=C4 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3000 570 0 1 {name=l81 lab=bot[4]}
C {lab_pin.sym} 3000 630 0 1 {name=l82 lab=vss}
T {wire load to the array} 3080 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 0 0 0 {name=MP3 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 0 0 0 {name=l83 lab=in[3]}
C {lab_pin.sym} 3620 30 0 1 {name=l84 lab=bot[3]}
C {lab_pin.sym} 3620 -30 0 1 {name=l85 lab=vref}
C {lab_pin.sym} 3620 0 0 1 {name=l86 lab=vref}
T {2 units, 1 um a unit keeps tau near 0.2 ns at ss_cold} 3680 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 300 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3580 300 0 0 {name=l87 lab=in[3]}
C {lab_pin.sym} 3620 270 0 1 {name=l88 lab=bot[3]}
C {lab_pin.sym} 3620 330 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 3620 300 0 1 {name=l90 lab=vss}
T {half the pfet, gate at vdd above vref} 3680 280 0 0 0.3 0.3 {}
C {capa.sym} 3600 600 0 0 {name=C3 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 3600 570 0 1 {name=l91 lab=bot[3]}
C {lab_pin.sym} 3600 630 0 1 {name=l92 lab=vss}
T {wire load to the array} 3680 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=MP2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 0 0 0 {name=l93 lab=in[2]}
C {lab_pin.sym} 4220 30 0 1 {name=l94 lab=bot[2]}
C {lab_pin.sym} 4220 -30 0 1 {name=l95 lab=vref}
C {lab_pin.sym} 4220 0 0 1 {name=l96 lab=vref}
T {1 unit, 1 um a unit keeps tau near 0.2 ns at ss_cold} 4280 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 300 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4180 300 0 0 {name=l97 lab=in[2]}
C {lab_pin.sym} 4220 270 0 1 {name=l98 lab=bot[2]}
C {lab_pin.sym} 4220 330 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 4220 300 0 1 {name=l100 lab=vss}
T {the least nfet width, gate at vdd above vref} 4280 280 0 0 0.3 0.3 {}
C {capa.sym} 4200 600 0 0 {name=C2 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 4200 570 0 1 {name=l101 lab=bot[2]}
C {lab_pin.sym} 4200 630 0 1 {name=l102 lab=vss}
T {wire load to the array} 4280 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=MP1 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 0 0 0 {name=l103 lab=in[1]}
C {lab_pin.sym} 4820 30 0 1 {name=l104 lab=bot[1]}
C {lab_pin.sym} 4820 -30 0 1 {name=l105 lab=vref}
C {lab_pin.sym} 4820 0 0 1 {name=l106 lab=vref}
T {2 units, 1 um a unit keeps tau near 0.2 ns at ss_cold} 4880 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4800 300 0 0 {name=MN1 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4780 300 0 0 {name=l107 lab=in[1]}
C {lab_pin.sym} 4820 270 0 1 {name=l108 lab=bot[1]}
C {lab_pin.sym} 4820 330 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 4820 300 0 1 {name=l110 lab=vss}
T {half the pfet, gate at vdd above vref} 4880 280 0 0 0.3 0.3 {}
C {capa.sym} 4800 600 0 0 {name=C1 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 4800 570 0 1 {name=l111 lab=bot[1]}
C {lab_pin.sym} 4800 630 0 1 {name=l112 lab=vss}
T {wire load to the array} 4880 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 5400 0 0 0 {name=MP0 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 0 0 0 {name=l113 lab=in[0]}
C {lab_pin.sym} 5420 30 0 1 {name=l114 lab=bot[0]}
C {lab_pin.sym} 5420 -30 0 1 {name=l115 lab=vref}
C {lab_pin.sym} 5420 0 0 1 {name=l116 lab=vref}
T {1 unit, 1 um a unit keeps tau near 0.2 ns at ss_cold} 5480 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 5400 300 0 0 {name=MN0 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5380 300 0 0 {name=l117 lab=in[0]}
C {lab_pin.sym} 5420 270 0 1 {name=l118 lab=bot[0]}
C {lab_pin.sym} 5420 330 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 5420 300 0 1 {name=l120 lab=vss}
T {the least nfet width, gate at vdd above vref} 5480 280 0 0 0.3 0.3 {}
C {capa.sym} 5400 600 0 0 {name=C0 m=1 value=5f footprint=1206 device="wire load"}
C {lab_pin.sym} 5400 570 0 1 {name=l121 lab=bot[0]}
C {lab_pin.sym} 5400 630 0 1 {name=l122 lab=vss}
T {wire load to the array} 5480 580 0 0 0.3 0.3 {}
