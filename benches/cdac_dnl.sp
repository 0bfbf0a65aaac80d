* cdac_dnl: bit weights of the array alone, driven by its own drivers
.include ../build/netlists/cdac_array.spice
.include ../build/netlists/dac_driver.spice

* every decision of a conversion is taken with both top plates at the common
* mode, where the voltage-dependent capacitance of the switches and the
* preamplifier holds a fixed charge, so it is left out and the top plates carry
* only the array's own linear capacitance; 1 Tohm sets their level for the
* operating point and droops them by less than 1 uV over the run
vcm cm 0 0.8
rhold_p cm top_p 1T
rhold_n cm top_n 1T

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

* 1 Tohm from every node gives the floating section nodes of the array an operating point
.option klu rshunt=1e12
.tran 0.5n 1.2u 0 2n
.save v(top_p) v(top_n)

.control
set num_threads=1
run
let top_diff = v(top_p) - v(top_n)
meas tran before9 find top_diff at=398n
meas tran after9 find top_diff at=436n
meas tran before8 find top_diff at=478n
meas tran after8 find top_diff at=516n
meas tran before7 find top_diff at=558n
meas tran after7 find top_diff at=596n
meas tran before6 find top_diff at=638n
meas tran after6 find top_diff at=676n
meas tran before5 find top_diff at=718n
meas tran after5 find top_diff at=756n
meas tran before4 find top_diff at=798n
meas tran after4 find top_diff at=836n
meas tran before3 find top_diff at=878n
meas tran after3 find top_diff at=916n
meas tran before2 find top_diff at=958n
meas tran after2 find top_diff at=996n
meas tran before1 find top_diff at=1038n
meas tran after1 find top_diff at=1076n
meas tran before0 find top_diff at=1118n
meas tran after0 find top_diff at=1156n
* signed weights in mV per unit of code: bit 9 leaves the mid code downwards and
* every other bit upwards, so a correct array gives ten positive weights and a
* bottom plate on the wrong side gives a negative one
let w9 = (before9 - after9) * 1e3
let w8 = (after8 - before8) * 1e3
let w7 = (after7 - before7) * 1e3
let w6 = (after6 - before6) * 1e3
let w5 = (after5 - before5) * 1e3
let w4 = (after4 - before4) * 1e3
let w3 = (after3 - before3) * 1e3
let w2 = (after2 - before2) * 1e3
let w1 = (after1 - before1) * 1e3
let w0 = (after0 - before0) * 1e3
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
