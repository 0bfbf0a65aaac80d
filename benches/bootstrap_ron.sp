* bootstrap_switch on-resistance over the input range
.include build/netlists/bootstrap_switch.spice
.include spice/sampling_switch.spice
.include build/netlists/preamp.spice

vsupply vdd 0 {vdd}
vin in_src 0 pwl 0 0 1u 0 9u 1.6 9.5u 1.6
rin in_src vin 100
vsample sample_src 0 pwl 0 0 0.5u 0 0.501u {vdd}
rsample sample_src sample 50
vsample_b sample_b_src 0 pwl 0 {vdd} 0.5u {vdd} 0.501u 0
rsample_b sample_b_src sample_b 50
vrejoin rejoin_src 0 pwl 0 {vdd} 0.45u {vdd} 0.451u 0
rrejoin rejoin_src rejoin 50
xswitch vin top sample sample_b rejoin vdd 0 sampling_switch
xarray top 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* while tracking, the preamplifier's isolation switches are all that it puts on the plate
vpd pd_src 0 {vdd}
rpd pd_src pd 50
vother other 0 0.8
vtail tail_on 0 0
xpreamp top other out_p out_n ibias sample rejoin tail_on pd vdd 0 preamp

* 50 uA through the switch while vin ramps at 0.2 V/us, so the array's own current stays under 0.4 %
itest 0 top pwl 0 0 0.8u 0 0.81u 50u
bron ron 0 v = (v(top) - v(vin)) / 50u

.option klu method=gear
.save v(ron) v(top) v(vin)
.tran 1n 9.5u 0 10n

.control
run
meas tran ron_max max v(ron) from=1u to=9u
meas tran ron_at_0v find v(ron) at=1u
meas tran ron_at_1v6 find v(ron) at=9u
let ron_ohm = ron_max
print ron_ohm ron_at_0v ron_at_1v6
.endc
.end
