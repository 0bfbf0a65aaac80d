* dac_driver bottom-plate settling with every bit switching at once
.include build/netlists/dac_driver.spice

* reference through 20 ohm, flop outputs through 100 ohm with 1 ns edges
vreference ref_src 0 {vref}
rreference ref_src vref 20
vcode code_src 0 pwl 0 {vdd} 100n {vdd} 101n 0 200n 0 201n {vdd}
rcode0 code_src in0 100
rcode1 code_src in1 100
rcode2 code_src in2 100
rcode3 code_src in3 100
rcode4 code_src in4 100
rcode5 code_src in5 100
rcode6 code_src in6 100
rcode7 code_src in7 100
rcode8 code_src in8 100
rcode9 code_src in9 100
xdriver in9 in8 in7 in6 in5 in4 in3 in2 in1 in0 bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vref 0 dac_driver

* array units on each bottom plate (top plates on vss), with an estimated 2 fF from the c1 plate to substrate
xunit9_0 0 bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit9_1 0 bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit9_2 0 bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit9_3 0 bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit9_4 0 bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit9_5 0 bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit9_6 0 bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit9_7 0 bot9 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate9 bot9 0 16f
xunit8_0 0 bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit8_1 0 bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit8_2 0 bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit8_3 0 bot8 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate8 bot8 0 8f
xunit7_0 0 bot7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit7_1 0 bot7 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate7 bot7 0 4f
xunit6_0 0 bot6 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate6 bot6 0 2f
xunit5_0 0 bot5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit5_1 0 bot5 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate5 bot5 0 4f
xunit4_0 0 bot4 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate4 bot4 0 2f
xunit3_0 0 bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit3_1 0 bot3 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate3 bot3 0 4f
xunit2_0 0 bot2 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate2 bot2 0 2f
xunit1_0 0 bot1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xunit1_1 0 bot1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate1 bot1 0 4f
xunit0_0 0 bot0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
cplate0 bot0 0 2f

.option klu method=gear reltol=1e-5
.save v(bot0) v(bot1) v(bot2) v(bot3) v(bot4) v(bot5) v(bot6) v(bot7) v(bot8) v(bot9)
.tran 0.05n 300n 0 0.5n

.control
set num_threads=1
run
let settle_worst = 0
* last time each bottom plate is more than 0.1 LSB (156 uV) from its final value
foreach b 0 1 2 3 4 5 6 7 8 9
  meas tran high$b find v(bot$b) at=195n
  meas tran low$b find v(bot$b) at=295n
  let error_rise = abs(v(bot$b) - high$b)
  let error_fall = abs(v(bot$b) - low$b)
  meas tran rise$b when error_rise=156u cross=last from=100n to=195n
  meas tran fall$b when error_fall=156u cross=last from=200n to=295n
  let settle_worst = max(settle_worst, max(rise$b - 100.5n, fall$b - 200.5n))
end
let settle_ns = settle_worst * 1e9
let bit9_rise_ns = (rise9 - 100.5n) * 1e9
let bit9_fall_ns = (fall9 - 200.5n) * 1e9
let high_level_v = high9
print settle_ns bit9_rise_ns bit9_fall_ns high_level_v
.endc
.end
