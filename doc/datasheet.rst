sar_adc datasheet
=================

``sar_adc`` is a 10-bit differential successive-approximation ADC for 1 MS/s,
delivered as a hard macro in SKY130 for an SoC that powers it down between
bursts of conversions. The input is sampled on the top plates of a
multisection capacitive DAC (MS-CDAC) by two bootstrapped NMOS switches. The
array has a 4-bit first section of 8, 4, 2 and 1 units of 53 fF and three 2-bit
sections behind bridge capacitors, 29.1 units a side in all. A preamplifier
with an lvt input pair drives a StrongARM latch, and the SAR logic is
synthesised onto ``sky130_fd_sc_hd`` cells. The macro has no trim.

Every figure below names the run that made it and whether it comes from the
real-number model or from transistors. The array, the sampling switches, the
preamplifier and the latch are the extracted netlists of their drawings in
every simulation. The drivers and the bias generator are schematics with
estimated wire loads, and the model takes its parameters from simulations of
those blocks at the same corner. The figures come from the CI run of commit
6842601 (``make check`` on a clean clone), unless a table says otherwise. Corners: tt (1.8 V, 27 C), ss_cold (slow, 1.62 V, -40 C)
and ff_hot (fast, 1.98 V, 85 C).

Operation
---------

A conversion starts at a rising edge of ``clk`` at which ``start`` is high and
the converter is idle. On that edge (edge 0) the preamplifier's gates leave the
top plates and are shorted together, and half a cycle later the sampling
switches close. They track the input for four clock cycles and open on the
falling edge after edge 4, half a cycle before the gates return. On edge 5
(``rejoin``) the gates join the held plates, the switches' p-wells are pulled
to ground and the preamplifier's tail current turns on. Ten comparisons
follow, one in the low half of each cycle from edge 5 to edge 14. The code
appears on ``data`` after edge 15, with ``done`` high for one cycle, and the
tail turns off again on the same edge. A new conversion can start on edge 16,
so ``start`` held high converts back to back at 1 MS/s with a 16 MHz clock.

The code is offset binary, ``floor(vin / LSB) + 512`` clipped to 0 and 1023,
where ``vin = vinp - vinn`` at the instant the switches open and the LSB is
1/512 of the full scale. The full scale is set by the reference and the
array's top-plate parasitic and is given per corner in the electrical table.

While ``pd`` is high, the bias generator, the preamplifier and the latch are
off and the logic is held idle. A ``pd`` that rises during a conversion
abandons it at once, even with ``clk`` stopped, and gives no ``done``. ``data``
keeps the last code through power-down, and only ``rst_n`` clears it. A
``start`` seen while converting is ignored.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - vinp, vinn
     - analog in
     - input, 0 to 1.6 V each, common mode 0.8 V
   * - vref
     - analog supply
     - 1.6 V reference for the bottom-plate drivers
   * - vdda, vssa
     - supply
     - analog supply, 1.62 to 1.98 V
   * - vddd, vssd
     - supply
     - logic supply, same voltage as vdda
   * - clk
     - in
     - conversion clock, 16 MHz for 1 MS/s
   * - start
     - in
     - begins one conversion at a rising edge of clk while idle
   * - rst_n
     - in
     - asynchronous reset, active low, clears data
   * - pd
     - in
     - power-down of every analog block, asynchronous abort of a conversion
   * - data[9:0]
     - out
     - offset-binary code of the last conversion
   * - done
     - out
     - high for one clk cycle when data is new

Timing
------

Edges are the rising edges of ``clk``, counted from the one at which ``start``
is seen (edge 0).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Event
     - Edge
   * - preamplifier gates leave the top plates
     - edge 0
   * - tracking (sampling switches on)
     - falling edge after edge 0 to the falling edge after edge 4
   * - preamplifier gates join the top plates, wells to ground, preamplifier tail on
     - edge 5
   * - comparison of bit 9 to bit 0
     - low half of the cycles after edges 5 to 14
   * - data valid, done high, preamplifier tail off
     - edge 15 to edge 16
   * - earliest next start
     - edge 16

