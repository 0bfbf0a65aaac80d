Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
working concrete cases by hand from the kit's models and Liberty. A second
review of the plan and the specification followed. Every finding is listed
below with the fix that went into the design and the run that covers it. The
status column gives the result of that run in the CI run named in the README's
results table. A run that is not built yet says so.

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
     - ``dc`` and ``wake`` measure ``full_scale_v`` at every corner with the array's real loads and place their inputs from it. STATUS_FS
   * - 2
     - With tracking as the idle state the bootstrap capacitor is empty after power-up or a long idle, and the first sample is wrong by up to full scale.
     - serious
     - Idle, reset and power-down hold, with the arrays at mid code. ``start`` opens five cycles of tracking.
     - ``wake`` starts from a supply ramp with pd high and no operating point (``uic``), and holds the first conversion 1 us after release to 2 LSB of the settled code at every corner. STATUS_WAKE
   * - 3
     - pfet_01v8 diode loads leave the preamplifier outputs at 0.19 to 0.36 V at ss_cold, the lvt pair in triode and the latch below threshold.
     - serious
     - pfet_01v8_lvt loads, an lvt latch pair, 50 mV of Vds - Vdsat on every device.
     - ``comparator_op`` prints the least Vds - Vdsat at ss_cold and ff_hot (row ``preamp_headroom``), ``latch_delay`` the decision time at 0.5 LSB from the real preamplifier at ss_cold, ``comparator_noise`` runs at every corner. STATUS_CMP
   * - 4
     - Whole-converter decks with the logic on transistors take 6 to 15 minutes each, and a planted fault on ``dc_linearity`` would add 45 minutes.
     - serious
     - Circuit faults aim at short benches. The time of each whole-converter deck at ss_cold is recorded.
     - The CI log gives the wall time of the whole run, and the README gives the deck times at ss_cold. STATUS_TIME
   * - 5
     - A ``start`` seen while tracking either cut tracking short or was dropped.
     - minor
     - A start seen while converting is ignored.
     - The cocotb bench is not built yet (pending ``logic_bench``).
   * - 6
     - The boosted gate sits about 3.4 V above the grounded bulk, so "at most vdd across any two terminals" cannot hold.
     - minor
     - Gate-source, gate-drain and drain-source within vdd, junctions reverse-biased.
     - ``bootstrap`` prints the settled and peak terminal stress and the junction margin. STATUS_STRESS
   * - 7
     - A 150 ohm switch leaks enough to droop 0.8 LSB over a conversion at ff_hot.
     - minor
     - Ron up to 500 ohm, droop at most 0.25 LSB.
     - ``bootstrap_ron`` at ss_cold and ``bootstrap`` droop at ff_hot. STATUS_DROOP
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
     - ``active_power`` and the own row ``bias_power``. STATUS_POWER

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
     - ``wake`` raises pd during tracking, stops the clock, releases pd and converts 1 us later. The row ``wake`` takes the worse of the two wake cases, the own row ``wake_no_stale_done`` counts done pulses in between. STATUS_ABORT
   * - 12
     - A bias generator stuck at zero current passes ``bias_startup`` at once, and a dead converter passes ``wake`` and the DC rows with constant codes.
     - serious
     - Own rows hold the generator's final current to 7 to 14 uA after release and after two supply ramps, the settled wake code to 4 LSB of the code that the measured full scale gives, and the slope of the DC fit to 0.9 to 1.1.
     - ``bias_current``, ``bias_current_ramp``, ``bias_current_slow_ramp``, ``wake_settled``, ``dc_slope``. STATUS_DEAD
   * - 13
     - The preamplifier's drains swing from steered to balanced between sampling and the end of a conversion and put about 1 fC (0.9 LSB) on the top plates through Cgd. The model has no such term and would still print 59 dB.
     - serious
     - The preamplifier outputs are shorted while ``sample`` is high. The model's charge term is not built yet.
     - ``comparator_op`` prints the residual across the outputs while tracking. The model term stands in the pending list.
