* powerdown: analog supply and reference current with pd high
* the whole command signoff sim ... powerdown --corner ss_cold took 1.5 minutes on
* one thread, with three other benches on the machine (2026-12-24)
.include ../spice/sar_adc.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref_src vref_src 0 {vref}
rref vref_src vref 20

vinp_src vinp_src 0 1.2
vinn_src vinn_src 0 0.4
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* the clock keeps running, start stays low
vclk clk_src 0 pulse(0 {vdd} 62.5n 1n 1n 30.25n 62.5n)
rclk clk_src clk 50
vstart start_src 0 0
rstart start_src start 50
vrst rst_src 0 pwl(0 0 62.5n 0 63.5n {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 {vdd}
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
.tran 0.5n 2u 0 0.5n
.save i(vdda) i(vref_src)

.meas tran ianalog avg i(vdda) from=1u to=2u
.meas tran iref avg i(vref_src) from=1u to=2u
.meas tran analog_current_ua param='-(ianalog + iref)*1e6'
.end
