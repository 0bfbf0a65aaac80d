* bias_gen start-up from power-down release and from a supply ramp
.include build/netlists/bias_gen.spice

* power-down release: pd falls at 1 us
vdd_a vdd_a 0 {vdd}
vpd pd_src 0 pwl 0 {vdd} 1u {vdd} 1.001u 0
rpd pd_src pd 100
xrelease ibias_a pd vdd_a 0 bias_gen
vsense_a ibias_a load_a 0
xload_a load_a load_a 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* supply ramp from zero with pd low
vdd_b vdd_b 0 pwl 0 0 0.2u {vdd}
vpd_b pd_low 0 0
rpd_b pd_low pd_b 100
xramp ibias_b pd_b vdd_b 0 bias_gen
vsense_b ibias_b load_b 0
xload_b load_b load_b 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option klu method=gear
.save i(vsense_a) i(vsense_b) i(vdd_a) v(load_a) v(load_b)
.tran 2n 6u

.control
run
meas tran final_a avg i(vsense_a) from=5.5u to=6u
meas tran final_b avg i(vsense_b) from=5.5u to=6u
meas tran pd_current avg i(vdd_a) from=0.5u to=0.95u
meas tran load_v find v(load_a) at=6u
let error_a = abs(i(vsense_a) / final_a - 1)
let error_b = abs(i(vsense_b) / final_b - 1)
meas tran last_a when error_a=0.01 cross=last
meas tran last_b when error_b=0.01 cross=last
let release_settle_us = (last_a - 1u) * 1e6
let ramp_settle_us = last_b * 1e6
let settle_us = max(release_settle_us, ramp_settle_us)
let ibias_ua = final_a * 1e6
let ibias_ramp_ua = final_b * 1e6
let pd_current_ua = -pd_current * 1e6
let load_node_v = load_v
print release_settle_us ramp_settle_us settle_us ibias_ua ibias_ramp_ua pd_current_ua load_node_v
.endc
.end