The sampling switches turn off 30.76 to 30.84 ns before ``rejoin`` crosses 10 % of the
supply at every corner (``model`` bench, held-sample deck on the schematic), so
the plates are held before the gates join them. ``clk`` and the control inputs
are driven in every bench through 50 ohm with 1 ns edges. The logic's timing
after place and route is given under Logic implementation.

Electrical characteristics
--------------------------

Source names where a figure comes from: *model* is the real-number model with
parameters from block simulations at the same corner, *transistors* is the
whole converter in ngspice (the drawn blocks extracted, the drivers and the
bias generator as schematics), and *block* is one block's own bench, extracted
where the block is drawn.

.. list-table::
   :header-rows: 1
   :widths: 30 11 11 11 12 25

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Source
     - Run and condition
   * - Resolution
     - 10 bits
     -
     -
     -
     -
   * - Conversion rate
     - 1 MS/s
     -
     -
     -
     - 16 MHz clk, 16 cycles a conversion
   * - Full scale (differential peak)
     - 1.534 V
     - 1.542 V
     - 1.524 V
     - transistors
     - ``model``, 15 held inputs brought to balance
   * - SNDR
     - 60.43 dB
     - 60.51 dB
     - 59.99 dB
     - model
     - ``model``, 499.5 kHz, -1 dBFS, 2048 samples, matched array
   * - ENOB
     - 9.75
     - 9.76
     - 9.67
     - model
     - as SNDR
   * - SFDR
     - 72.4 dBc
     - 72.9 dBc
     - 69.5 dBc
     - model
     - as SNDR
   * - THD (harmonics 2 to 5)
     - -72.1 dBc
     - -72.8 dBc
     - -69.2 dBc
     - model
     - as SNDR
   * - SNDR on transistors
     - 61.38 dB
     - 59.97 dB
     - 60.62 dB
     - transistors
     - ``model``, 484.4 kHz, -1 dBFS, 64 conversions, logic co-simulated
   * - SFDR on transistors
     - 69.1 dBc
     - 67.0 dBc
     - 68.0 dBc
     - transistors
     - as SNDR on transistors
   * - Model against transistors, sine
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model and transistors
     - as SNDR on transistors, model with noise off at the measured sampling instants
   * - DNL, largest, nominal
     - 0.20 LSB
     - 0.15 LSB
     - 0.22 LSB
     - model
     - ``make sweep`` of 16:27 UTC, ramp of 40 samples a code, noise on, matched array
   * - INL, largest (end point), nominal
     - 0.34 LSB
     - 0.28 LSB
     - 0.42 LSB
     - model
     - as DNL
   * - Missing codes
     - 0
     - 0
     - 0
     - model
     - as DNL
   * - DC line error, eight inputs
     - 0.31 LSB
     - 0.42 LSB
     - 0.31 LSB
     - transistors
     - ``dc``, 5 to 95 % of full scale, back to back
   * - Model against transistors, DC set
     - 1 LSB
     - 1 LSB
     - 1 LSB
     - model and transistors
     - ``dc``, model with noise off
   * - Held-sample bend
     - 0.17 LSB
     - 0.17 LSB
     - 0.21 LSB
     - transistors
     - ``model``, distance from the best line
   * - Sampling capacitance, each side
     - 935 fF
     - 1068 fF
     - 813 fF
     - transistors
     - ``model``, top plate at 1 MHz with the switch open
   * - kT/C noise (differential rms)
     - 0.094 mV
     - 0.077 mV
     - 0.110 mV
     - model
     - from the sampling capacitance and temperature
   * - Comparator noise (input rms)
     - 0.183 mV
     - 0.188 mV
     - 0.205 mV
     - block
     - ``comparator_noise``, estimate from .noise over the latch window
   * - Sampling switch on-resistance
     - 309 ohm
     - 313 ohm
     - 327 ohm
     - block
     - ``bootstrap_ron``, largest over a 0 to 1.6 V input
   * - Sampling switch on-resistance at 1.62 V and 85 C
     - 423 ohm
     - 459 ohm
     - 436 ohm
     - block
     - ``bootstrap_ron`` on each corner's models, largest over a 0 to 1.6 V input
   * - Analog power
     - 0.107 mW
     -
     -
     - transistors
     - ``power``, 1 MS/s, supply and reference
   * - Logic power
     - 0.015 mW
     -
     -
     - transistors
     - ``power``, 1 MS/s, the logic as the kit's cell netlists, which carry
       no junction areas or wiring capacitance, so the logic draws more
   * - Power-down current
     -
     -
     - 0.31 uA
     - transistors
     - ``powerdown``, analog supply and reference
   * - Bias start-up from a 0.2 us supply ramp, timed from its start
     - 0.25 us
     - 0.27 us
     - 0.22 us
     - block
     - ``bias_startup``, to 1 % of the final current, ``pd`` low through
       the ramp; the bench gives the later of this case and the release
       after ``pd`` falls, which is this case at every corner (the release
       alone is ``bias_release``, under Wake-up)

