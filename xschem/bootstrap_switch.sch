v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -450 400 0 0 {name=p1 lab=vin}
C {opin.sym} 2500 -40 0 0 {name=p2 lab=vout}
C {ipin.sym} -450 -620 0 0 {name=p3 lab=sample}
C {ipin.sym} -450 -580 0 0 {name=p4 lab=sample_b}
C {ipin.sym} -450 -540 0 0 {name=p7 lab=rejoin}
C {iopin.sym} -450 -500 0 0 {name=p8 lab=pwell}
C {iopin.sym} -450 -780 0 0 {name=p5 lab=vdd}
C {iopin.sym} -450 480 0 0 {name=p6 lab=vss}
T {hold (sample low) charges C1 to vdd, track puts C1 across gate and source of M1} -450 -880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 40 0 0 {name=M1 L=0.15 W=2.75 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in its own p-well on vin while tracking, so its threshold and channel charge do not follow the input. 2.75 um holds Ron under 500 ohm at 1.62 V and 85 C as drawn, with the drain and source resistance that the extracted device carries; wider bends the held sample more} 1008 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 40 0 1 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {lifts the bottom of C1 to vin} 360 55 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -230 0 0 {name=C1 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
T {0.4 pF, about 25x the gate load} -337 -235 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 40 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {grounds the bottom of C1 in hold} -279 85 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 20 -480 2 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {recharges C1 in hold} -266 -485 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1030 -320 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {connects C1 to the gate in track} 1060 -390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -320 0 1 {name=M6 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {keeps M5 off in hold} 755 -345 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 230 -160 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {turns M5 on at the start of track} 260 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -160 0 1 {name=M8 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {holds pg at vin once the gate is up} 760 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -230 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate at vdd keeps Vdg within vdd} 1570 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -100 0 1 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {discharges the gate in hold} 2100 -105 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1980 -300 0 1 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {dis at vdd in track keeps Vds of M9 within vdd} 2100 -305 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 830 -620 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {well to vdd in hold} 960 -630 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 870 -480 2 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {well to cbt in track} 975 -495 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1820 200 0 1 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {well on vin while tracking; with its body effect it turns off just before M1, and the well floats near vin until rejoin} 913 290 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1580 200 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {well to vss in hold, from rejoin half a cycle after the switch is off; in the substrate, so its n+ never faces the well} 601 190 0 0 0.3 0.3 {}
N -40 -480 0 -480 {lab=well}
N 1050 -320 1090 -320 {lab=well}
N 660 -320 700 -320 {lab=well}
N 850 -620 890 -620 {lab=well}
N 810 -480 850 -480 {lab=well}
N 260 40 300 40 {lab=vss}
N 0 40 40 40 {lab=vss}
N 250 -160 290 -160 {lab=vss}
N 660 -160 700 -160 {lab=vss}
N 1560 -230 1600 -230 {lab=vss}
N 1920 -100 1960 -100 {lab=vss}
N 1760 200 1800 200 {lab=vss}
N 1600 200 1640 200 {lab=vss}
N 1920 -300 1960 -300 {lab=vdd}
N 2200 40 2240 40 {lab=pwell}
N 0 -450 0 -400 {lab=cbt}
N 0 -400 0 -260 {lab=cbt}
N 0 -400 500 -400 {lab=cbt}
N 500 -400 700 -400 {lab=cbt}
N 700 -400 850 -400 {lab=cbt}
N 850 -400 1050 -400 {lab=cbt}
N 700 -400 700 -350 {lab=cbt}
N 1050 -400 1050 -350 {lab=cbt}
N 850 -450 850 -400 {lab=cbt}
N 0 -200 0 -60 {lab=cbb}
N 0 -60 0 10 {lab=cbb}
N 0 -60 150 -60 {lab=cbb}
N 150 -60 250 -60 {lab=cbb}
N 250 -60 300 -60 {lab=cbb}
N 300 -60 700 -60 {lab=cbb}
N 250 -130 250 -60 {lab=cbb}
N 700 -130 700 -60 {lab=cbb}
N 300 -60 300 10 {lab=cbb}
N 250 -240 250 -190 {lab=pg}
N 250 -240 700 -240 {lab=pg}
N 700 -290 700 -240 {lab=pg}
N 700 -240 700 -190 {lab=pg}
N 700 -240 850 -240 {lab=pg}
N 850 -240 960 -240 {lab=pg}
N 960 -240 1010 -240 {lab=pg}
N 1010 -320 1010 -240 {lab=pg}
N 960 -480 960 -240 {lab=pg}
N 890 -480 960 -480 {lab=pg}
N 850 -590 850 -550 {lab=well}
N 850 -550 850 -510 {lab=well}
N 40 -480 80 -480 {lab=g}
N 80 -740 80 -480 {lab=g}
N 80 -740 770 -740 {lab=g}
N 770 -740 1100 -740 {lab=g}
N 1100 -740 1380 -740 {lab=g}
N 1380 -740 1380 -260 {lab=g}
N 1380 -260 1380 -160 {lab=g}
N 1380 -160 1380 40 {lab=g}
N 770 -620 810 -620 {lab=g}
N 770 -740 770 -620 {lab=g}
N 740 -320 740 -160 {lab=g}
N 740 -160 1380 -160 {lab=g}
N 1050 -290 1050 -260 {lab=g}
N 1050 -260 1380 -260 {lab=g}
N 1380 -260 1560 -260 {lab=g}
N 340 40 1100 40 {lab=g}
N 1100 40 1380 40 {lab=g}
N 1380 40 1840 40 {lab=g}
N 1840 40 2160 40 {lab=g}
N 1840 40 1840 200 {lab=g}
N 1560 -200 1560 -170 {lab=dis}
N 1560 -170 1800 -170 {lab=dis}
N 1800 -170 1960 -170 {lab=dis}
N 1960 -270 1960 -170 {lab=dis}
N 1960 -170 1960 -130 {lab=dis}
N 1600 120 1600 170 {lab=pwell}
N 1600 120 1720 120 {lab=pwell}
N 1720 120 1800 120 {lab=pwell}
N 1800 120 1800 170 {lab=pwell}
N -450 400 300 400 {lab=vin}
N 300 400 1800 400 {lab=vin}
N 1800 400 2200 400 {lab=vin}
N 300 70 300 400 {lab=vin}
N 1800 230 1800 400 {lab=vin}
N 2200 70 2200 400 {lab=vin}
N 2200 -40 2200 10 {lab=vout}
N 2200 -40 2500 -40 {lab=vout}
C {lab_pin.sym} 1960 -330 3 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 -650 3 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -510 3 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 70 1 0 {name=l4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1960 -70 1 0 {name=l5 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 230 1 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1520 -230 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} -40 -480 0 0 {name=l8 lab=well}
C {lab_pin.sym} 1090 -320 0 1 {name=l9 lab=well}
C {lab_pin.sym} 660 -320 0 0 {name=l10 lab=well}
C {lab_pin.sym} 890 -620 0 1 {name=l11 lab=well}
C {lab_pin.sym} 810 -480 0 0 {name=l12 lab=well}
C {lab_pin.sym} 260 40 0 0 {name=l13 lab=vss}
C {lab_pin.sym} 40 40 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 290 -160 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 660 -160 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 1600 -230 0 1 {name=l17 lab=vss}
C {lab_pin.sym} 1920 -100 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1760 200 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1640 200 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1920 -300 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 2240 40 0 1 {name=l22 lab=pwell}
C {lab_pin.sym} 210 -160 0 0 {name=l23 lab=sample}
C {lab_pin.sym} 2000 -100 0 1 {name=l24 lab=sample_b}
C {lab_pin.sym} 2000 -300 0 1 {name=l25 lab=sample_b}
C {lab_pin.sym} -40 40 0 0 {name=l26 lab=sample_b}
C {lab_pin.sym} 1560 200 0 0 {name=l27 lab=rejoin}
C {lab_wire.sym} 500 -400 0 0 {name=l28 lab=cbt}
C {lab_wire.sym} 150 -60 0 0 {name=l29 lab=cbb}
C {lab_wire.sym} 850 -240 0 0 {name=l30 lab=pg}
C {lab_wire.sym} 1100 -740 0 0 {name=l31 lab=g}
C {lab_wire.sym} 1100 40 0 0 {name=l32 lab=g}
C {lab_wire.sym} 1800 -170 0 0 {name=l33 lab=dis}
C {lab_wire.sym} 850 -550 0 0 {name=l34 lab=well}
C {lab_wire.sym} 1720 120 0 0 {name=l35 lab=pwell}
