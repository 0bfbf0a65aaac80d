comparator input-referred noise, an estimate from .noise over the latch integration window
* ngspice has no periodic noise analysis and its devices are silent in transient, so the
* figure is an estimate. The preamplifier output noise from .noise, with the latch in reset
* as its load, is weighted by the sinc^2 of a window of length T and referred to the input
* by the dc gain. The latch input pair adds 4kT/(gm T) at the preamplifier output, with gm
* averaged over the window and gamma taken as 1. T runs from the latch tail's turn-on, where
* its gate crosses its threshold, until the faster of fp and fn has fallen 0.4 V, where the
* regenerative pmos takes over, and both come from a transient at +0.5 LSB.
.include ../build/netlists/preamp.spice
.include ../build/netlists/strongarm_latch.spice
.include ../build/netlists/bias_gen.spice
.include ../spice/comparator.spice

vsupply vdd 0 {vdd}
vground vss 0 0
btemperature temperature 0 v=temper

xbias ibias pd vdd vss bias_gen

* top plates held at 0.8 V, the differential source in series with the positive one. The floating plates
* of the converter have no such resistors: the two 100 ohm add about 23 uV rms in quadrature at tt
* (0.2120 mV with them at 1 mohm), so the figure errs high
vcm cm_src vss 0.8
vdiff inp_src cm_src dc 0 ac 1
rinp inp_src inp 100
rinn cm_src inn 100
ctop_p inp vss 0.75p
ctop_n inn vss 0.75p

vclk clk_src vss pulse(0 {vdd} 10n 1n 1n 30n 62.5n)
rclk clk_src clk 50
vsample sample_src vss 0
rsample sample_src sample 50
vrejoin rejoin_src vss {vdd}
rrejoin rejoin_src rejoin 50
vcompare compare_src vss {vdd}
rcompare compare_src compare 50
vpd pd_src vss 0
rpd pd_src pd 50

xcomp inp inn ibias clk sample rejoin compare pd outp outn vdd vss comparator
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__inv_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__inv_1

.control
set num_threads=1

* preamplifier noise, latch in reset
op
let kelvin = v(temperature) + 273.15
set kelvin_s = "$&kelvin"
noise v(xcomp.mid_p, xcomp.mid_n) vdiff dec 20 1k 100g 1
setplot noise1
let gain_squared = (onoise_spectrum / inoise_spectrum)^2
let dc_gain = sqrt(gain_squared[0])
let output_psd = onoise_spectrum^2
setplot noise2
let pair_share = (onoise_total.m.xcomp.xpre.xm1.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xcomp.xpre.xm2.msky130_fd_pr__nfet_01v8_lvt^2) / onoise_total^2
print pair_share

* integration window and latch pair gm
alter vdiff dc = 1.5625m
save xcomp.xlatch.fp xcomp.xlatch.fn clk @m.xcomp.xlatch.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcomp.xlatch.xm2.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xcomp.xlatch.xm7.msky130_fd_pr__nfet_01v8[vth]
tran 5p 40n 0 5p
linearize
let tail_vth = @m.xcomp.xlatch.xm7.msky130_fd_pr__nfet_01v8[vth]
let edge = vecmin(time + 1 * ((v(clk) lt tail_vth) + (time lt 5n)))
let at_edge = (time ge edge) * (time lt edge + 5p)
let tail_vth_v = mean(tail_vth * at_edge) / mean(at_edge)
let level = vecmax(v(xcomp.xlatch.fp)) - 0.4
let lowest = (v(xcomp.xlatch.fp) + v(xcomp.xlatch.fn) - abs(v(xcomp.xlatch.fp) - v(xcomp.xlatch.fn))) / 2
let window_end = vecmin(time + 1 * ((lowest gt level) + (time lt edge)))
let window = window_end - edge
let inside = (time ge edge) * (time le window_end)
let gm_pair = (@m.xcomp.xlatch.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xcomp.xlatch.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]) / 2
let gm_latch = mean(gm_pair * inside) / mean(inside)
let window_ps = window * 1e12
print window_ps gm_latch tail_vth_v

* weighting and sum
set window_s = "$&window"
set gm_s = "$&gm_latch"
setplot noise1
let boltzmann = 1.380649e-23
let x = pi * frequency * $window_s
let weight = (sin(x) / x)^2
let preamp_variance = integ(output_psd * weight)
let flat = integ(weight)
let bandwidth_ghz = flat[length(flat) - 1] * 1e-9
let preamp_part = preamp_variance[length(preamp_variance) - 1] / dc_gain^2
let latch_part = 4 * boltzmann * $kelvin_s / ($gm_s * $window_s) / dc_gain^2
let preamp_mv = sqrt(preamp_part) * 1e3
let latch_mv = sqrt(latch_part) * 1e3
let noise_mv = sqrt(preamp_part + latch_part) * 1e3
print dc_gain bandwidth_ghz preamp_mv latch_mv noise_mv
.endc
.end
