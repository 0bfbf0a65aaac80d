Design review
=============

The plan was reviewed before design work; that review worked concrete cases
from the kit's models and Liberty, without simulation. A second review of the
plan and the specification followed, also without simulation. Every finding is listed
below with the fix that went into the design and the run that covers it. The
status column gives the result of that run in the CI run of commit 6842601 on 2026-12-26 (a clean clone, ``make check``), with the sampling switches, the preamplifier and the latch drawn and extracted, whose figures the project overview gives under
Results. A status that names another run says so. A run that is not built yet says so.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - Full scale shrinks with the top-plate parasitic to 1.6 V x Cs/(Cs + Cp). With inputs placed on a nominal 1.6 V, the DC set's top point clips and a -1 dBFS sine clips by about 40 LSB.
     - serious
     - Inputs are placed from the full scale measured at the same corner. Cp is budgeted under 5 % of Cs.
     - The held-sample measurement of the ``model`` bench prints ``full_scale_v`` at every corner, and ``dc`` and ``wake`` place their inputs from the same measurement. Every row placed from it is met. The figure is 1.534 V at tt, 1.542 V at ss_cold and 1.524 V at ff_hot, above the 1.52 V floor of the Cp budget at every corner since the drawn switch and preamplifier replaced the 10 fF wire-load estimate with 3.1 fF of extracted wiring.
   * - 2
     - With tracking as the idle state the bootstrap capacitor is empty after power-up or a long idle, and the first sample is wrong by up to full scale.
     - serious
     - Idle, reset and power-down hold, with the arrays at mid code. ``start`` opens five cycles of tracking.
     - ``wake`` starts from a supply ramp with pd high and no operating point (``uic``), and holds the first conversion 1 us after release to 2 LSB of the settled code at every corner. Passes: 0 LSB at all three corners.
   * - 3
     - pfet_01v8 diode loads leave the preamplifier outputs at 0.19 to 0.36 V at ss_cold, the lvt pair in triode and the latch below threshold.
     - serious
     - pfet_01v8_lvt loads, an lvt latch pair, 50 mV of Vds - Vdsat on every device.
     - ``comparator_op`` prints the least Vds - Vdsat at ss_cold and ff_hot (row ``preamp_headroom``), ``latch_delay`` the decision time at 0.5 LSB from the real preamplifier at ss_cold, ``comparator_noise`` runs at every corner, all with the bias from bias_gen. Passes: headroom 0.092 V at ss_cold and 0.162 V at ff_hot, latch delay 0.90 ns at ss_cold with both decisions correct, noise 0.21 to 0.24 mV.
   * - 4
     - Whole-converter decks with the logic on transistors take 6 to 15 minutes each, and a planted fault on ``dc_linearity`` would add 45 minutes.
     - serious
     - Circuit faults aim at short benches. The time of each whole-converter deck at ss_cold is recorded.
     - The CI log gives the wall time of the whole run, and the project overview gives the deck times at ss_cold under Results. Done: the CI run took 1707 s; at ss_cold ``dc`` took 3.10 minutes after 2.65 minutes of held-sample decks, ``wake`` 1.99 minutes after 1.02 minutes of full-scale measurement, and ``model`` 51.9 minutes of deck time, 46.0 of them in its transistor sine, with every bench sharing the machine. The circuit faults aim at ``bias_startup``, ``preamp_gain`` and ``bootstrap_well_low`` (the last two drawn into the layouts as well), the logic fault at ``logic_bench`` and the layout faults at the array's and the preamplifier's LVS; all six are caught.
   * - 5
     - A ``start`` seen while tracking either cut tracking short or was dropped.
     - minor
     - A start seen while converting is ignored.
     - ``logic_bench`` pulses ``start`` at every edge of a conversion and checks one ``done`` with the first input's code. Passes: 3262 conversions checked, 0 failures.
   * - 6
     - The boosted gate sits about 3.4 V above the grounded bulk, so "at most vdd across any two terminals" cannot hold.
     - minor
     - Gate-source, gate-drain and drain-source within vdd, junctions reverse-biased.
     - ``bootstrap`` prints the settled and peak terminal stress and the junction margin. Settled stress passes (margin 0 V: one device holds exactly vdd). The peak within 50 ns of a full-scale step misses by up to 0.91 V (stretch row), and the junction margin misses by 47 to 82 mV after three recorded attempts; both stand in the pending list.
   * - 7
     - A 150 ohm switch leaks enough to droop 0.8 LSB over a conversion at ff_hot.
     - minor
     - Ron up to 500 ohm, droop at most 0.25 LSB.
     - ``bootstrap_ron`` at every corner and at 1.62 V and 85 C, ``bootstrap`` droop at ff_hot. Passes: Ron at most 298 ohm at the corners and 423 ohm at 1.62 V and 85 C, droop 0.056 mV at ff_hot.
   * - 8
     - Cs at ff_hot is 0.73 pF, so kT/C rises to 0.12 mV.
     - minor
     - Budget restated.
     - The ``model`` bench measures the top plate's capacitance with the switch open and takes kT/C from it at the corner's temperature. Passes: 941, 1074 and 820 fF a side at tt, ss_cold and ff_hot, 0.094, 0.077 and 0.110 mV differential, SNDR 60.58, 60.60 and 60.22 dB.
   * - 9
     - Bridges of another shape than the unit drift from it by 0.5 to 1.3 % at the capacitance corners.
     - minor
     - Bridges are drawn at the unit's width.
     - The drawn array has every bridge at the unit's 5 um width, and ``dnl_extracted`` reads 0.065, 0.066 and 0.096 LSB at tt, ss_cold and ff_hot. The model takes the extracted array's weights at each corner.
   * - 10
     - The bias generator draws 36 uW, not 20 uW.
     - minor
     - Budget restated.
     - ``active_power`` and the own row ``bias_power``. Passes: 0.107 mW active at tt, generator core 35.5 uW.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 11
     - pd raised during tracking with the clock stopped is never seen by a logic that runs only from clk, so the switch stays on, the bootstrap capacitor drains, and after release the stale conversion finishes with done.
     - serious
     - pd resets the state registers asynchronously, keeps ``data`` and gives no ``done`` for the cut conversion.
     - ``wake`` raises pd during tracking, stops the clock, releases pd and converts 0.25 us later (own row ``wake_fast``), and the own row ``wake_no_stale_done`` counts done pulses from the cut start to half a cycle before the restarted conversion's done. Passes: no done pulse and a restarted code 0 LSB from the settled one at all three corners.
   * - 12
     - A bias generator stuck at zero current passes ``bias_startup`` at once, and a dead converter passes ``wake`` and the DC rows with constant codes.
     - serious
     - Own rows hold the generator's final current to 7 to 14 uA after release and after two supply ramps, the settled wake code to 4 LSB of the code that the measured full scale gives, and the slope of the DC fit to 0.9 to 1.1.
     - ``bias_current``, ``bias_current_ramp``, ``bias_current_slow_ramp``, ``wake_settled``, ``dc_slope``, the last two since tightened to 1 LSB and 0.995 to 1.005. Passes: bias current 7.56 to 13.6 uA, settled wake code 0 LSB from the expected code, DC slope 0.9999, at all three corners.
   * - 13
     - The preamplifier's drains swing from steered to balanced between sampling and the end of a conversion and put about 1 fC (0.9 LSB) on the top plates through Cgd. The model has no such term and would still print 59 dB.
     - serious
     - The preamplifier outputs are shorted while ``sample`` is high. The model carries what rejoin leaves on the plates as a term of its own.
     - With the gates isolated and shorted while tracking (finding 14), the drains no longer reach the sampled plates, and while tracking the pull-ups hold both outputs at vdd with the tail off (the residual that ``comparator_op`` once printed read 0 mV whatever the equalizer did, finding 46). The model's rejoin term comes from the held sample just before and after rejoin in the ``model`` bench: at most 0.037, 0.030 and 0.063 LSB at tt, ss_cold and ff_hot, with the preamplifier's tail turning on at rejoin. Charge that the drains put on the plates during the comparisons is not in the term, and ``model_agreement`` covers it with the rest. Passes: 0 LSB at every corner.