Linearity and spectrum
----------------------

The plots in this section come from the ``make sweep`` run that started at
16:27 UTC on 2026-12-25 on commit 92d10bb, before the sampling switches and
the comparator were drawn, drawn by ``make plots``; they were not run again on
the drawn front end, whose held-sample bend is 0.03 to 0.06 LSB larger. They are nominal: the array's capacitors match.
The spectrum is the model's record at the corner with the lowest SNDR
(ff_hot). Quantization sets the noise floor. The sampling and comparator noise
take 0.1 to 0.3 dB off the SNDR (60.30 to 60.66 dB with the model's noise off in the CI run),
and the harmonics come from the INL, which follows the bend of the held
sample.

.. image:: img/model_spectrum.png
   :alt: model spectrum at ff_hot

The whole circuit converts the same kind of sine on transistors, with the
logic co-simulated. ``make sine`` (sweep/sine.py, run at 01:15 UTC on
2026-12-26 on commit f9b00d1, whose circuits and benches are those of the CI
run) converts 256 samples of a 496.1 kHz sine at -1 dBFS at every corner:
60.01, 60.44 and 60.26 dB of SNDR and 71.5, 72.4 and 68.3 dBc of SFDR at tt,
ss_cold and ff_hot. The plot shows the transistor spectrum at the corner with
the lowest of those (tt) above the model's 2048-sample spectrum at the same
corner from the same run. Every transistor code lies within 1 LSB of the
model's code for the same input, taken at the switches' turn-off less the
0.30 to 0.40 ns by which the top plates lag the source while tracking. A
record of 256 samples spreads the quantization noise over 128 bins, so its
floor sits 9 dB above that of the model's 2048 samples.

.. image:: img/sine_transistors.png
   :alt: transistor spectrum at tt above the model's

DNL and INL come from a histogram of a ramp through the model, with its noise
on and off, at the same corner. The held sample's error against its best line
is shown for the three corners after it.

.. image:: img/model_linearity.png
   :alt: model DNL and INL at ff_hot

.. image:: img/held_sample.png
   :alt: held-sample error at the three corners

Over input frequency from 9 to 500 kHz at -1 dBFS, the model's SNDR stays
within 0.25 dB of its near-Nyquist figure at every corner. The model holds the
input as it stands when the switches open and has no tracking bandwidth of its
own, so this figure does not show the tracking bandwidth. Tracking lasts four
cycles (250 ns) through at most 423 ohm (1.62 V and 85 C) onto about 1 pF. At
-3 and -6 dBFS the SNDR is 58.0 to 58.4 dB and 55.5 to 55.7 dB. The full tables are
in the recorded results of the sweep.

Mismatch of the array
---------------------

The figures above are nominal: the array's capacitors match. ``make mismatch``
converts through the model at tt with the bit weights of each of the 40
fixed-seed mismatch samples of the extracted array (the samples that
``dnl_yield`` judges) and every other parameter of the tt ``model`` bench. Its
run on commit 92d10bb, started at 16:10 UTC on 2026-12-25 (``sweep/mismatch.md``), gave the spread below.
Percentiles interpolate linearly between the sorted samples.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 11 11

   * - Figure, tt
     - Nominal
     - Median
     - 5th percentile
     - 95th percentile
     - Worst
     - Unit
   * - \|DNL\|max of the bit weights
     - 0.065
     - 0.146
     - 0.076
     - 0.371
     - 0.405
     - LSB
   * - \|DNL\|max, ramp, noise on
     - 0.200
     - 0.200
     - 0.175
     - 0.425
     - 0.425
     - LSB
   * - \|INL\|max, ramp, noise on
     - 0.339
     - 0.351
     - 0.300
     - 0.485
     - 0.509
     - LSB
   * - SNDR, 499.5 kHz at -1 dBFS
     - 60.58
     - 60.42
     - 59.59
     - 60.60
     - 59.53
     - dB

No sample has a missing code. The worst sample loses 1.04 dB of SNDR against
the matched array, and the ``dnl_yield`` row, which judges the same weights at
0.7 LSB, passes all 40.

Comparator offset
-----------------

The comparator's offset is not trimmed. Over 30 fixed-seed mismatch samples
at tt, the differential input at which the decision flips has a standard
deviation of 4.66 mV at the first decision after ``rejoin`` and 4.66 mV at the
second, where the latch's tail node starts from its reset after a decision
(``comparator_offset`` and ``comparator_offset_later``, through the drawn
sampling switches and comparator and bias_gen, read by bisection to 0.1 mV).
Without mismatch the drawn comparator trips at -0.05 mV at both. An offset moves every
code alike, so it costs no linearity. At 5 sigma (21 mV, about 7 LSB) it stays
inside the margin that the DC set leaves before the code range clips.

Power and power-down
--------------------

The analog blocks draw 0.107 mW from the analog supply and the reference at
1 MS/s and tt, and the logic 0.015 mW (``power``, the whole converter on
transistors over two conversions). The logic there is built from the kit's
cell netlists, which carry no junction areas or wiring capacitance, so the
logic draws more than this figure. The preamplifier's tail conducts only from
edge 5 to edge 15 of each conversion, 10 of its 16 cycles, and is off while
the switches track, while idle and in power-down. The bias generator runs
whenever ``pd`` is low, between conversions too, because it takes 51 to 94 ns
to start (``bias_release``). With ``pd`` high the analog blocks draw 0.31 uA at ff_hot, the worst
case for leakage (``powerdown``). The clock can be stopped in power-down.

Wake-up
-------

After ``pd`` falls, the bias generator settles to 1 % of its current within
0.094 us at every corner (``bias_release``). A conversion started 1 us after
``pd`` falls, following a supply ramp with ``pd`` high, gives the settled code
of the same input at every corner (``wake``: 0 LSB, and the settled code
0 LSB from the code that the measured full scale gives). A conversion
started 0.25 us after ``pd`` falls, after a power-down that cut a conversion
short with the clock stopped, gives the settled code too (0 LSB at every corner) (``wake_fast``), so the SoC
can start converting 0.25 us after it releases ``pd``. A conversion cut short
by ``pd`` gives no ``done``.

Logic implementation
--------------------

The SAR logic is synthesised onto ``sky130_fd_sc_hd`` by Yosys for the
simulations and put through the PDK's stock OpenROAD flow for timing (``flow``
bench, ``bash flow/run.sh``). It routes with no violations on a 70 x 70 um
die. With a 5 % derate the worst setup slack is 3.55 ns at the slow corner and
the worst hold slack 0.21 ns at the fast corner (ss 100 C 1.60 V and ff -40 C
1.95 V Liberty). ``latch_clk`` is constrained as a clock forwarded to the
latch, and the comparator outputs are timed against it.

