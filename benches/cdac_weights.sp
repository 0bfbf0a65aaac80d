* cdac_weights: signed bit weights of the drawn array alone, from its extracted netlist

* the preamplifier is left off the top plates: at balance its input holds a
* fixed charge and only scales every weight alike. Both top plates are held at
* the common mode through 1 Tohm, which droops them by less than 1 uV over the
* run, and every bottom plate is switched from the 1.6 V reference through its
* 20 ohm with 1 ns edges
vcm cm 0 0.8
rhold_p cm top_p 1T
rhold_n cm top_n 1T

* bit k: bot_p[k] rises and bot_n[k] falls for 40 ns, so every weight is positive
vp9 sp9 0 pulse(0 {vref} 100n 1n 1n 39n 10u)
rp9 sp9 bp9 20
vn9 sn9 0 pulse({vref} 0 100n 1n 1n 39n 10u)
rn9 sn9 bn9 20
vp8 sp8 0 pulse(0 {vref} 180n 1n 1n 39n 10u)
rp8 sp8 bp8 20
vn8 sn8 0 pulse({vref} 0 180n 1n 1n 39n 10u)
rn8 sn8 bn8 20
vp7 sp7 0 pulse(0 {vref} 260n 1n 1n 39n 10u)
rp7 sp7 bp7 20
vn7 sn7 0 pulse({vref} 0 260n 1n 1n 39n 10u)
rn7 sn7 bn7 20
vp6 sp6 0 pulse(0 {vref} 340n 1n 1n 39n 10u)
rp6 sp6 bp6 20
vn6 sn6 0 pulse({vref} 0 340n 1n 1n 39n 10u)
rn6 sn6 bn6 20
vp5 sp5 0 pulse(0 {vref} 420n 1n 1n 39n 10u)
rp5 sp5 bp5 20
vn5 sn5 0 pulse({vref} 0 420n 1n 1n 39n 10u)
rn5 sn5 bn5 20
vp4 sp4 0 pulse(0 {vref} 500n 1n 1n 39n 10u)
rp4 sp4 bp4 20
vn4 sn4 0 pulse({vref} 0 500n 1n 1n 39n 10u)
rn4 sn4 bn4 20
vp3 sp3 0 pulse(0 {vref} 580n 1n 1n 39n 10u)
rp3 sp3 bp3 20
vn3 sn3 0 pulse({vref} 0 580n 1n 1n 39n 10u)
rn3 sn3 bn3 20
vp2 sp2 0 pulse(0 {vref} 660n 1n 1n 39n 10u)
rp2 sp2 bp2 20
vn2 sn2 0 pulse({vref} 0 660n 1n 1n 39n 10u)
rn2 sn2 bn2 20
vp1 sp1 0 pulse(0 {vref} 740n 1n 1n 39n 10u)
rp1 sp1 bp1 20
vn1 sn1 0 pulse({vref} 0 740n 1n 1n 39n 10u)
rn1 sn1 bn1 20
vp0 sp0 0 pulse(0 {vref} 820n 1n 1n 39n 10u)
rp0 sp0 bp0 20
vn0 sn0 0 pulse({vref} 0 820n 1n 1n 39n 10u)
rn0 sn0 bn0 20

xarray top_p top_n bp9 bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bn9 bn8 bn7 bn6 bn5 bn4 bn3 bn2 bn1 bn0 0 cdac_array

* 1 Tohm from every node gives the floating section nodes an operating point;
* the tight tolerances keep the integration error of a step under 1 uV
.option rshunt=1e12 reltol=1e-6 vntol=1e-9 abstol=1e-15 chgtol=1e-18
.tran 0.2n 920n 0 1n
.save v(top_p) v(top_n)

.control
set num_threads=1
run
let top_diff = v(top_p) - v(top_n)
meas tran before9 find top_diff at=98n
meas tran after9 find top_diff at=136n
meas tran before8 find top_diff at=178n
meas tran after8 find top_diff at=216n
meas tran before7 find top_diff at=258n
meas tran after7 find top_diff at=296n
meas tran before6 find top_diff at=338n
meas tran after6 find top_diff at=376n
meas tran before5 find top_diff at=418n
meas tran after5 find top_diff at=456n
meas tran before4 find top_diff at=498n
meas tran after4 find top_diff at=536n
meas tran before3 find top_diff at=578n
meas tran after3 find top_diff at=616n
meas tran before2 find top_diff at=658n
meas tran after2 find top_diff at=696n
meas tran before1 find top_diff at=738n
meas tran after1 find top_diff at=776n
meas tran before0 find top_diff at=818n
meas tran after0 find top_diff at=856n
* signed weights in mV
let w9 = (after9 - before9) * 1e3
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
