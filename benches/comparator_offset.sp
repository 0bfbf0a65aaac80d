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

* the first decision after rejoin, where the latch's tail node starts high, then the second, read
* just before the clock falls. The trip point must lie inside the first interval, otherwise no
* offset is printed
foreach decision 1 2
  if $decision = 1
    set stop = 432n
    set read = 431.25n
  else
    set stop = 494n
    set read = 493.75n
  end
  set low = -0.0256
  set high = 0.0256
  alterparam vd = $low
  reset
  tran 50p $stop
  meas tran outp_low find v(outp) at=$read
  meas tran outn_low find v(outn) at=$read
  let low_decision = outp_low gt outn_low
  set low_decision_s = "$&low_decision"
  destroy all
  alterparam vd = $high
  reset
  tran 50p $stop
  meas tran outp_high find v(outp) at=$read
  meas tran outn_high find v(outn) at=$read
  let bracketed = (outp_high gt outn_high) * (1 - $low_decision_s)
  set bracketed_s = "$&bracketed"
  destroy all

  * bisection to 51.2 mV / 2^9, 0.1 mV
  repeat 9
    let middle = ($low + $high) / 2
    set middle_s = "$&middle"
    alterparam vd = $middle_s
    reset
    tran 50p $stop
    meas tran outp_end find v(outp) at=$read
    meas tran outn_end find v(outn) at=$read
    if outp_end > outn_end
      set high = "$middle_s"
    else
      set low = "$middle_s"
    end
    destroy all
  end

  let trip_mv = ($low + $high) / 2 * 1e3
  let resolution_mv = ($high - $low) * 1e3
  if $bracketed_s > 0
    if $decision = 1
      let offset_mv = trip_mv
      print offset_mv resolution_mv
    else
      let offset_later_mv = trip_mv
      print offset_later_mv
    end
  else
    echo "trip point of decision $decision outside -25.6 to 25.6 mV, no offset printed"
  end
end
.endc
.end
