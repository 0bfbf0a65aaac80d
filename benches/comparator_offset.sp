comparator offset referred to the differential input, untrimmed, with the sampling switches
.include ../build/netlists/bootstrap_switch.spice
.include ../spice/sampling_switch.spice
.include ../build/netlists/preamp.spice
.include ../build/netlists/strongarm_latch.spice
.include ../build/netlists/bias_gen.spice
.include ../spice/comparator.spice

.param cm = 0.8
.param vd = 0

vsupply vdd 0 {vdd}
vground vss 0 0

xbias ibias pd vdd vss bias_gen

* input split around the common mode
vinp inp_src vss {cm + vd / 2}
vinn inn_src vss {cm - vd / 2}
rinp inp_src vinp 100
rinn inn_src vinn 100

* sampling switches onto 0.81 pF each, near the array's top plate
xsample_p vinp top_p sample sample_b rejoin vdd vss sampling_switch
xsample_n vinn top_n sample sample_b rejoin vdd vss sampling_switch
xplate_p top_p vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xplate_n top_n vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* one conversion from idle: edge 0 at 62.5 ns, tracking from falling edge 0 to falling edge 4,
* rejoin and the preamplifier's tail on rising edge 5, the latch fires on falling edges 5 and 6
vsample sample_src vss pwl(0 0 93.75n 0 94.75n {vdd} 343.75n {vdd} 344.75n 0)
rsample sample_src sample 50
vsample_b sample_b_src vss pwl(0 {vdd} 93.75n {vdd} 94.75n 0 343.75n 0 344.75n {vdd})
rsample_b sample_b_src sample_b 50
vrejoin rejoin_src vss pwl(0 {vdd} 62.5n {vdd} 63.5n 0 375n 0 376n {vdd})
rrejoin rejoin_src rejoin 50
vcompare compare_src vss pwl(0 0 375n 0 376n {vdd})
rcompare compare_src compare 50
vclk clk_src vss pwl(0 0 406.25n 0 407.25n {vdd} 437.5n {vdd} 438.5n 0 468.75n 0 469.75n {vdd})
rclk clk_src clk 50
vpd pd_src vss 0
rpd pd_src pd 50

xcomp top_p top_n ibias clk sample rejoin compare pd outp outn vdd vss comparator
xloadp outp vss vss vdd vdd loadp sky130_fd_sc_hd__inv_1
xloadn outn vss vss vdd vdd loadn sky130_fd_sc_hd__inv_1

* tight reltol: at the default, decisions within 1 mV of the trip point came out of order
.option klu method=gear reltol=1e-5
.control
set num_threads=1
save outp outn

* the first decision after rejoin, where the latch's tail node starts high, and the second, each
* read just before the clock falls. Every trial runs to the second decision and narrows the interval
* of both, so the second mostly rides on the first one's bisection. A trip point must lie inside the
* first interval, otherwise no offset is printed
let low = vector(2)
let high = vector(2)
let low[0] = -0.0256
let low[1] = -0.0256
let high[0] = 0.0256
let high[1] = 0.0256
let bracket = vector(2) * 0
set trial = -0.0256
repeat 2
  alterparam vd = $trial
  reset
  tran 50p 494n
  meas tran first_p find v(outp) at=431.25n
  meas tran first_n find v(outn) at=431.25n
  meas tran later_p find v(outp) at=493.75n
  meas tran later_n find v(outn) at=493.75n
  let upper = $trial gt 0
  let bracket[0] = bracket[0] + ((first_p gt first_n) eq upper)
  let bracket[1] = bracket[1] + ((later_p gt later_n) eq upper)
  destroy all
  set trial = 0.0256
end

* bisection of whichever interval is still wider than 0.1 mV, the first decision's before the second's
let wide = (high - low) gt 1e-4
while wide[0] + wide[1] > 0
  let middle = (low[0] + high[0]) / 2
  if wide[0] = 0
    let middle = (low[1] + high[1]) / 2
  end
  set middle_s = "$&middle"
  alterparam vd = $middle_s
  reset
  tran 50p 494n
  meas tran first_p find v(outp) at=431.25n
  meas tran first_n find v(outn) at=431.25n
  meas tran later_p find v(outp) at=493.75n
  meas tran later_n find v(outn) at=493.75n
  let positive = vector(2)
  let positive[0] = first_p gt first_n
  let positive[1] = later_p gt later_n
  let inside = (middle gt low) * (middle lt high)
  let high = high + inside * positive * (middle - high)
  let low = low + inside * (1 - positive) * (middle - low)
  let wide = (high - low) gt 1e-4
  destroy all
end

let trip_mv = (low + high) / 2 * 1e3
let resolution_mv = vecmax(high - low) * 1e3
if bracket[0] = 2
  let offset_mv = trip_mv[0]
  print offset_mv resolution_mv
else
  echo "trip point of the first decision outside -25.6 to 25.6 mV, no offset printed"
end
if bracket[1] = 2
  let offset_later_mv = trip_mv[1]
  print offset_later_mv
else
  echo "trip point of the second decision outside -25.6 to 25.6 mV, no offset printed"
end
.endc
.end
