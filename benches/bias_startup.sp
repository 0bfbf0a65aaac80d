* bias_gen start-up from power-down release and from a supply ramp
* each generator drives the preamplifier's mirror: the 15/1 um diode, the 60/1 um tail on its
* gate (about 0.7 pF) and the preamplifier's pd clamp. The tail's drain is held at 0.35 V,
* which keeps it in saturation as in the preamplifier, and its current comes from that
* source rather than from the generator's supply
.include build/netlists/bias_gen.spice

* power-down release: pd falls at 1 us
vdd_a vdd_a 0 {vdd}
vpd pd_src 0 pwl 0 {vdd} 1u {vdd} 1.001u 0
rpd pd_src pd 100
xrelease ibias_a pd vdd_a 0 bias_gen
vsense_a ibias_a load_a 0
xdiode_a load_a load_a 0 0 sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail_a tail_a load_a 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xclamp_a load_a pd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtail_a tail_a 0 0.35

* supply ramp from zero with pd low, settling timed from the start of the ramp
vdd_b vdd_b 0 pwl 0 0 0.2u {vdd}
vpd_b pd_low 0 0
rpd_b pd_low pd_b 100
xramp ibias_b pd_b vdd_b 0 bias_gen
vsense_b ibias_b load_b 0
xdiode_b load_b load_b 0 0 sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail_b tail_b load_b 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xclamp_b load_b pd_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtail_b tail_b 0 0.35

* slow supply ramp over 5 us with pd low
vdd_c vdd_c 0 pwl 0 0 5u {vdd}
vpd_c pd_low_c 0 0
rpd_c pd_low_c pd_c 100
xslow ibias_c pd_c vdd_c 0 bias_gen
vsense_c ibias_c load_c 0
xdiode_c load_c load_c 0 0 sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xtail_c tail_c load_c 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xclamp_c load_c pd_c 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vtail_c tail_c 0 0.35

* gear integration: the trapezoidal rule leaves a false 3 % tail of about 1 us on the diode load after the pd edge at ff_hot
.option klu method=gear
.save i(vsense_a) i(vsense_b) i(vsense_c) i(vdd_a) v(vdd_a) v(load_a)
.tran 2n 8u

.control
set num_threads=1
run
meas tran final_a avg i(vsense_a) from=7.5u to=8u
meas tran final_b avg i(vsense_b) from=7.5u to=8u
meas tran final_c avg i(vsense_c) from=7.5u to=8u
meas tran pd_current avg i(vdd_a) from=0.5u to=0.95u
meas tran load_v find v(load_a) at=7.9u
meas tran supply_current avg i(vdd_a) from=7.5u to=8u
meas tran supply find v(vdd_a) at=7.9u
let error_a = abs(i(vsense_a) / final_a - 1)
let error_b = abs(i(vsense_b) / final_b - 1)
meas tran last_a when error_a=0.01 cross=last
meas tran last_b when error_b=0.01 cross=last
let release_settle_us = (last_a - 1u) * 1e6
let ramp_settle_us = last_b * 1e6
let settle_us = max(release_settle_us, ramp_settle_us)
let ibias_ua = final_a * 1e6
let ibias_ramp_ua = final_b * 1e6
let ibias_slow_ramp_ua = final_c * 1e6
let pd_current_ua = -pd_current * 1e6
let load_node_v = load_v
let core_power_uw = (-supply_current - final_a) * supply * 1e6
let total_power_uw = -supply_current * supply * 1e6
print release_settle_us ramp_settle_us settle_us ibias_ua ibias_ramp_ua ibias_slow_ramp_ua pd_current_ua load_node_v core_power_uw total_power_uw
.endc
.end
