* bootstrap_switch settling, hold droop and device stress
.include build/netlists/bootstrap_switch.spice
.include spice/sampling_switch.spice
.func pairmax(a, b, c) = max(max(abs(a - b), abs(a - c)), abs(b - c))

* supply ramp, hold until 2 us, then two full-scale steps of 4 cycles each, each starting half a cycle
* after rejoin falls
vsupply_a vdd_a 0 pwl 0 0 0.5u {vdd}
vin_a in_src_a 0 pwl 0 1.6 2.5u 1.6 2.501u 0
rin_a in_src_a vin_a 100
vsample_a sample_src_a 0 pwl 0 0 2.03125u 0 2.03225u {vdd} 2.28125u {vdd} 2.28225u 0 3.03125u 0 3.03225u {vdd} 3.28125u {vdd} 3.28225u 0
rsample_a sample_src_a sample_a 50
vsample_b_a sample_b_src_a 0 pwl 0 0 0.5u {vdd} 2.03125u {vdd} 2.03225u 0 2.28125u 0 2.28225u {vdd} 3.03125u {vdd} 3.03225u 0 3.28125u 0 3.28225u {vdd}
rsample_b_a sample_b_src_a sample_b_a 50
vrejoin_a rejoin_src_a 0 pwl 0 0 0.5u {vdd} 2u {vdd} 2.001u 0 2.3125u 0 2.3135u {vdd} 3u {vdd} 3.001u 0 3.3125u 0 3.3135u {vdd}
rrejoin_a rejoin_src_a rejoin_a 50
xsettle vin_a top_a sample_a sample_b_a rejoin_a vdd_a 0 sampling_switch
xarray_a top_a 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* the same input from its own source, sampled at the same instants after 4 cycles of tracking that start
* from a plate already at the new level, so that the gate's droop and the pedestal are the same
vin_r in_src_r 0 pwl 0 1.6 2.5u 1.6 2.501u 0
rin_r in_src_r vin_r 100
vsample_r sample_src_r 0 pwl 0 0 1.03125u 0 1.03225u {vdd} 1.28125u {vdd} 1.28225u 0 2.03125u 0 2.03225u {vdd} 2.28125u {vdd} 2.28225u 0 2.58125u 0 2.58225u {vdd} 2.83125u {vdd} 2.83225u 0 3.03125u 0 3.03225u {vdd} 3.28125u {vdd} 3.28225u 0
rsample_r sample_src_r sample_r 50
vsample_b_r sample_b_src_r 0 pwl 0 0 0.5u {vdd} 1.03125u {vdd} 1.03225u 0 1.28125u 0 1.28225u {vdd} 2.03125u {vdd} 2.03225u 0 2.28125u 0 2.28225u {vdd} 2.58125u {vdd} 2.58225u 0 2.83125u 0 2.83225u {vdd} 3.03125u {vdd} 3.03225u 0 3.28125u 0 3.28225u {vdd}
rsample_b_r sample_b_src_r sample_b_r 50
vrejoin_r rejoin_src_r 0 pwl 0 0 0.5u {vdd} 1u {vdd} 1.001u 0 1.3125u 0 1.3135u {vdd} 2u {vdd} 2.001u 0 2.3125u 0 2.3135u {vdd} 2.55u {vdd} 2.551u 0 2.8625u 0 2.8635u {vdd} 3u {vdd} 3.001u 0 3.3125u 0 3.3135u {vdd}
rrejoin_r rejoin_src_r rejoin_r 50
xreference vin_r top_r sample_r sample_b_r rejoin_r vdd_a 0 sampling_switch
xarray_r top_r 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* droop: sample 1.2 V, then vin drops to 0.016 V in hold
vsupply_b vdd_b 0 {vdd}
vin_b in_src_b 0 pwl 0 1.2 1u 1.2 1.001u 0.016
rin_b in_src_b vin_b 100
vsample_b sample_src_b 0 pwl 0 0 0.63125u 0 0.63225u {vdd} 0.88125u {vdd} 0.88225u 0
rsample_b sample_src_b sample_b 50
vsample_b_b sample_b_src_b 0 pwl 0 {vdd} 0.63125u {vdd} 0.63225u 0 0.88125u 0 0.88225u {vdd}
rsample_b_b sample_b_src_b sample_b_b 50
vrejoin_b rejoin_src_b 0 pwl 0 {vdd} 0.6u {vdd} 0.601u 0 0.9125u 0 0.9135u {vdd}
rrejoin_b rejoin_src_b rejoin_b 50
xdroop vin_b top_b sample_b sample_b_b rejoin_b vdd_b 0 sampling_switch
xarray_b top_b 0 sky130_fd_pr__cap_mim_m3_1 w=19.2 l=19.2