Review of the first converter
-----------------------------

The first whole converter was read as netlists, benches and results, with
short block runs at one corner each and calculations from their curves.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 14
     - The preamplifier's input pair sat on the top plates while they tracked, and its gate capacitance drops by about 12 fF a side once one device is cut off. The held charge bent near mid scale by 0.5 to 0.7 LSB, which neither the DC set nor a model of bit weights and noise sees.
     - serious
     - The pair's gates sit behind isolation switches, off the plates and shorted to each other while ``sample`` is high, and join the plates on ``rejoin``.
     - ``model``: 15 held inputs over the full scale at every corner, brought to balance through the extracted array's weights, error less the best line, own row ``sampling_linearity`` at most 0.25 LSB. Passes: 0.140, 0.112 and 0.184 LSB at tt, ss_cold and ff_hot, against 0.651 LSB at tt on the first front end.
   * - 15
     - The sampling switch's bulk on vss made its threshold and channel charge follow the input (a cubic error of 0.16 to 0.67 LSB), and ``bootstrap_settling`` read the plate before the switch opened.
     - serious
     - The switch sits in an isolated p-well, held on vin while tracking and pulled to vss by ``rejoin``, at 2.5 um instead of 3 um. Settling is read after the switch opens.
     - ``model`` and ``bootstrap``. Passes: the bend as above; ``bootstrap_settling`` 0.050, 0.029 and 0.069 mV. A planted copy with the bulk back on vss read 0.128 LSB at tt against 0.138 LSB as built (one ``model`` run, outside CI), so at tt the well barely moves the bend. Its wiring is now read on the device and the copy is a ``[[fault]]`` (finding 31).
   * - 16
     - Summed top-plate steps across the whole bit swing read the first section heavy and the full scale 1.2 % off the converter's gain.
     - serious
     - The full scale comes from the input side: the held-sample measurement of the ``model`` bench brings each held input to balance with the array and fits input against code plus residue. ``dc`` and ``wake`` place their inputs from it (three inputs within half the full scale). Bit-weight ratios come from the array alone.
     - ``dc_slope`` tightened to 0.995 to 1.005 and ``wake_settled`` to 1 LSB. Passes: DC slope 0.9999, settled wake code 0 LSB from the expected code at every corner.
   * - 17
     - ``cdac_dnl`` took the magnitude of each step, so a swapped bit-0 pair passed while the converter lost half its codes.
     - serious
     - The deck keeps the signed steps and the DNL reader fails on a sign that differs from the driven pattern.
     - A reversed-sign weight record in ``tests/cases`` fails in ``tests/``; a copy of the deck with bit 0 swapped fails the bench. Passes: the test fails as it should, and ``dnl_yield`` reads 1.00 over 40 samples of the extracted array.
   * - 18
     - A section node behind a bridge gains 0.2 to 0.4 LSB of DNL a fF, and a switching bottom-plate track beside it acts as a bit that no bridge cancels.
     - serious
     - The array is drawn with each bit's bottom plate on its own track, no track beside or under a section node or top plate, grounded metal facing the tracks, and the bridges resized from the extracted section-node capacitance.
     - ``signoff/cdac_array.toml``: drc, lvs, pex and ``dnl_extracted`` (signed extracted weights, at most 0.2 LSB at every corner); ``dnl_yield`` on the extracted array; ``make cdac-coupling`` prints every bottom-plate net's coupling in LSB. Passes: drc and lvs clean, ``dnl_extracted`` 0.065, 0.066 and 0.096 LSB, ``dnl_yield`` 1.00; the worst coupling from another bit's net is 0.053 LSB (bot_n[0] into top_n).
   * - 19
     - The comparator benches took 10 uA from an ideal source, not from bias_gen (7.55 uA at ss_cold, 13.6 uA at ff_hot).
     - minor
     - Bias from bias_gen in every comparator bench.
     - ``comparator_op``, ``comparator_noise``, ``latch_delay``, ``comparator_offset``. Passes on the drawn comparator: headroom 0.077 V at ss_cold, noise 0.18 to 0.21 mV, latch delay 1.33 ns, offset sigma 4.66 mV.
   * - 20
     - ``bias_startup`` was loaded by a 2/1 um diode, not by the preamplifier's mirror.
     - minor
     - The preamplifier's mirror as the load.
     - ``bias_startup``. Passes: start-up from a 0.2 us supply ramp 0.22 to 0.27 us from the ramp's start, current 7.56 to 13.6 uA.
   * - 21
     - DC inputs rising in equal steps let memory of the previous conversion hide in the line fit as an offset.
     - minor
     - A fixed shuffled order.
     - ``dc``. Passes: line error 0.393 LSB at every corner.
   * - 22
     - The noise window started at the clock's 50 % crossing.
     - minor
     - The window starts at the latch tail's turn-on.
     - ``comparator_noise``. Passes: windows of 170, 260 and 185 ps from the tail's turn-on, noise 0.214, 0.211 and 0.242 mV.
   * - 23
     - ``preamp_gain`` took the magnitude, so a load with loop gain above 1 passed.
     - minor
     - Signed gain.
     - ``comparator_op``. Passes: gain 9.16, 9.46 and 8.38; a copy with cross-coupled loads wider than the diodes reads negative and fails.
   * - 24
     - Planted slips in the analysis code were missed: abs() dropped from the worst DNL and INL from codes, a garbled line beside valid ones, a spread signal, the coherent-frequency gcd, the percentile method, the bridges' share of mismatch, ``<`` for ``<=``, and a truncated SNDR record read as a low figure.
     - minor
     - Tests for each of those cases.
     - ``tests/``. Passes: 352 tests, the new cases among them; one of them showed a truncated record read as a low SNDR, which now fails.
   * - 30
     - The drivers of bits 4, 2 and 0 were sized and labelled for 2 units, while those bits hold 1 unit each.
     - minor
     - Each of those drivers is sized for its one unit (pfet 1 um, nfet 0.42 um) and labelled so.
     - ``dac_driver``. Passes: settling 2.74, 4.12 and 2.07 ns.

