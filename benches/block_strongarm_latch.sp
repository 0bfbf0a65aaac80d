strongarm latch alone, decision delay at 7.25 mV after an overload of the opposite sign, loaded by the logic's receivers
.include build/netlists/strongarm_latch.spice

* the preamplifier's output common mode at each corner, from comparator_op with 0.8 V at its input
.param cm = {vdd < 1.7 ? 0.827 : (vdd > 1.9 ? 1.44 : 1.149)}
* 7.25 mV differential, the preamplifier's least gain of 5 times half an LSB (1.45 mV)
.param half = 3.625m
.param big = 0.2

vsupply vdd 0 {vdd}
vground vss 0 0

* 16 MHz clock, rising at 2 ns + k x 62.5 ns and high for 31 ns
vclk clk_src vss pulse(0 {vdd} 1.5n 1n 1n 30n 62.5n)
rclk clk_src clk 50

* inputs move right after each clock fall, to -big, +half, +big and -half
vinp inp vss pwl(0 {cm-big} 33.5n {cm-big} 34.5n {cm+half} 96n {cm+half} 97n {cm+big} 158.5n {cm+big} 159.5n {cm-half})
vinn inn vss pwl(0 {cm+big} 33.5n {cm+big} 34.5n {cm-half} 96n {cm-half} 97n {cm-big} 158.5n {cm-big} 159.5n {cm+half})

xdut inp inn clk outp outn vdd vss strongarm_latch

* receivers of cmp_p and cmp_n in the SAR logic, pin capacitance from the tt Liberty
* sky130_fd_sc_hd__nor2b_1 B_N
cload_nor_p outp vss 1.49f
* sky130_fd_sc_hd__nand2b_1 B
cload_nand_p outp vss 2.399f
* sky130_fd_sc_hd__nor2b_1 A
cload_nor_n outn vss 2.367f
* sky130_fd_sc_hd__nand2b_1 A_N
cload_nand_n outn vss 1.395f

.option reltol=1e-5
.control
set num_threads=1
save clk outp outn
tran 10p 222n 0 10p
let threshold = vecmax(v(clk)) / 2

* first crossing after each decisive clock edge, never a failed measure
let edge_rise = time + 1 * ((v(clk) lt threshold) + (time lt 60n))
let clock_1 = vecmin(edge_rise)
let edge_rise = time + 1 * ((v(clk) lt threshold) + (time lt 180n))
let clock_3 = vecmin(edge_rise)
let cross_p = time + 1 * ((v(outp) lt threshold) + (time lt clock_1) + (time gt clock_1 + 30n))
let cross_n = time + 1 * ((v(outn) lt threshold) + (time lt clock_3) + (time gt clock_3 + 30n))
let delay_up = vecmin(cross_p) - clock_1
let delay_down = vecmin(cross_n) - clock_3

* every decision checked, and a wrong one adds 1e9 ns to the delay
meas tran outn_0 find v(outn) at=31n
meas tran outp_1 find v(outp) at=94n
meas tran outp_2 find v(outp) at=156n
meas tran outn_3 find v(outn) at=219n
let correct = (outn_0 gt threshold) * (outp_1 gt threshold) * (outp_2 gt threshold) * (outn_3 gt threshold)
let latch_delay_ns = (delay_up + delay_down + abs(delay_up - delay_down)) / 2 * 1e9 + (1 - correct) * 1e9
print latch_delay_ns correct
.endc
.end
