* bootstrap_switch alone: on-resistance into the array's top plate
.include build/netlists/bootstrap_switch.spice

vsupply vdd 0 {vdd}
vin in_src 0 pwl 0 0 1u 0 9u 1.6 9.5u 1.6
rin in_src vin 100
vsample sample_src 0 pwl 0 0 0.5u 0 0.501u {vdd}
rsample sample_src sample 50
vsample_b sample_b_src 0 pwl 0 {vdd} 0.5u {vdd} 0.501u 0
rsample_b sample_b_src sample_b 50
vrejoin rejoin_src 0 pwl 0 {vdd} 0.45u {vdd} 0.451u 0
rrejoin rejoin_src rejoin 50
xswitch vin top sample sample_b rejoin pwell vdd 0 bootstrap_switch
xarray top 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* isolated p-well to deep n-well, sized from the drawn window of 2.95 x 5.38 um
dwell pwell vdd pwell_dnw area=15.87e-12 pj=16.66e-6
.model pwell_dnw d cj=3.83e-4 mj=0.34 vj=0.588 cjsw=3.6e-10 mjsw=0.234 vjsw=0.535 is=1.47e-5 jsw=7.41e-12 n=1.08

* 50 uA through the switch while vin ramps at 0.2 V/us, so the array's own current stays under 0.4 %
itest 0 top pwl 0 0 0.8u 0 0.81u 50u
bron ron 0 v = (v(top) - v(vin)) / 50u

.option klu method=gear
.save v(ron)
.tran 1n 9.5u 0 10n

.control
run
meas tran ron_max max v(ron) from=1u to=9u
meas tran ron_at_0v find v(ron) at=1u
meas tran ron_at_1v6 find v(ron) at=9u
.endc
.end