Review of the repaired front end
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 25
     - Rejoin, gate short and well release keyed to ``sample`` let an isolation switch close 0.1 to 0.4 ns before the sampling switch was off, refilling 20 to 65 % of the gates' nonlinear charge.
     - serious
     - The clock sets the order: ``sample`` falls on falling edge 4, and ``rejoin`` from ``sar_logic`` rises on rising edge 5, joining the gates and pulling the switch wells to vss. The gate short opens with ``sample``.
     - ``model`` drives the switches and the preamplifier from the synthesised logic in its held-sample deck. It prints the time from switch-off and short opening to rejoin (own row ``sampling_rejoin``) and reads each switch's own bulk on the device: its bulk-source voltage at turn-off (``sampling_well_low``, ``sampling_well_high``) and the time from switch-off until the bulk has fallen to a tenth of the held input (``sampling_well_release`` above zero, ``sampling_well_to_vss`` within a cycle). Passes: rejoin 30.77, 30.80 and 30.85 ns after switch-off at tt, ss_cold and ff_hot, the bulk at a tenth of the input 30.93 to 31.40 ns after it, and the bulk-source voltage at turn-off between -0.047 and -0.005 V. A planted copy whose gates join as the switches open read a bend of 0.131 LSB at tt against 0.138 LSB as built (outside CI), so at tt the half-cycle delay does not lower the bend. That copy stays as a listed miss in the pending list.
   * - 26
     - With the gates off the plates at sampling the input-referred full scale is 1.6 V x Cs/(Cs + Cp) without the preamplifier, and a top-plate step after rejoin reads 3 to 10 % low.
     - serious
     - Full scale from the input side (finding 16); the held gain is a model parameter.
     - ``dc_slope`` and ``wake_settled`` at every corner; ``full_scale_v`` from ``model``. Passes as finding 16; ``full_scale_v`` is 1.534, 1.542 and 1.524 V.
   * - 27
     - A bottom-plate track's coupling adds straight to its bit's weight on the top plate, about 1.2 LSB a fF.
     - moderate
     - Shield and no-track rule for the top plates too; the coupling table printed after extraction.
     - ``make cdac-coupling`` and ``dnl_extracted``. Passes: every bottom-plate net's coupling into the top plates and section nodes is printed, the worst from another bit's net 0.053 LSB.
   * - 28
     - A well tied to the source reaches vin before the plate at the start of tracking and forward-biases the plate's junction for a few tenths of a ns.
     - minor
     - The exception is bounded in the row: ``bootstrap_junction`` starts 50 ns after each edge, and the bench prints the peak as ``junction_peak_v``.
     - ``bootstrap``. The peak forward bias in the first ns of tracking is printed and not held; the settled row still misses for the recharge device (pending).
   * - 29
     - Settling read against vin fails a correct switch, whose constant pedestal is 1.3 to 2.2 mV.
     - minor
     - Compared with the value held by a second switch after a long track of the same input from its own source.
     - ``bootstrap_settling``. Passes: 0.050, 0.029 and 0.069 mV.

