preamplifier gain alone, loaded by the latch's input pair
.include build/netlists/preamp.spice

.param cm = 0.8

vsupply vdd 0 {vdd}
vground vss 0 0

* the bias generator's 10 uA as an ideal source
iref vdd ibias 10u

vinp inp vss dc {cm} ac 0.5
vinn inn vss dc {cm} ac -0.5
vsample sample vss 0
vrejoin rejoin vss {vdd}
vtail tail_on vss {vdd}
vpd pd vss 0

xdut inp inn outp outn ibias sample rejoin tail_on pd vdd vss preamp

* the strongarm latch's input pair, one device on each output
xloadp vss outp vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
xloadn vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15

.control
set num_threads=1
op
let imbalance_mv = abs(v(outp) - v(outn)) * 1e3
set imbalance_s = "$&imbalance_mv"

* small-signal gain, signed. A point that has already latched at zero input counts as
* negative gain, because only a regenerative load has such a state.
ac lin 1 1k 1k
let gain_real = real(v(outp) - v(outn))
let latched = $imbalance_s gt 1
let preamp_gain = gain_real - latched * (gain_real + abs(gain_real))
print preamp_gain
.endc
.end