* settled windows: 50 ns after every edge of sample, rejoin and vin until the next edge
vwindow window 0 pwl 0 0 0.6u 0 0.601u 1 2u 1 2.001u 0 2.08125u 0 2.08225u 1 2.28125u 1 2.28225u 0 2.3625u 0 2.3635u 1
+ 2.5u 1 2.501u 0 2.55u 0 2.551u 1 3u 1 3.001u 0 3.08125u 0 3.08225u 1 3.28125u 1 3.28225u 0 3.3625u 0 3.3635u 1 3.4u 1

* worst terminal pair of each device in the ramped instance
bp1 p_m1 0 v = pairmax(v(top_a), v(xsettle.xswitch.g), v(vin_a))
bp2 p_m2 0 v = pairmax(v(xsettle.xswitch.cbb), v(xsettle.xswitch.g), v(vin_a))
bp3 p_m3 0 v = pairmax(v(xsettle.xswitch.cbb), v(sample_b_a), 0)
bp4 p_m4 0 v = pairmax(v(vdd_a), v(xsettle.xswitch.g), v(xsettle.xswitch.cbt))
bp5 p_m5 0 v = pairmax(v(xsettle.xswitch.g), v(xsettle.xswitch.pg), v(xsettle.xswitch.cbt))
bp6 p_m6 0 v = pairmax(v(xsettle.xswitch.pg), v(xsettle.xswitch.g), v(xsettle.xswitch.cbt))
bp7 p_m7 0 v = pairmax(v(xsettle.xswitch.pg), v(sample_a), v(xsettle.xswitch.cbb))
bp8 p_m8 0 v = pairmax(v(xsettle.xswitch.pg), v(xsettle.xswitch.g), v(xsettle.xswitch.cbb))
bp9 p_m9 0 v = pairmax(v(xsettle.xswitch.g), v(vdd_a), v(xsettle.xswitch.dis))
bp10 p_m10 0 v = pairmax(v(xsettle.xswitch.dis), v(sample_b_a), 0)
bp11 p_m11 0 v = pairmax(v(xsettle.xswitch.dis), v(sample_b_a), v(vdd_a))
bp12 p_m12 0 v = pairmax(v(xsettle.xswitch.well), v(xsettle.xswitch.g), v(vdd_a))
bp13 p_m13 0 v = pairmax(v(xsettle.xswitch.well), v(xsettle.xswitch.pg), v(xsettle.xswitch.cbt))
bp14 p_m14 0 v = pairmax(v(xsettle.pwell), v(xsettle.xswitch.g), v(vin_a))
bp15 p_m15 0 v = pairmax(v(xsettle.pwell), v(rejoin_a), 0)
bs1 s_m1 0 v = v(window) * v(p_m1)
bs2 s_m2 0 v = v(window) * v(p_m2)
bs3 s_m3 0 v = v(window) * v(p_m3)
bs4 s_m4 0 v = v(window) * v(p_m4)
bs5 s_m5 0 v = v(window) * v(p_m5)
bs6 s_m6 0 v = v(window) * v(p_m6)
bs7 s_m7 0 v = v(window) * v(p_m7)
bs8 s_m8 0 v = v(window) * v(p_m8)
bs9 s_m9 0 v = v(window) * v(p_m9)
bs10 s_m10 0 v = v(window) * v(p_m10)
bs11 s_m11 0 v = v(window) * v(p_m11)
bs12 s_m12 0 v = v(window) * v(p_m12)
bs13 s_m13 0 v = v(window) * v(p_m13)
bs14 s_m14 0 v = v(window) * v(p_m14)
bs15 s_m15 0 v = v(window) * v(p_m15)
bpeak peak 0 v = max(max(max(max(max(max(max(max(max(max(max(max(max(max(v(p_m1), v(p_m2)), v(p_m3)), v(p_m4)), v(p_m5)), v(p_m6)), v(p_m7)), v(p_m8)), v(p_m9)), v(p_m10)), v(p_m11)), v(p_m12)), v(p_m13)), v(p_m14)), v(p_m15))

* junction reverse bias: n+ on vss or in the isolated p-well, p+ in the switched n-well, p+ of m11 in vdd,
* and the p-well against its deep n-well on vdd
bjunction junction 0 v = min(min(min(min(v(top_a), v(vin_a)), min(v(xsettle.xswitch.cbb), v(xsettle.xswitch.pg))), min(v(xsettle.xswitch.g), v(xsettle.xswitch.dis))),
+ min(min(min(v(xsettle.xswitch.well) - v(vdd_a), v(xsettle.xswitch.well) - v(xsettle.xswitch.cbt)), min(min(v(xsettle.xswitch.well) - v(xsettle.xswitch.g), v(xsettle.xswitch.well) - v(xsettle.xswitch.pg)), v(vdd_a) - v(xsettle.xswitch.dis))),
+ min(min(v(top_a) - v(xsettle.pwell), v(vin_a) - v(xsettle.pwell)), min(v(xsettle.pwell), v(vdd_a) - v(xsettle.pwell)))))
bjunction_settled junction_settled 0 v = v(junction) * v(window) + 1 - v(window)

