v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @@in[9] @@in[8] @@in[7] @@in[6] @@in[5] @@in[4] @@in[3] @@in[2] @@in[1] @@in[0] @@bot[9] @@bot[8] @@bot[7] @@bot[6] @@bot[5] @@bot[4] @@bot[3] @@bot[2] @@bot[1] @@bot[0] @@vref @@vss dac_driver"
template="name=x1 "
extra=""}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -42 0 0 0.2 0.2 {}
L 4 -130 -30 130 -30 {}
L 4 -130 30 130 30 {}
L 4 -130 -30 -130 30 {}
L 4 130 -30 130 30 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=in[9:0] dir=in }
L 4 -150 -20 -130 -20 {}
T {in[9:0]} -125 -24 0 0 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=bot[9:0] dir=out }
L 4 130 -20 150 -20 {}
T {bot[9:0]} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vref dir=inout }
L 7 130 0 150 0 {}
T {vref} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout }
L 7 130 20 150 20 {}
T {vss} 125 16 0 1 0.2 0.2 {}