Review of the converter with its model
--------------------------------------

The converter as built with its model, logic bench, flow and datasheet was
reviewed from its netlists, benches and results, with short block decks and
two whole conversions at tt read as waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 31
     - ``sampling_well_release`` printed the same figure as ``sampling_rejoin``, because it was read from ``rejoin`` at the pull-down's gate. The p-well was never read, so a switch with its bulk on vss passed.
     - serious
     - The held-sample deck reads each switch's bulk-source voltage on the device at its turn-off (own rows ``sampling_well_low`` and ``sampling_well_high``, within 0.1 V of the input). ``sampling_well_release`` runs from switch-off until the switch's own bulk has fallen to a tenth of the held input, and ``sampling_well_to_vss`` holds the latest of those within the cycle before the first latch edge. The ``bootstrap`` bench reads the same bulk-source voltage after tracking 1.6 V and 0 V (``bootstrap_well_low``, ``bootstrap_well_high``).
     - ``model`` and ``bootstrap``. Passes: bulk-source voltage -0.047 to -0.005 V in ``model`` and -0.036 to -0.013 V in ``bootstrap``, release 30.93 to 31.40 ns after switch-off. The copy with the bulk on vss is now a ``[[fault]]`` caught by ``bootstrap_well_low`` (-1.573 V at tt); on the ``model`` bench at tt it read -1.499 V and a release 32.6 ns before switch-off, so ``sampling_well_low`` and ``sampling_well_release`` fail on it as well (outside CI).
   * - 32
     - ``model_agreement`` compared the transistor DC set with a model built from a 3-input held record and held flat beyond 0.75 V, where four of the eight DC inputs lie.
     - moderate
     - ``dc`` measures an 8-input held record over 0.95 of the assumed 1.52 V full scale, which spans the DC set, and builds its model with the same code as the ``model`` bench.
     - ``dc``. Passes: ``model_agreement`` 0 LSB at every corner, the DC line error 0.393 LSB.
   * - 33
     - The model's comparator outputs returned to 0 and 0 after the latch clock fell, while the SR latch holds its decision.
     - minor
     - The model holds each decision until the next latch clock.
     - ``logic_bench`` and ``model_agreement``. Passes: 3262 conversions checked with 0 failures, ``model_agreement`` 0 LSB.
   * - 34
     - The datasheet's DNL, INL and SNDR were those of a matched array.
     - minor
     - ``make mismatch`` converts through the model with the weights of each of the 40 fixed-seed mismatch samples of the extracted array and records the spread. The datasheet labels the matched figures as nominal and gives the spread.
     - ``make mismatch``, recorded in ``sweep/mismatch.md``. Done on commit 92d10bb: over the 40 samples, 95th-percentile \|DNL\|max 0.43 LSB on a ramp with noise on (0.37 LSB from the weights alone), \|INL\|max at most 0.51 LSB, SNDR from 59.53 to 60.60 dB against 60.58 dB matched (5th percentile 59.59 dB), no missing code.
   * - 35
     - The review table gave the sampling switch as 1.5 um, and the datasheet gave its on-resistance at full scale and at most 298 ohm.
     - minor
     - The table gives 2.5 um. The datasheet gives the on-resistance as the worst over a 0 to 1.6 V input, at the corners and at 1.62 V and 85 C.
     - Reading. Done.
   * - 36
     - ``rejoin`` fell on the edge on which ``sample`` rose, so the gate short and the isolation switches could join the plates, and the well switches could join vin to vss, for a few hundred ps set by gate delays.
     - minor
     - ``rejoin`` falls on the start edge and ``sample`` rises on the following falling edge, so tracking lasts four cycles and both ends of it are ordered by the clock.
     - ``logic_bench`` checks every conversion's ``sample`` window from half a cycle after the start edge; ``bootstrap_settling`` is read after four cycles of tracking. Passes: 3262 conversions checked; ``bootstrap_settling`` 0.050, 0.029 and 0.069 mV; the bend as under finding 14.
   * - 37
     - ``comparator_noise`` keeps 100 ohm from each input to the common mode, which the floating plates do not have.
     - minor
     - Said beside the bench: the two resistors add about 23 uV rms in quadrature at tt (0.2120 mV with them at 1 mohm against 0.2133 mV), so the figure errs high.
     - ``comparator_noise``, run once at tt with the resistors at 1 mohm, outside CI. Done.
   * - 38
     - Real conversions bend as the held-sample curve does, and the curve ended at 0.95 of an assumed 1.5 V, short of the measured full scale.
     - minor
     - The held-sample inputs reach 0.97 of an assumed 1.52 V, and the own row ``sampling_curve_span`` holds the curve's smaller end at 0.95 of the full scale that the same bench measures (0.961, 0.956 and 0.967 with the front end drawn). The bend on the drawn front end is 0.167, 0.171 and 0.210 LSB.
     - ``model``. Passes: the curve spans 0.960, 0.954 and 0.967 of the measured full scale, and the bend is 0.140, 0.112 and 0.184 LSB at tt, ss_cold and ff_hot.
   * - 44
     - Of 100 single slips planted in ``analysis/``, 26 that survived let a wrong figure or a bad input through.
     - moderate
     - A test for each: a known answer, unequal values in both orders, or a garbled input that must fail. No slip showed a fault in the code itself.
     - ``tests/``. Each of the 26 slips, planted one at a time in a copy with the whole suite run after it, now fails at least one test (26 of 26).

