v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @@top_p @@top_n @@bot_p[9] @@bot_p[8] @@bot_p[7] @@bot_p[6] @@bot_p[5] @@bot_p[4] @@bot_p[3] @@bot_p[2] @@bot_p[1] @@bot_p[0] @@bot_n[9] @@bot_n[8] @@bot_n[7] @@bot_n[6] @@bot_n[5] @@bot_n[4] @@bot_n[3] @@bot_n[2] @@bot_n[1] @@bot_n[0] @@vss cdac_array"
template="name=x1 "
extra=""}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -62 0 0 0.2 0.2 {}
L 4 -130 -50 130 -50 {}
L 4 -130 50 130 50 {}
L 4 -130 -50 -130 50 {}
L 4 130 -50 130 50 {}
B 5 147.5 -42.5 152.5 -37.5 {name=top_p dir=inout }
L 7 130 -40 150 -40 {}
T {top_p} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=top_n dir=inout }
L 7 130 -20 150 -20 {}
T {top_n} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=bot_p[9:0] dir=inout }
L 7 130 0 150 0 {}
T {bot_p[9:0]} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=bot_n[9:0] dir=inout }
L 7 130 20 150 20 {}
T {bot_n[9:0]} 125 16 0 1 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout }
L 7 130 40 150 40 {}
T {vss} 125 36 0 1 0.2 0.2 {}
