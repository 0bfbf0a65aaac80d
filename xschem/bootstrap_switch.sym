v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @@vin @@vout @@sample @@sample_b @@rejoin @@pwell @@vdd @@vss bootstrap_switch"
template="name=x1 "
extra=""}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -52 0 0 0.2 0.2 {}
L 4 -130 -40 130 -40 {}
L 4 -130 40 130 40 {}
L 4 -130 -40 -130 40 {}
L 4 130 -40 130 40 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=vin dir=in }
L 4 -150 -30 -130 -30 {}
T {vin} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=vout dir=out }
L 4 130 -30 150 -30 {}
T {vout} 125 -34 0 1 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=sample dir=in }
L 4 -150 -10 -130 -10 {}
T {sample} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=sample_b dir=in }
L 4 -150 10 -130 10 {}
T {sample_b} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=rejoin dir=in }
L 4 -150 30 -130 30 {}
T {rejoin} -125 26 0 0 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=pwell dir=inout }
L 7 130 -10 150 -10 {}
T {pwell} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vdd dir=inout }
L 7 130 10 150 10 {}
T {vdd} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vss dir=inout }
L 7 130 30 150 30 {}
T {vss} 125 26 0 1 0.2 0.2 {}
