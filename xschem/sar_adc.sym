v {xschem version=3.4.7 file_version=1.2}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1 "
extra=""}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 135 -82 0 0 0.2 0.2 {}
L 4 -130 -70 130 -70 {}
L 4 -130 70 130 70 {}
L 4 -130 -70 -130 70 {}
L 4 130 -70 130 70 {}
B 5 -152.5 -62.5 -147.5 -57.5 {name=vinp dir=in }
L 4 -150 -60 -130 -60 {}
T {vinp} -125 -64 0 0 0.2 0.2 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=vinn dir=in }
L 4 -150 -40 -130 -40 {}
T {vinn} -125 -44 0 0 0.2 0.2 {}
B 5 147.5 -62.5 152.5 -57.5 {name=vref dir=inout }
L 7 130 -60 150 -60 {}
T {vref} 125 -64 0 1 0.2 0.2 {}
B 5 147.5 -42.5 152.5 -37.5 {name=vdda dir=inout }
L 7 130 -40 150 -40 {}
T {vdda} 125 -44 0 1 0.2 0.2 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vssa dir=inout }
L 7 130 -20 150 -20 {}
T {vssa} 125 -24 0 1 0.2 0.2 {}
B 5 147.5 -2.5 152.5 2.5 {name=vddd dir=inout }
L 7 130 0 150 0 {}
T {vddd} 125 -4 0 1 0.2 0.2 {}
B 5 147.5 17.5 152.5 22.5 {name=vssd dir=inout }
L 7 130 20 150 20 {}
T {vssd} 125 16 0 1 0.2 0.2 {}
B 5 -152.5 -22.5 -147.5 -17.5 {name=clk dir=in }
L 4 -150 -20 -130 -20 {}
T {clk} -125 -24 0 0 0.2 0.2 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=start dir=in }
L 4 -150 0 -130 0 {}
T {start} -125 -4 0 0 0.2 0.2 {}
B 5 -152.5 17.5 -147.5 22.5 {name=rst_n dir=in }
L 4 -150 20 -130 20 {}
T {rst_n} -125 16 0 0 0.2 0.2 {}
B 5 -152.5 37.5 -147.5 42.5 {name=pd dir=in }
L 4 -150 40 -130 40 {}
T {pd} -125 36 0 0 0.2 0.2 {}
B 5 147.5 37.5 152.5 42.5 {name=data[9:0] dir=out }
L 4 130 40 150 40 {}
T {data[9:0]} 125 36 0 1 0.2 0.2 {}
B 5 147.5 57.5 152.5 62.5 {name=done dir=out }
L 4 130 60 150 60 {}
T {done} 125 56 0 1 0.2 0.2 {}
