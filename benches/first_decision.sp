first decision right after rejoin, from the preamplifier's off state, at 0.5 LSB after an overload of the opposite sign
.include ../build/netlists/bootstrap_switch.spice
.include ../spice/sampling_switch.spice
.include ../build/netlists/preamp.spice
.include ../build/netlists/strongarm_latch.spice
.include ../build/netlists/bias_gen.spice
.include ../spice/comparator.spice

.param cm = 0.8
.param big = 0.4
* 0.725 mV a side, half an LSB of a 1.485 V full scale, which is under every full scale measured so far
.param half = 0.725m

vsupply vdd 0 {vdd}
vground vss 0 0

xbias ibias pd vdd vss bias_gen

* each input is set 20 ns before its conversion starts: -big, +half, +big, -half
vinp inp_src vss pwl(0 {cm-big} 480n {cm-big} 481n {cm+half} 917.5n {cm+half} 918.5n {cm+big} 1355n {cm+big} 1356n {cm-half})
vinn inn_src vss pwl(0 {cm+big} 480n {cm+big} 481n {cm-half} 917.5n {cm-half} 918.5n {cm-big} 1355n {cm-big} 1356n {cm+half})
rinp inp_src vinp 100
rinn inn_src vinn 100

* sampling switches onto 0.81 pF each, near the array's top plate
xsample_p vinp top_p sample sample_b rejoin vdd vss sampling_switch
xsample_n vinn top_n sample sample_b rejoin vdd vss sampling_switch
xplate_p top_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xplate_n top_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* four conversions from idle, 7 cycles apart from edge 0 at 62.5 ns: rejoin falls on edge 0, tracking
* runs from falling edge 0 to falling edge 4, rejoin and the tail come on at edge 5, the latch fires on
* falling edge 5, and the tail goes off again at edge 6
vsample sample_src vss pwl(0 0 93.75n 0 94.75n {vdd} 343.75n {vdd} 344.75n 0 531.25n 0 532.25n {vdd} 781.25n {vdd} 782.25n 0 968.75n 0 969.75n {vdd} 1218.75n {vdd} 1219.75n 0 1406.25n 0 1407.25n {vdd} 1656.25n {vdd} 1657.25n 0)
rsample sample_src sample 50
vsample_b sample_b_src vss pwl(0 {vdd} 93.75n {vdd} 94.75n 0 343.75n 0 344.75n {vdd} 531.25n {vdd} 532.25n 0 781.25n 0 782.25n {vdd} 968.75n {vdd} 969.75n 0 1218.75n 0 1219.75n {vdd} 1406.25n {vdd} 1407.25n 0 1656.25n 0 1657.25n {vdd})
rsample_b sample_b_src sample_b 50
vrejoin rejoin_src vss pwl(0 {vdd} 62.5n {vdd} 63.5n 0 375n 0 376n {vdd} 500n {vdd} 501n 0 812.5n 0 813.5n {vdd} 937.5n {vdd} 938.5n 0 1250n 0 1251n {vdd} 1375n {vdd} 1376n 0 1687.5n 0 1688.5n {vdd})
rrejoin rejoin_src rejoin 50
vcompare compare_src vss pwl(0 0 375n 0 376n {vdd} 437.5n {vdd} 438.5n 0 812.5n 0 813.5n {vdd} 875n {vdd} 876n 0 1250n 0 1251n {vdd} 1312.5n {vdd} 1313.5n 0 1687.5n 0 1688.5n {vdd} 1750n {vdd} 1751n 0)
rcompare compare_src compare 50
vclk clk_src vss pwl(0 0 406.25n 0 407.25n {vdd} 437.5n {vdd} 438.5n 0 843.75n 0 844.75n {vdd} 875n {vdd} 876n 0 1281.25n 0 1282.25n {vdd} 1312.5n {vdd} 1313.5n 0 1718.75n 0 1719.75n {vdd} 1750n {vdd} 1751n 0)
rclk clk_src clk 50
vpd pd_src vss 0
rpd pd_src pd 50

xcomp top_p top_n ibias clk sample rejoin compare pd outp outn vdd vss comparator
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__inv_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__inv_1

* tight reltol, as in comparator_offset, for decisions close to the trip point
.option klu method=gear reltol=1e-5
.control
set num_threads=1
save clk outp outn xcomp.mid_p xcomp.mid_n
tran 50p 1800n
let threshold = vecmax(v(clk)) / 2

* every decision read just before its clock falls
meas tran outn_0 find v(outn) at=434.5n
meas tran outp_1 find v(outp) at=872n
meas tran outp_2 find v(outp) at=1309.5n
meas tran outn_3 find v(outn) at=1747n
let correct = (outn_0 gt threshold) * (outp_1 gt threshold) * (outp_2 gt threshold) * (outn_3 gt threshold)

* in a nominal deck the latch decides on microvolts, so the preamplifier's drive at the clock edge is read
* too, in the direction of the right decision
let preamp_out = v(xcomp.mid_p) - v(xcomp.mid_n)
meas tran drive_1 find preamp_out at=843.75n
meas tran drive_3 find preamp_out at=1718.75n
let drive_mv = min(drive_1, -drive_3) * 1e3

* delay of the two half-LSB decisions from the clock's midpoint, never a failed measure
let cross_p = time + 1 * ((v(outp) lt threshold) + (time lt 843.75n) + (time gt 875n))
let cross_n = time + 1 * ((v(outn) lt threshold) + (time lt 1718.75n) + (time gt 1750n))
let delay_up = vecmin(cross_p) - 844.25n
let delay_down = vecmin(cross_n) - 1719.25n
let decision_delay_ns = (delay_up + delay_down + abs(delay_up - delay_down)) / 2 * 1e9
print correct drive_mv decision_delay_ns
.endc
.end