A cocotb testbench runs the RTL around the real-number model in Icarus and
checks every code against the code that the model's equations give, over
random inputs, a ramp through every code, back-to-back conversions, ``start``
while converting, ``pd`` with the clock stopped and ``rst_n`` during a
conversion (``logic_bench``: 3262 conversions checked, 0 failures). In every
conversion it also checks the edges on which ``sample``, ``rejoin`` and
``compare`` (the preamplifier's tail) rise and fall, and that ``compare`` is
low in power-down and reset. A reset
test in Icarus finds no unknown output after reset (``logic_reset``).

The whole-converter benches that convert many times (``dc``, ``wake`` and
``model``) run the same gate netlist in Icarus through ngspice's ``d_cosim``.
Every flip-flop that feeds an analog block stays a kit cell of transistors
clocked by ``clk``, and so do the cells between it and the block (the
inverters of ``dac_p`` and ``sample_b`` and the gate of ``latch_clk``) and the
cells that take the comparator's outputs. Only those flip-flops' next state
comes from the co-simulation. ``power`` keeps the
netlist of kit cells, and ``agreement`` converts three DC inputs at code
centres with both at every corner: equal codes, top-plate residues within
0.0013 LSB and events within 0.40 ns. ``power`` also finds no runt on
``latch_clk`` at the edges on which ``compare`` rises and falls (at most
0.0082 of vdd) and ``sample`` falling before ``sample_b`` rises (by at least
0.101 ns).

Layout
------

The capacitor array, the sampling switches, the preamplifier and the latch are
drawn, and every figure from transistors above simulates them as Magic
extracts them, with their wiring capacitance. The drivers and the bias
generator are simulated from their schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Block
     - Size (um)
     - Drawing
   * - ``cdac_array``
     - 141.4 x 66.7
     - Units common-centroid across P and N inside a ring of dummies, each
       bit's bottom plate on its own track, top plates and section nodes over
       a grounded shield
   * - ``bootstrap_switch``
     - 40.1 x 16.4
     - The switch in a window of isolated p-well inside a deep n-well, beside
       its 14 x 14 um bootstrap capacitor
   * - ``preamp``
     - 18.4 x 32.6
     - The input pair as a common-centroid quad with dummy fingers at the row
       ends, the rest mirrored about the pair's axis
   * - ``strongarm_latch``
     - 17.0 x 10.1
     - Symmetric about its centre line

The drawn switch adds 1.31 fF of wiring to each top plate and the
preamplifier's isolation switches 1.75 fF, besides their junctions, and the
preamplifier's gates add 8.55 fF more once they rejoin the plates (``model``,
which prints them beside the full scale). The full scale is 1.534, 1.542 and
1.524 V at tt, ss_cold and ff_hot.