Review of the drawn front end and the 11-bit mode plan
------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 39
     - In the 11-bit mode a plate held at vcm and kicked upward at ss_cold returns too slowly through a transmission gate.
     - serious
     - The vcm switch is an nfet_01v8_lvt with its gate driven from vdda.
     - A vcm settling row at ss_cold. Not built: it comes with the 11-bit mode.
   * - 40
     - The 11-bit transistor rows at every corner would add about 105 CPU-minutes to CI.
     - moderate
     - The mode's transistor rows at tt in CI and at ss_cold and ff_hot in a recorded make target.
     - The CI time. Not built: it comes with the 11-bit mode. With the front end drawn the CI of this design took 1707 s and 192 CPU-minutes on 8 cores, over the 20 minutes and 120 CPU-minutes aimed at (pending ``ci_time``).
   * - 41
     - A tail switched at the mirror's gate would refill 0.7 pF from 7.6 uA at ss_cold in 52 to 65 ns, longer than the 31 ns before the first latch edge.
     - minor
     - The switch sits in the tail's drain (4 um nfet), on from ``rejoin`` on edge 5 until edge 15, so the mirror's gate line stays biased.
     - Before and after the gating, in Design notes: ``active_power``, ``preamp_settle`` from the off state, the held-sample bend, the DC line error, the offset sigma, ``comparator_noise`` and ``sndr``; the own rows ``first_decision`` and ``first_decision_drive`` at every corner. Passes: analog power 0.130 to 0.107 mW at tt, settling from off 1.15, 1.85 and 1.01 ns, ``first_decision`` correct with 11.7, 12.4 and 10.5 mV of drive at the latch edge.
   * - 42
     - The full scale of 1.509 V at ff_hot (front end on its schematics) already puts Cp past 5 % of Cs, and drawn top-plate wiring costs about 2 mV of full scale a fF.
     - minor
     - Top-plate nets of the drawn switch and comparator kept short, their extracted capacitance printed beside the full scale.
     - ``full_scale_v`` at every corner, with the extracted wiring on each top plate printed beside it by ``model`` (``switch_top_plate_ff``, ``preamp_top_plate_ff``, ``preamp_gate_ff``). Done: the switch adds 1.31 fF, the isolation switches 1.75 fF and the gates 8.55 fF after rejoin; the full scale is 1.534, 1.542 and 1.524 V, above the budget's floor.
   * - 43
     - The 11-bit budget left out hold droop.
     - minor
     - Droop added to the budget at its measured value; the mode's SNDR row stays at 63 dB.
     - The mode's SNDR row. Not built: it comes with the 11-bit mode.

