comparator operating point, preamplifier gain and settling
.include ../build/netlists/preamp.spice
.include ../build/netlists/strongarm_latch.spice
.include ../build/netlists/bias_gen.spice
.include ../spice/comparator.spice

.param lsb = 3.125m
.param cm = 0.8

vsupply vdd 0 {vdd}
vground vss 0 0

xbias ibias pd vdd vss bias_gen

* top plates, stepped by 0.8 V differential at 20 ns to -0.5 LSB
vinp inp_src vss pwl(0 {cm+0.4} 20n {cm+0.4} 21n {cm-lsb/4}) ac 0.5
vinn inn_src vss pwl(0 {cm-0.4} 20n {cm-0.4} 21n {cm+lsb/4}) ac -0.5
rinp inp_src inp 100
rinn inn_src inn 100
ctop_p inp vss 0.75p
ctop_n inn vss 0.75p

vclk clk_src vss 0
rclk clk_src clk 50
vsample sample_src vss pwl(0 0 1 0)
rsample sample_src sample 50
vrejoin rejoin_src vss pwl(0 {vdd} 1 {vdd})
rrejoin rejoin_src rejoin 50
vcompare compare_src vss pwl(0 {vdd} 1 {vdd})
rcompare compare_src compare 50
vpd pd_src vss 0
rpd pd_src pd 50

xcomp inp inn ibias clk sample rejoin compare pd outp outn vdd vss comparator
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__inv_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__inv_1

.option klu
.control
set num_threads=1

* headroom at 0.8 V input common mode
alter vinp pwl = [ 0 0.8 1 0.8 ]
alter vinn pwl = [ 0 0.8 1 0.8 ]
op
let supply = v(vdd)
set supply_s = "$&supply"
let headroom = vector(8)
let headroom[0] = @m.xcomp.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcomp.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let headroom[1] = @m.xcomp.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcomp.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let headroom[2] = abs(@m.xcomp.xpre.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcomp.xpre.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom[3] = abs(@m.xcomp.xpre.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcomp.xpre.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom[4] = abs(@m.xcomp.xpre.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcomp.xpre.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom[5] = abs(@m.xcomp.xpre.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xcomp.xpre.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom[6] = @m.xcomp.xpre.xm7.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xpre.xm7.msky130_fd_pr__nfet_01v8[vdsat]
let headroom[7] = @m.xcomp.xpre.xm8.msky130_fd_pr__nfet_01v8[vds] - @m.xcomp.xpre.xm8.msky130_fd_pr__nfet_01v8[vdsat]
let headroom_v = vecmin(headroom)
let tail_ua = @m.xcomp.xpre.xm7.msky130_fd_pr__nfet_01v8[id] * 1e6
let ibias_v = v(ibias)
let output_cm_v = v(xcomp.mid_p)
let input_cap_ff = @m.xcomp.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg] * 1e15
let imbalance_mv = abs(v(xcomp.mid_p) - v(xcomp.mid_n)) * 1e3
set imbalance_s = "$&imbalance_mv"
print headroom_v tail_ua ibias_v output_cm_v input_cap_ff imbalance_mv

* small-signal gain, signed. Cross-coupled loads that outweigh the diodes give a negative
* gain at balance, or an operating point that has already latched at zero input, whose
* gain is then counted as negative, because only a regenerative load has such a state.
ac dec 10 1k 10g
let gain_ac = mag(v(xcomp.mid_p) - v(xcomp.mid_n))
let gain_real = real(v(xcomp.mid_p) - v(xcomp.mid_n))
let latched = $imbalance_s gt 1
let preamp_gain = gain_real[0] - latched * (gain_real[0] + abs(gain_real[0]))
let gain_magnitude = gain_ac[0]
set gain_s = "$&gain_magnitude"
meas ac bandwidth_hz when gain_ac = 'gain_magnitude/sqrt(2)'
print preamp_gain bandwidth_hz

* settling after a dac step, to 0.25 LSB at the input
alter vinp pwl = [ 0 1.2 20n 1.2 21n 0.79921875 ]
alter vinn pwl = [ 0 0.4 20n 0.4 21n 0.80078125 ]
save v(xcomp.mid_p) v(xcomp.mid_n)
tran 20p 200n
let diff = v(xcomp.mid_p) - v(xcomp.mid_n)
let settled_output_v = diff[length(diff) - 1]
let tolerance = $gain_s * 0.78125e-3
let unsettled = time * (abs(diff - settled_output_v) gt tolerance)
let settle_step_ns = (vecmax(unsettled) - 20n) * 1e9
print settled_output_v settle_step_ns
set settle_step_s = "$&settle_step_ns"

* settling from the off state: the plates hold -0.5 LSB while the switches track with the tail off and
* the gates shorted, sample falls half a cycle before rejoin, and the tail turns on with rejoin
alter vinp pwl = [ 0 0.79921875 1 0.79921875 ]
alter vinn pwl = [ 0 0.80078125 1 0.80078125 ]
alter vsample pwl = [ 0 $supply_s 5n $supply_s 6n 0 ]
alter vrejoin pwl = [ 0 0 36.25n 0 37.25n $supply_s ]
alter vcompare pwl = [ 0 0 36.25n 0 37.25n $supply_s ]
save v(xcomp.mid_p) v(xcomp.mid_n)
tran 20p 216.25n
let diff = v(xcomp.mid_p) - v(xcomp.mid_n)
let settled_off_v = diff[length(diff) - 1]
let unsettled = time * (abs(diff - settled_off_v) gt $gain_s * 0.78125e-3)
let settle_off_ns = (vecmax(unsettled) - 36.25n) * 1e9
let settle_ns = max($settle_step_s, settle_off_ns)
print settled_off_v settle_off_ns settle_ns

* power-down current, from a transient
alter vsample pwl = [ 0 0 1 0 ]
alter vrejoin pwl = [ 0 $supply_s 1 $supply_s ]
alter vcompare pwl = [ 0 0 1 0 ]
alter vpd dc = $supply_s
save vsupply#branch
tran 100p 400n
meas tran powerdown_avg avg vsupply#branch from=300n to=400n
let powerdown_na = -powerdown_avg * 1e9
print powerdown_na
.endc
.end