* 1 Tohm from every node keeps the switch wells defined while the supply ramps and rejoin is not yet up
.option klu method=gear reltol=1e-5 rshunt=1e12
.save @m.xsettle.xswitch.xm1.msky130_fd_pr__nfet_01v8[vbs] v(xsettle.xswitch.g) v(vdd_a) v(vin_a) v(top_a) v(top_r) v(top_b) v(peak) v(junction) v(junction_settled) v(s_m1) v(s_m2) v(s_m3) v(s_m4) v(s_m5) v(s_m6) v(s_m7) v(s_m8) v(s_m9) v(s_m10) v(s_m11) v(s_m12) v(s_m13) v(s_m14) v(s_m15)
.tran 0.1n 3.4u 0 2n

.control
set num_threads=1
run
meas tran rise_out find v(top_a) at=2.32u
meas tran rise_reference find v(top_r) at=2.32u
meas tran fall_out find v(top_a) at=3.32u
meas tran fall_reference find v(top_r) at=3.32u
meas tran droop_start find v(top_b) at=1.05u
meas tran droop_end find v(top_b) at=1.75u
meas tran m1 max v(s_m1) from=0.6u to=3.4u
meas tran m2 max v(s_m2) from=0.6u to=3.4u
meas tran m3 max v(s_m3) from=0.6u to=3.4u
meas tran m4 max v(s_m4) from=0.6u to=3.4u
meas tran m5 max v(s_m5) from=0.6u to=3.4u
meas tran m6 max v(s_m6) from=0.6u to=3.4u
meas tran m7 max v(s_m7) from=0.6u to=3.4u
meas tran m8 max v(s_m8) from=0.6u to=3.4u
meas tran m9 max v(s_m9) from=0.6u to=3.4u
meas tran m10 max v(s_m10) from=0.6u to=3.4u
meas tran m11 max v(s_m11) from=0.6u to=3.4u
meas tran m12 max v(s_m12) from=0.6u to=3.4u
meas tran m13 max v(s_m13) from=0.6u to=3.4u
meas tran m14 max v(s_m14) from=0.6u to=3.4u
meas tran m15 max v(s_m15) from=0.6u to=3.4u
meas tran peak_pair max v(peak) from=0.6u to=3.4u
meas tran junction_peak min v(junction) from=0.6u to=3.4u
meas tran junction_settle min v(junction_settled) from=0.6u to=3.4u
meas tran supply find v(vdd_a) at=3.39u

* the switch's own bulk against its input-side source as it turns off, at 1.6 V and at 0 V
let gate_drive_a = v(xsettle.xswitch.g) - v(top_a)
let well_a = @m.xsettle.xswitch.xm1.msky130_fd_pr__nfet_01v8[vbs]
meas tran well_high_input find well_a when gate_drive_a=0.2 fall=1 from=2.2u to=2.35u
meas tran well_low_input find well_a when gate_drive_a=0.2 fall=1 from=3.2u to=3.35u

let settle_error_mv = max(abs(rise_out - rise_reference), abs(fall_out - fall_reference)) * 1e3
let first_sample_v = rise_out
let droop_mv = abs(droop_start - droop_end) * 1e3
let stress_m1_v = m1
let stress_m2_v = m2
let stress_m3_v = m3
let stress_m4_v = m4
let stress_m5_v = m5
let stress_m6_v = m6
let stress_m7_v = m7
let stress_m8_v = m8
let stress_m9_v = m9
let stress_m10_v = m10
let stress_m11_v = m11
let stress_m12_v = m12
let stress_m13_v = m13
let stress_m14_v = m14
let stress_m15_v = m15
let stress_margin_v = supply - max(max(max(max(max(max(max(max(max(max(max(max(max(max(m1, m2), m3), m4), m5), m6), m7), m8), m9), m10), m11), m12), m13), m14), m15)
let stress_peak_margin_v = supply - peak_pair
let junction_margin_v = junction_settle
let junction_peak_v = junction_peak
let well_to_input_min_v = min(well_high_input, well_low_input)
let well_to_input_max_v = max(well_high_input, well_low_input)
print well_to_input_min_v well_to_input_max_v
print settle_error_mv first_sample_v droop_mv stress_margin_v stress_peak_margin_v junction_margin_v junction_peak_v
print stress_m1_v stress_m2_v stress_m3_v stress_m4_v stress_m5_v stress_m6_v stress_m7_v stress_m8_v stress_m9_v stress_m10_v stress_m11_v stress_m12_v stress_m13_v stress_m14_v stress_m15_v
.endc
.end
