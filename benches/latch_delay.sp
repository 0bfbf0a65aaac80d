comparator decision delay at 0.5 LSB after an overload of the opposite sign
.include ../build/netlists/preamp.spice
.include ../build/netlists/strongarm_latch.spice
.include ../build/netlists/bias_gen.spice
.include ../spice/comparator.spice

.param cm = 0.8
.param half = 0.78125m
.param big = 0.4

vsupply vdd 0 {vdd}
vground vss 0 0

xbias ibias pd vdd vss bias_gen

* latch clock: rises at 2 ns + k x 62.5 ns and stays high for 31 ns
vclk clk_src vss pulse(0 {vdd} 1.5n 1n 1n 30n 62.5n)
rclk clk_src clk 50

* top plates move right after each clock fall: -big, +half, +big, -half
vinp inp_src vss pwl(0 {cm-big} 33.5n {cm-big} 34.5n {cm+half} 96n {cm+half} 97n {cm+big} 158.5n {cm+big} 159.5n {cm-half})
vinn inn_src vss pwl(0 {cm+big} 33.5n {cm+big} 34.5n {cm-half} 96n {cm-half} 97n {cm-big} 158.5n {cm-big} 159.5n {cm+half})
rinp inp_src inp 100
rinn inn_src inn 100
ctop_p inp vss 0.75p
ctop_n inn vss 0.75p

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

* tight reltol: at the default, comparator_offset saw decisions within 1 mV of the trip point come out of order
.option klu reltol=1e-5
.control
set num_threads=1
save clk outp outn vsupply#branch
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

* supply current over a whole clock period
meas tran supply_avg avg vsupply#branch from=64.5n to=127n
let supply_ua = -supply_avg * 1e6
print latch_delay_ns correct supply_ua
.endc
.end
