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
.save i(vdda) i(vddd) i(vref_src) v(done)

* two whole conversions, from the second start on
.meas tran ianalog avg i(vdda) from=1.5u to=3.5u
.meas tran iref avg i(vref_src) from=1.5u to=3.5u
.meas tran ilogic avg i(vddd) from=1.5u to=3.5u
.meas tran conversions_done integ v(done) from=1.5u to=3.5u
.meas tran analog_power_mw param='-(ianalog*vdd + iref*vref)*1e3'
.meas tran logic_power_mw param='-ilogic*vdd*1e3'
.meas tran done_pulses param='conversions_done/(vdd*62.5n)'
.end
