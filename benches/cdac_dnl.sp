* cdac_dnl: charge of every bit into the top plates held at the common mode
.include ../build/netlists/cdac_array.spice
.include ../build/netlists/dac_driver.spice

* every decision of a conversion is taken with both top plates at the common
* mode, so the weights are the charges that each bit moves into top plates held
* there; the sources below are the instrument, not part of the converter
vhold_p top_p 0 0.8
vhold_n top_n 0 0.8

vref_src vref_src 0 {vref}
rref vref_src vref 20

* every bit in turn leaves the mid code for 40 ns on both sides
vdp9 dp9_src 0 pulse(0 {vdd} 400n 1n 1n 39n 10u)
rdp9 dp9_src dp9 50
vdp8 dp8_src 0 pulse({vdd} 0 480n 1n 1n 39n 10u)
rdp8 dp8_src dp8 50
vdp7 dp7_src 0 pulse({vdd} 0 560n 1n 1n 39n 10u)
rdp7 dp7_src dp7 50
vdp6 dp6_src 0 pulse({vdd} 0 640n 1n 1n 39n 10u)
rdp6 dp6_src dp6 50
vdp5 dp5_src 0 pulse({vdd} 0 720n 1n 1n 39n 10u)
rdp5 dp5_src dp5 50
vdp4 dp4_src 0 pulse({vdd} 0 800n 1n 1n 39n 10u)
rdp4 dp4_src dp4 50
vdp3 dp3_src 0 pulse({vdd} 0 880n 1n 1n 39n 10u)
rdp3 dp3_src dp3 50
vdp2 dp2_src 0 pulse({vdd} 0 960n 1n 1n 39n 10u)
rdp2 dp2_src dp2 50
vdp1 dp1_src 0 pulse({vdd} 0 1040n 1n 1n 39n 10u)
rdp1 dp1_src dp1 50
vdp0 dp0_src 0 pulse({vdd} 0 1120n 1n 1n 39n 10u)
rdp0 dp0_src dp0 50
vdn9 dn9_src 0 pulse({vdd} 0 400n 1n 1n 39n 10u)
rdn9 dn9_src dn9 50
vdn8 dn8_src 0 pulse(0 {vdd} 480n 1n 1n 39n 10u)
rdn8 dn8_src dn8 50
vdn7 dn7_src 0 pulse(0 {vdd} 560n 1n 1n 39n 10u)
rdn7 dn7_src dn7 50
vdn6 dn6_src 0 pulse(0 {vdd} 640n 1n 1n 39n 10u)
rdn6 dn6_src dn6 50
vdn5 dn5_src 0 pulse(0 {vdd} 720n 1n 1n 39n 10u)
rdn5 dn5_src dn5 50
vdn4 dn4_src 0 pulse(0 {vdd} 800n 1n 1n 39n 10u)
rdn4 dn4_src dn4 50
vdn3 dn3_src 0 pulse(0 {vdd} 880n 1n 1n 39n 10u)
rdn3 dn3_src dn3 50
vdn2 dn2_src 0 pulse(0 {vdd} 960n 1n 1n 39n 10u)
rdn2 dn2_src dn2 50
vdn1 dn1_src 0 pulse(0 {vdd} 1040n 1n 1n 39n 10u)
rdn1 dn1_src dn1 50
vdn0 dn0_src 0 pulse(0 {vdd} 1120n 1n 1n 39n 10u)
rdn0 dn0_src dn0 50

xarray top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac_array
xdriver_p dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 vref 0 dac_driver
xdriver_n dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 vref 0 dac_driver

.option klu
.tran 0.5n 1.2u 0 2n
.save i(vhold_p) i(vhold_n)

.control
run
meas tran qp9 integ i(vhold_p) from=398n to=436n
meas tran qn9 integ i(vhold_n) from=398n to=436n
meas tran qp8 integ i(vhold_p) from=478n to=516n
meas tran qn8 integ i(vhold_n) from=478n to=516n
meas tran qp7 integ i(vhold_p) from=558n to=596n
meas tran qn7 integ i(vhold_n) from=558n to=596n
meas tran qp6 integ i(vhold_p) from=638n to=676n
meas tran qn6 integ i(vhold_n) from=638n to=676n
meas tran qp5 integ i(vhold_p) from=718n to=756n
meas tran qn5 integ i(vhold_n) from=718n to=756n
meas tran qp4 integ i(vhold_p) from=798n to=836n
meas tran qn4 integ i(vhold_n) from=798n to=836n
meas tran qp3 integ i(vhold_p) from=878n to=916n
meas tran qn3 integ i(vhold_n) from=878n to=916n
meas tran qp2 integ i(vhold_p) from=958n to=996n
meas tran qn2 integ i(vhold_n) from=958n to=996n
meas tran qp1 integ i(vhold_p) from=1038n to=1076n
meas tran qn1 integ i(vhold_n) from=1038n to=1076n
meas tran qp0 integ i(vhold_p) from=1118n to=1156n
meas tran qn0 integ i(vhold_n) from=1118n to=1156n
* weights in fC
let w9 = (abs(qp9) + abs(qn9)) * 1e15
let w8 = (abs(qp8) + abs(qn8)) * 1e15
let w7 = (abs(qp7) + abs(qn7)) * 1e15
let w6 = (abs(qp6) + abs(qn6)) * 1e15
let w5 = (abs(qp5) + abs(qn5)) * 1e15
let w4 = (abs(qp4) + abs(qn4)) * 1e15
let w3 = (abs(qp3) + abs(qn3)) * 1e15
let w2 = (abs(qp2) + abs(qn2)) * 1e15
let w1 = (abs(qp1) + abs(qn1)) * 1e15
let w0 = (abs(qp0) + abs(qn0)) * 1e15
echo "w9 = $&w9"
echo "w8 = $&w8"
echo "w7 = $&w7"
echo "w6 = $&w6"
echo "w5 = $&w5"
echo "w4 = $&w4"
echo "w3 = $&w3"
echo "w2 = $&w2"
echo "w1 = $&w1"
echo "w0 = $&w0"
.endc
.end