.. image:: img/cdac_array.png

.. image:: img/bootstrap_switch.png

.. image:: img/preamp.png

.. image:: img/strongarm_latch.png

Known limits
------------

The following rows are not met and stand in the pending list, with their
best figures:

* The recharge device of the bootstrap switch forward-biases its junction to
  vdd by up to 120 mV while the input tracks near 0 V (``bootstrap_junction``,
  missed after three recorded attempts).
* Within 50 ns of a full-scale step, the boosted gate sits up to 0.77 V more
  than vdd above the lagging top plate (``bootstrap_stress_peak``, a stretch
  row). The settled terminal stress is within vdd.
* The bias current reaches 14.38 uA at ss with low resistors and capacitors,
  1.98 V and 85 C, over its 7 to 14 uA band (``crossing_bias_current``).

The flow does not time the gate that makes ``latch_clk`` as a clock gate. Its
margin at the fast corner was read once, from the gate's pin arrivals in an
OpenROAD session on the first routed run, at about 0.5 ns.

The real-number model has no tracking bandwidth and no jitter, and its
held-sample curve is measured from -1.459 to 1.459 V, at least 0.95 of the
full scale at every corner, and held at its end values beyond. The comparator noise is an estimate from a small-signal noise
analysis, since the simulator's devices are silent in transient.