Review of the co-simulated logic
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 45
     - ``comparator_offset`` reads the decision at the first latch edge after ``rejoin``, where the latch's tail node starts about 0.57 V higher than at the nine later edges.
     - minor
     - Read the offset over the same samples at a later decision too, once the comparator is drawn.
     - ``comparator_offset`` and the own row ``comparator_offset_later`` over the same 30 samples at tt, on the drawn comparator. Done: 4.66 mV sigma at both decisions, and -0.05 mV at both without mismatch. The first drawing of the preamplifier, asymmetric in its coupling, put 3.45 and 3.55 mV of offset on both (Design notes, drawn front end).
   * - 46
     - ``equalized_mv`` of ``comparator_op`` reads zero whatever the equalizer does, because the pull-ups hold both outputs at vdd while the tail is off.
     - minor
     - The figure is dropped. The equalizer conducts only while ``sample`` is high, when ``compare`` is low and the tail off, so no state of the converter shows it.
     - ``comparator_op`` on a copy with the equalizer removed read 2.2e-13 mV against 0 mV as built at tt. Done: the figure is gone and the bench's other figures are unchanged at every corner.
   * - 47
     - The SDC comment said the latch outputs return to reset after ``latch_clk`` falls, while the SR latch holds them.
     - minor
     - The comment is corrected; the hold constraint stays, as a conservative one.
     - Reading. Done.
   * - 48
     - An ``adc_bridge`` with thresholds 0.7 and 1.1 V clocked the SAR counter twice on one input of eight, through the unknown state between them.
     - serious
     - One threshold at half of ``vddd`` in every bridge into the logic.
     - ``agreement`` at every corner: codes equal, residues within 0.0013 LSB, events within 0.40 ns. On a copy with thresholds at 39 and 61 % of ``vddd``, ``agreement`` at tt failed in its full-scale measurement, where the echo check found ``sample`` unknown in the logic at 65.5 ns.
   * - 49
     - With functional models, ``sample`` and ``sample_b`` leave through separate bridges at one instant, and their order at the switches depends on the cells chosen.
     - serious
     - Every cell between a flip-flop output or ``clk`` and an analog-facing port is a kit cell of transistors wired as in the netlist. Stand-ins of the flip-flops' output stages (a kit inverter or buffer of their drive, fed by a bridge) moved the held sample by up to 0.046 LSB against the transistor netlist, so the 13 flip-flops that feed those cells are kit cells too, clocked in the circuit, with only their next state from the co-simulation.
     - ``agreement`` at every corner (``sample`` and ``sample_b`` within 0.05 ns of the transistor netlist) and ``sampling_linearity`` at every corner. Passes: bend 0.140, 0.112 and 0.184 LSB.
   * - 50
     - ``latch_clk = nor2(~compare, clk)`` can pass a runt pulse at rising edges 5 and 15, and with the logic co-simulated no whole-converter bench could show it.
     - moderate
     - ``power`` keeps the transistor logic at every corner, with own rows for a runt on ``latch_clk`` around edges 5 and 15 (``latch_clock_runt``, under 0.1 of vdd) and for the order of ``sample`` and ``sample_b`` at the edge that ends tracking (``sample_order``, above zero).
     - ``power``. Passes: runt 0.0077, 0.0049 and 0.0105 of vdd, order 0.067, 0.114 and 0.049 ns. A copy with the nor2's clock through a 3 ns RC and ``sample`` through an extra inverter pair read 1.00 and -0.039 ns at tt.
   * - 51
     - DC inputs placed as in ``dc`` land anywhere within a code, so with the two views 0.014 LSB apart a code flips with no fault in about 8 to 26 % of runs.
     - moderate
     - The agreement inputs sit at the centres of codes 61, 517 and 962 of the full scale measured at the corner; codes must be equal and residues within 0.02 LSB.
     - ``agreement`` (rows ``agreement_codes``, ``agreement_residue``, ``agreement_events``). Passes: every code equal to its expected code in both views at every corner.
   * - 52
     - The model sampled a near-Nyquist sine at the RTL's edge, about 2.8 ns before the co-simulated circuit, 3.9 LSB apart at the zero crossings.
     - moderate
     - The model takes the switches' turn-off measured in each deck, less the tracking lag measured in the same decks; bridge and unit delays keep events within 1 ns of the transistor netlist.
     - ``model`` at every corner (rows ``sndr_transistors`` and ``sndr_transistors_model``). Passes: 59.97, 60.62 and 59.59 dB over 64 conversions, every code within 1 LSB of the model. ``make sine`` over 256 conversions: 60.01, 60.44 and 60.26 dB, every code within 1 LSB.
   * - 53
     - The plan's CPU estimate assumed an idle machine.
     - moderate
     - Budget at loaded rates: 15 minutes on 8 cores and 100 CPU-minutes.
     - CI's wall and user time with the deck times at ss_cold, in the project overview. Missed: 1391 s and 168 CPU-minutes in the CI run of commit c0492ba, and 1707 s and 192 CPU-minutes with the front end drawn, most of it in the transistor sine (pending ``ci_time``).
   * - 54
     - Six slips in ``analysis/`` survived the tests, and the bridge writer kept refined bridges worse than the drawn ones under a 3 fF own-node coupling on bit 4.
     - moderate
     - A test with a known answer for each slip. The bridge writer rounds the refined, resized-only and drawn bridges to the grid and keeps the set with the least DNL.
     - ``tests/``. Each of the six slips, planted alone in a copy with the whole suite run after it, fails at least one test (6 of 6), and so does the writer's former choice of the refined bridges. No product code but the bridge writer needed mending.

