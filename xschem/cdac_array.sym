v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @@top_p @@top_n @@bot_p[9] @@bot_p[8] @@bot_p[7] @@bot_p[6] @@bot_p[5] @@bot_p[4] @@bot_p[3] @@bot_p[2] @@bot_p[1] @@bot_p[0] @@bot_n[9] @@bot_n[8] @@bot_n[7] @@bot_n[6] @@bot_n[5] @@bot_n[4] @@bot_n[3] @@bot_n[2] @@bot_n[1] @@bot_n[0] @@vss cdac_array"
template="name=x1 "
extra=""}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -242 0 0 0.2 0.2 {}
L 4 -130 -230 130 -230 {}
L 4 -130 230 130 230 {}
L 4 -130 -230 -130 230 {}
L 4 130 -230 130 230 {}
B 5 147.5 -222.5 152.5 -217.5 {name=top_p dir=inout }
L 7 130 -220 150 -220 {}
T {top_p} 125 -224 0 1 0.2 0.2 {}
B 5 147.5 -202.5 152.5 -197.5 {name=top_n dir=inout }
L 7 130 -200 150 -200 {}
T {top_n} 125 -204 0 1 0.2 0.2 {}
B 5 147.5 -182.5 152.5 -177.5 {name=bot_p[9] dir=inout }
L 7 130 -180 150 -180 {}
T {bot_p[9]} 125 -184 0 1 0.2 0.2 {}
B 5 147.5 -162.5 152.5 -157.5 {name=bot_p[8] dir=inout }
L 7 130 -160 150 -160 {}
T {bot_p[8]} 125 -164 0 1 0.2 0.2 {}
B 5 147.5 -142.5 152.5 -137.5 {name=bot_p[7] dir=inout }
L 7 130 -140 150 -140 {}
T {bot_p[7]} 125 -144 0 1 0.2 0.2 {}
B 5 147.5 -122.5 152.5 -117.5 {name=bot_p[6] dir=inout }
L 7 130 -120 150 -120 {}
T {bot_p[6]} 125 -124 0 1 0.2 0.2 {}
B 5 147.5 -102.5 152.5 -97.5 {name=bot_p[5] dir=inout }
L 7 130 -100 150 -100 {}
T {bot_p[5]} 125 -104 0 1 0.2 0.2 {}
B 5 147.5 -82.5 152.5 -77.5 {name=bot_p[4] dir=inout }
L 7 130 -80 150 -80 {}
T {bot_p[4]} 125 -84 0 1 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=bot_p[3] dir=inout }
L 7 130 -60 150 -60 {}
T {bot_p[3]} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=bot_p[2] dir=inout }
L 7 130 -40 150 -40 {}
T {bot_p[2]} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=bot_p[1] dir=inout }
L 7 130 -20 150 -20 {}
T {bot_p[1]} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=bot_p[0] dir=inout }
L 7 130 0 150 0 {}
T {bot_p[0]} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=bot_n[9] dir=inout }
L 7 130 20 150 20 {}
T {bot_n[9]} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=bot_n[8] dir=inout }
L 7 130 40 150 40 {}
T {bot_n[8]} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=bot_n[7] dir=inout }
L 7 130 60 150 60 {}
T {bot_n[7]} 125 56 0 1 0.2 0.2 {}
B 5 147.5 77.5 152.5 82.5 {name=bot_n[6] dir=inout }
L 7 130 80 150 80 {}
T {bot_n[6]} 125 76 0 1 0.2 0.2 {}
B 5 147.5 97.5 152.5 102.5 {name=bot_n[5] dir=inout }
L 7 130 100 150 100 {}
T {bot_n[5]} 125 96 0 1 0.2 0.2 {}
B 5 147.5 117.5 152.5 122.5 {name=bot_n[4] dir=inout }
L 7 130 120 150 120 {}
T {bot_n[4]} 125 116 0 1 0.2 0.2 {}
B 5 147.5 137.5 152.5 142.5 {name=bot_n[3] dir=inout }
L 7 130 140 150 140 {}
T {bot_n[3]} 125 136 0 1 0.2 0.2 {}
B 5 147.5 157.5 152.5 162.5 {name=bot_n[2] dir=inout }
L 7 130 160 150 160 {}
T {bot_n[2]} 125 156 0 1 0.2 0.2 {}
B 5 147.5 177.5 152.5 182.5 {name=bot_n[1] dir=inout }
L 7 130 180 150 180 {}
T {bot_n[1]} 125 176 0 1 0.2 0.2 {}
B 5 147.5 197.5 152.5 202.5 {name=bot_n[0] dir=inout }
L 7 130 200 150 200 {}
T {bot_n[0]} 125 196 0 1 0.2 0.2 {}
B 5 147.5 217.5 152.5 222.5 {name=vss dir=inout }
L 7 130 220 150 220 {}
T {vss} 125 216 0 1 0.2 0.2 {}
