v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @@inp @@inn @@outp @@outn @@ibias @@sample @@rejoin @@tail_on @@pd @@vdd @@vss preamp"
template="name=x1 "
extra=""}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -72 0 0 0.2 0.2 {}
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=inp dir=in }
L 4 -150 -50 -130 -50 {}
T {inp} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=inn dir=in }
L 4 -150 -30 -130 -30 {}
T {inn} -125 -34 0 0 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=outp dir=out }
L 4 130 -50 150 -50 {}
T {outp} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=outn dir=out }
L 4 130 -30 150 -30 {}
T {outn} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=ibias dir=inout }
L 7 130 -10 150 -10 {}
T {ibias} 125 -14 0 1 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=sample dir=in }
L 4 -150 -10 -130 -10 {}
T {sample} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=rejoin dir=in }
L 4 -150 10 -130 10 {}
T {rejoin} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=tail_on dir=in }
L 4 -150 30 -130 30 {}
T {tail_on} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=pd dir=in }
L 4 -150 50 -130 50 {}
T {pd} -125 46 0 0 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=vdd dir=inout }
L 7 130 10 150 10 {}
T {vdd} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=vss dir=inout }
L 7 130 30 150 30 {}
T {vss} 125 26 0 1 0.2 0.2 {}
