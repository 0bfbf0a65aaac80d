* power: whole converter at 1 MS/s, analog and logic supplies apart
* the whole command signoff sim ... power --corner ss_cold took 5.8 minutes on one
* thread, with three other benches on the machine (2026-12-24)
.include ../spice/sar_adc.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 20

* input at 30 % of full scale, differential
vinp_src vinp_src 0 1.04
vinn_src vinn_src 0 0.56
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* 16 MHz clock, a start every 16 cycles
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
vstart start_src 0 pulse(0 {vdd} 484.875n 1n 1n 30.25n 1u)
rstart start_src start 50
vrst rst_src 0 pwl(0 0 62.5n 0 63.5n {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 0
rpd pd_src pd 50

xadc vinp vinn vref vdda 0 vddd 0 clk start rst_n pd d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done sar_adc
cload9 d9 0 5f
cload8 d8 0 5f
cload7 d7 0 5f
cload6 d6 0 5f
cload5 d5 0 5f
cload4 d4 0 5f
cload3 d3 0 5f
cload2 d2 0 5f
cload1 d1 0 5f
cload0 d0 0 5f
cdone done 0 5f

* 1 Tohm from every node gives the floating section nodes of the array an operating point
.option klu rshunt=1e12 method=gear trtol=1
.tran 0.5n 3.5u 0 0.5n
.save i(vdda) i(vddd) i(vref_src) v(done) v(clk) v(xadc.rejoin) v(xadc.latch_clk) v(xadc.sample) v(xadc.sample_b)

* measures are made inside .control, because a .meas card makes batch ngspice run the transient twice
.control
set num_threads=1
run
let supply = @vdda[dc]
let half = supply / 2
let tenth = supply / 10

* two whole conversions, from the second start on
meas tran ianalog avg i(vdda) from=1.5u to=3.5u
meas tran iref avg i(vref_src) from=1.5u to=3.5u
meas tran ilogic avg i(vddd) from=1.5u to=3.5u
meas tran conversions_done integ v(done) from=1.5u to=3.5u
let analog_power_mw = -(ianalog * supply + iref * @vref_src[dc]) * 1e3
let logic_power_mw = -ilogic * supply * 1e3
let done_pulses = conversions_done / (supply * 62.5n)
print analog_power_mw logic_power_mw done_pulses

* clock edges 5 and 15, on which rejoin and done rise
meas tran rejoin_1 when v(xadc.rejoin)=half rise=1 from=1.5u to=3.5u
meas tran rejoin_2 when v(xadc.rejoin)=half rise=2 from=1.5u to=3.5u
meas tran done_1 when v(done)=half rise=1 from=1.5u to=3.5u
meas tran done_2 when v(done)=half rise=2 from=1.5u to=3.5u
let search5_1 = rejoin_1 - 31.25n
let search5_2 = rejoin_2 - 31.25n
let search15_1 = done_1 - 31.25n
let search15_2 = done_2 - 31.25n
meas tran edge5_1 when v(clk)=half rise=1 from=search5_1 to=rejoin_1
meas tran edge5_2 when v(clk)=half rise=1 from=search5_2 to=rejoin_2
meas tran edge15_1 when v(clk)=half rise=1 from=search15_1 to=done_1
meas tran edge15_2 when v(clk)=half rise=1 from=search15_2 to=done_2

* latch_clk runt on edge 5
let from5_1 = edge5_1 - 2n
let from5_2 = edge5_2 - 2n
let to5_1 = edge5_1 + 10n
let to5_2 = edge5_2 + 10n
meas tran runt5_1 max v(xadc.latch_clk) from=from5_1 to=to5_1
meas tran runt5_2 max v(xadc.latch_clk) from=from5_2 to=to5_2

* latch_clk runt on edge 15. the peak is read from where latch_clk, having fallen through a tenth
* of vdd, stops falling, so that the samples on its own falling edge do not count as a runt
let from15_1 = edge15_1 - 2n
let from15_2 = edge15_2 - 2n
let to15_1 = edge15_1 + 10n
let to15_2 = edge15_2 + 10n
meas tran latch_low_1 when v(xadc.latch_clk)=tenth fall=1 from=from15_1 to=to15_1
meas tran latch_low_2 when v(xadc.latch_clk)=tenth fall=1 from=from15_2 to=to15_2
let count = length(time)
let latch = v(xadc.latch_clk)
let drop = latch[0,$&count - 2] - latch[1,$&count - 1]
let earlier = time[0,$&count - 2]
let turn_1 = earlier + 1 * ((drop gt 0) + (earlier lt latch_low_1))
let turn_2 = earlier + 1 * ((drop gt 0) + (earlier lt latch_low_2))
let bottom_1 = min(vecmin(turn_1), to15_1 - 1n)
let bottom_2 = min(vecmin(turn_2), to15_2 - 1n)
meas tran runt15_1 max v(xadc.latch_clk) from=bottom_1 to=to15_1
meas tran runt15_2 max v(xadc.latch_clk) from=bottom_2 to=to15_2

let latch_clk_runt_edge5_frac = max(runt5_1, runt5_2) / supply
let latch_clk_runt_edge15_frac = max(runt15_1, runt15_2) / supply
let latch_clk_runt_frac = max(latch_clk_runt_edge5_frac, latch_clk_runt_edge15_frac)
print latch_clk_runt_edge5_frac latch_clk_runt_edge15_frac latch_clk_runt_frac

* sample against sample_b on falling edge 4, which ends tracking
let edge4_1 = edge5_1 - 62.5n
let edge4_2 = edge5_2 - 62.5n
meas tran sample_fall_1 when v(xadc.sample)=half fall=1 from=edge4_1 to=edge5_1
meas tran sample_fall_2 when v(xadc.sample)=half fall=1 from=edge4_2 to=edge5_2
meas tran sample_b_rise_1 when v(xadc.sample_b)=half rise=1 from=edge4_1 to=edge5_1
meas tran sample_b_rise_2 when v(xadc.sample_b)=half rise=1 from=edge4_2 to=edge5_2
let sample_order_1_ns = (sample_b_rise_1 - sample_fall_1) * 1e9
let sample_order_2_ns = (sample_b_rise_2 - sample_fall_2) * 1e9
let sample_order_ns = min(sample_order_1_ns, sample_order_2_ns)
print sample_order_1_ns sample_order_2_ns sample_order_ns
.endc
.end
