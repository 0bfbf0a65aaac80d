v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @@in[9] @@in[8] @@in[7] @@in[6] @@in[5] @@in[4] @@in[3] @@in[2] @@in[1] @@in[0] @@bot[9] @@bot[8] @@bot[7] @@bot[6] @@bot[5] @@bot[4] @@bot[3] @@bot[2] @@bot[1] @@bot[0] @@vref @@vss dac_driver"
template="name=x1 "
extra=""}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -132 0 0 0.2 0.2 {}
L 4 -130 -120 130 -120 {}
L 4 -130 120 130 120 {}
L 4 -130 -120 -130 120 {}
L 4 130 -120 130 120 {}
B 5 -152.5 -112.5 -147.5 -107.5 {name=in[9] dir=in }
L 4 -150 -110 -130 -110 {}
T {in[9]} -125 -114 0 0 0.2 0.2 {}
B 5 -152.5 -92.5 -147.5 -87.5 {name=in[8] dir=in }
L 4 -150 -90 -130 -90 {}
T {in[8]} -125 -94 0 0 0.2 0.2 {}
B 5 -152.5 -72.5 -147.5 -67.5 {name=in[7] dir=in }
L 4 -150 -70 -130 -70 {}
T {in[7]} -125 -74 0 0 0.2 0.2 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=in[6] dir=in }
L 4 -150 -50 -130 -50 {}
T {in[6]} -125 -54 0 0 0.2 0.2 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=in[5] dir=in }
L 4 -150 -30 -130 -30 {}
T {in[5]} -125 -34 0 0 0.2 0.2 {}
B 5 -152.5 -12.5 -147.5 -7.5 {name=in[4] dir=in }
L 4 -150 -10 -130 -10 {}
T {in[4]} -125 -14 0 0 0.2 0.2 {}
B 5 -152.5 7.5 -147.5 12.5 {name=in[3] dir=in }
L 4 -150 10 -130 10 {}
T {in[3]} -125 6 0 0 0.2 0.2 {}
B 5 -152.5 27.5 -147.5 32.5 {name=in[2] dir=in }
L 4 -150 30 -130 30 {}
T {in[2]} -125 26 0 0 0.2 0.2 {}
B 5 -152.5 47.5 -147.5 52.5 {name=in[1] dir=in }
L 4 -150 50 -130 50 {}
T {in[1]} -125 46 0 0 0.2 0.2 {}
B 5 -152.5 67.5 -147.5 72.5 {name=in[0] dir=in }
L 4 -150 70 -130 70 {}
T {in[0]} -125 66 0 0 0.2 0.2 {}
B 5 147.5 -112.5 152.5 -107.5 {name=bot[9] dir=out }
L 4 130 -110 150 -110 {}
T {bot[9]} 125 -114 0 1 0.2 0.2 {}
B 5 147.5 -92.5 152.5 -87.5 {name=bot[8] dir=out }
L 4 130 -90 150 -90 {}
T {bot[8]} 125 -94 0 1 0.2 0.2 {}
B 5 147.5 -72.5 152.5 -67.5 {name=bot[7] dir=out }
L 4 130 -70 150 -70 {}
T {bot[7]} 125 -74 0 1 0.2 0.2 {}
B 5 147.5 -52.5 152.5 -47.5 {name=bot[6] dir=out }
L 4 130 -50 150 -50 {}
T {bot[6]} 125 -54 0 1 0.2 0.2 {}
B 5 147.5 -32.5 152.5 -27.5 {name=bot[5] dir=out }
L 4 130 -30 150 -30 {}
T {bot[5]} 125 -34 0 1 0.2 0.2 {}
B 5 147.5 -12.5 152.5 -7.5 {name=bot[4] dir=out }
L 4 130 -10 150 -10 {}
T {bot[4]} 125 -14 0 1 0.2 0.2 {}
B 5 147.5 7.5 152.5 12.5 {name=bot[3] dir=out }
L 4 130 10 150 10 {}
T {bot[3]} 125 6 0 1 0.2 0.2 {}
B 5 147.5 27.5 152.5 32.5 {name=bot[2] dir=out }
L 4 130 30 150 30 {}
T {bot[2]} 125 26 0 1 0.2 0.2 {}
B 5 147.5 47.5 152.5 52.5 {name=bot[1] dir=out }
L 4 130 50 150 50 {}
T {bot[1]} 125 46 0 1 0.2 0.2 {}
B 5 147.5 67.5 152.5 72.5 {name=bot[0] dir=out }
L 4 130 70 150 70 {}
T {bot[0]} 125 66 0 1 0.2 0.2 {}
B 5 147.5 87.5 152.5 92.5 {name=vref dir=inout }
L 7 130 90 150 90 {}
T {vref} 125 86 0 1 0.2 0.2 {}
B 5 147.5 107.5 152.5 112.5 {name=vss dir=inout }
L 7 130 110 150 110 {}
T {vss} 125 106 0 1 0.2 0.2 {}
