Design review
=============

The plan was reviewed before design work; that review worked concrete cases
from the kit's models and Liberty, without simulation. A second review of the
plan and the specification followed, also without simulation. Every finding is listed
below with the fix that went into the design and the run that covers it. The
status column gives the result of that run in the CI run of commit bb66070 on 2026-12-24 (a
clean clone, ``make check``), whose figures the project overview gives under
Results. A run that is not built yet says so.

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
     - ``dc`` and ``wake`` measure ``full_scale_v`` at every corner with the array's real loads and place their inputs from it. Passes in the sense that every row placed from it is met; the figure is 1.495 V at tt, 1.506 V at ss_cold and 1.479 V at ff_hot, under the 1.52 V floor of the Cp budget, which stands in the pending list.
   * - 2
     - With tracking as the idle state the bootstrap capacitor is empty after power-up or a long idle, and the first sample is wrong by up to full scale.
     - serious
     - Idle, reset and power-down hold, with the arrays at mid code. ``start`` opens five cycles of tracking.
     - ``wake`` starts from a supply ramp with pd high and no operating point (``uic``), and holds the first conversion 1 us after release to 2 LSB of the settled code at every corner. Passes: 0 LSB at all three corners.
   * - 3
     - pfet_01v8 diode loads leave the preamplifier outputs at 0.19 to 0.36 V at ss_cold, the lvt pair in triode and the latch below threshold.
     - serious
     - pfet_01v8_lvt loads, an lvt latch pair, 50 mV of Vds - Vdsat on every device.
     - ``comparator_op`` prints the least Vds - Vdsat at ss_cold and ff_hot (row ``preamp_headroom``), ``latch_delay`` the decision time at 0.5 LSB from the real preamplifier at ss_cold, ``comparator_noise`` runs at every corner. Passes: headroom 0.082 V at ss_cold and 0.153 V at ff_hot, latch delay 1.03 ns at ss_cold with both decisions correct, noise 0.15 to 0.29 mV.
   * - 4
     - Whole-converter decks with the logic on transistors take 6 to 15 minutes each, and a planted fault on ``dc_linearity`` would add 45 minutes.
     - serious
     - Circuit faults aim at short benches. The time of each whole-converter deck at ss_cold is recorded.
     - The CI log gives the wall time of the whole run, and the project overview gives the deck times at ss_cold under Results. Done: the CI run of commit bb66070 on 2026-12-24 took 970 s; at ss_cold ``dc`` took 15.7 minutes and ``wake`` 11.6 minutes, and both benches print their ``deck_minutes``. No planted fault is built yet.
   * - 5
     - A ``start`` seen while tracking either cut tracking short or was dropped.
     - minor
     - A start seen while converting is ignored.
     - The cocotb bench is not built yet (pending ``logic_bench``).
   * - 6
     - The boosted gate sits about 3.4 V above the grounded bulk, so "at most vdd across any two terminals" cannot hold.
     - minor
     - Gate-source, gate-drain and drain-source within vdd, junctions reverse-biased.
     - ``bootstrap`` prints the settled and peak terminal stress and the junction margin. Settled stress passes (margin 0 V: one device holds exactly vdd). The peak within 50 ns of a full-scale step misses by up to 0.95 V (stretch row), and the junction margin misses by 48 to 83 mV after three recorded attempts; both stand in the pending list.
   * - 7
     - A 150 ohm switch leaks enough to droop 0.8 LSB over a conversion at ff_hot.
     - minor
     - Ron up to 500 ohm, droop at most 0.25 LSB.
     - ``bootstrap_ron`` at ss_cold and ``bootstrap`` droop at ff_hot. Passes: Ron at most 295 ohm, droop 0.064 mV at ff_hot.
   * - 8
     - Cs at ff_hot is 0.73 pF, so kT/C rises to 0.12 mV.
     - minor
     - Budget restated.
     - The model, not built yet (pending ``sndr``).
   * - 9
     - Bridges of another shape than the unit drift from it by 0.5 to 1.3 % at the capacitance corners.
     - minor
     - Bridges are drawn at the unit's width.
     - The array's schematic has every bridge at 5 um width. The corner weights feed the model, not built yet.
   * - 10
     - The bias generator draws 36 uW, not 20 uW.
     - minor
     - Budget restated.
     - ``active_power`` and the own row ``bias_power``. Passes: 0.133 mW active at tt, generator core 35.5 uW.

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
     - ``wake`` raises pd during tracking, stops the clock, releases pd and converts 1 us later. The row ``wake`` takes the worse of the two wake cases, the own row ``wake_no_stale_done`` counts done pulses from the cut start to half a cycle before the restarted conversion's done. Passes: no done pulse and a wake error of 0 LSB at all three corners.
   * - 12
     - A bias generator stuck at zero current passes ``bias_startup`` at once, and a dead converter passes ``wake`` and the DC rows with constant codes.
     - serious
     - Own rows hold the generator's final current to 7 to 14 uA after release and after two supply ramps, the settled wake code to 4 LSB of the code that the measured full scale gives, and the slope of the DC fit to 0.9 to 1.1.
     - ``bias_current``, ``bias_current_ramp``, ``bias_current_slow_ramp``, ``wake_settled``, ``dc_slope``. Passes: bias current 7.55 to 13.6 uA, settled wake code 3 LSB from the expected code, DC slope 0.987 to 0.988, at all three corners.
   * - 13
     - The preamplifier's drains swing from steered to balanced between sampling and the end of a conversion and put about 1 fC (0.9 LSB) on the top plates through Cgd. The model has no such term and would still print 59 dB.
     - serious
     - The preamplifier outputs are shorted while ``sample`` is high. The model's charge term is not built yet.
     - ``comparator_op`` prints the residual across the outputs while tracking with the inputs 0.8 V apart: 22.5 mV at tt, 25.3 mV at ss_cold, 15.3 mV at ff_hot. The model term is not built and stands in the pending list (``model_sampling_charge``).
