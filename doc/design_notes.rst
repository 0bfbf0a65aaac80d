Design notes
============

Each entry is a failure met while the converter was brought up, with its cause
and the fix that went in.

Comparator
----------

Preamplifier tail out of headroom
   The first pair (4/0.25 um lvt) needed about 0.66 V of gate drive at 20 uA,
   which left the tail 0.14 V and a negative Vds - Vdsat (-38 mV at tt). The
   pair was widened to 24/0.18 um for weak inversion and the tail mirror made
   60/1 um.

Preamplifier gain under 5 at ff_hot
   With a 0.15 um pair and 2:1 cross-coupled loads the gain was 4.8 at ff_hot.
   The load ratio was raised to 3:2 and the pair length to 0.18 um, which gives
   7.9 to 9.9 over the corners.

Latch repeated its last decision at ff_hot
   The StrongARM nodes drove a NAND SR latch directly, whose input capacitance
   depends on the stored state, so the load favoured the previous decision.
   Inverters now buffer the StrongARM into a NOR SR latch, which loads both
   sides equally in reset.

Power-down leakage of the latch logic
   Minimum-length pfet_01v8 in the SR logic leaked about 170 nA at ff_hot. They
   were changed to pfet_01v8_hvt, as the standard cells use, and the current
   fell to 0.54 nA.

Equalizer residual
   With 1 um equalizing switches the fully steered preamplifier left 135 mV
   across its outputs while tracking. The switches were widened to 6 um, which
   leaves 15 to 25 mV.

Preamplifier settling through the gate isolation
   With 0.5 um isolation switches and the bias from bias_gen, ``preamp_settle``
   read 28.13 ns at ss_cold against 25 ns (6.01 ns before the switches; 27.87
   ns with the ideal 10 uA source, so the bias was not the cause). The
   Miller-loaded gates charged through the switches' resistance. At 1.5 um
   the figure is 11.07 ns at ss_cold (``signoff sim signoff/adc.toml
   comparator_op --corner ss_cold``, 2026-12-25).

Offset decisions out of order
   The first offset bench took decisions within 1 mV of the trip point out of
   order at the default tolerance, and read a nominal trip of 1.05 mV. With
   reltol = 1e-5 the decisions are monotonic and the nominal trip lies between
   0 and 0.02 mV. ``latch_delay`` uses the same setting (0.91 ns at ss_cold).
   The first cut also stopped with "timestep too small", which gear
   integration cured.

Latched preamplifier read as a positive gain
   A signed gain alone did not catch a load with loop gain above 1: with
   cross-coupled loads made wider than the diodes the operating point had
   already latched at zero input, and the small-signal gain there read +11.5.
   An operating point whose outputs differ by more than 1 mV at zero input now
   counts the gain as negative (-11.5 on that copy, which fails the row).

Noise window from the clock
   The window of ``comparator_noise`` now starts where the latch tail's gate
   crosses its threshold. Measured from the clock's 50 % crossing it was 80,
   265 and 20 ps at tt, ss_cold and ff_hot; from the tail it is 170, 260 and
   185 ps.

Array and converter
-------------------

Bit weights read from top-plate steps
   The first cdac_dnl deck toggled each bit from mid code and read the top-plate
   step, with the sampling switches and the preamplifier on the top plates. The
   first section came out 2.7 % heavy against the later ones and no sample met
   the DNL limit. The top plates moved by up to 0.75 V, and the voltage-dependent
   capacitance of the switch junctions and the preamplifier's gates made large
   steps larger. Every decision of a conversion is taken with both top plates at
   the common mode, where that capacitance holds a fixed charge, so it does not
   enter the decision thresholds. The deck now drives the array alone, whose top
   plates carry only linear capacitance. The step method with the real loads
   stays in the full_scale deck, where the large-signal gain is wanted.

Weights read as charge
   A second cdac_dnl deck held the top plates with sources at 0.8 V and
   integrated their current. The integral of the current spikes carried errors
   near 1 % on the small bits, larger than the mismatch being measured, and gave
   ``|DNL|`` up to 0.68 LSB. The linear top plates of the present deck are read as
   voltages, which ngspice resolves far better.

Floating section nodes
   The section nodes of the array connect only to capacitors, so the operating
   point was singular and ngspice fell back to a transient operating point. The
   first whole-converter run then took over 25 minutes and was stopped. The decks
   now set rshunt to 1 Tohm, which gives every node a DC path. The leakage that it
   adds is under 2 pA, or a few microvolts over a conversion.

Latch decided the wrong way in the whole converter
   The first whole-converter run at tt gave codes that had nothing to do with
   the inputs. The latch decided against 0.9 V at its inputs in every other bit
   cycle, although the same latch decided correctly alone with a 0.1 ns step
   limit. With a 2 ns step limit ngspice crossed the whole regeneration in one
   0.5 ns step after the latch clock edge. Gear integration alone cured the
   first conversions but not a later one at mid scale (0.73 V against the
   decision), and a 0.5 ns step limit with gear still decided against 0.85 V
   in another conversion, where one 0.16 ns step crossed the regeneration. A
   0.25 ns limit alone also failed. A 0.5 ns limit with gear and trtol = 1 gave
   the same codes as a 0.1 ns limit and as reltol = 1e-4, so the
   whole-converter decks use it, at about three times the first run time.

Window of the stale-done count in the wake bench
   The first window for done pulses of the cut conversion opened at the edge
   of the cut start, where the done pulse of the conversion before it falls,
   and counted that pulse. It now opens half a cycle later. It also closed at
   the restart, while a cut conversion that went on after the clock came back
   would raise done about 13 cycles later, so the count could not see the
   fault that it is there for. It now closes half a cycle before the done of
   the restarted conversion. With this window, a copy of the logic
   without the asynchronous power-down reset gives ``aborted_done = 1`` at tt
   while the wake row stays at 0 LSB (``signoff sim signoff/adc.toml wake
   --corner tt`` on that copy, 2026-12-24); the logic as committed gives 0.

Sampling front end
------------------

Held sample bent by the preamplifier and the switch
   The ``sampling`` bench, run on the first front end (preamplifier gates on
   the top plates while tracking, switch bulk on vss, 3 um switch), read a
   held-sample error of 0.651 LSB at tt against the best straight line, an S
   curve with +0.65 LSB at +0.29 V and -0.64 LSB at -0.29 V. The pair's gate
   capacitance falls once one device is cut off, and the switch's threshold
   and channel charge followed the input. The gates now sit behind isolation
   switches, shorted to each other while ``sample`` is high and joined to the
   top plates by ``rejoin`` at rising edge 5, and the switch sits in its own
   p-well, on vin while tracking and on vss from rejoin. With a 1.5 um switch
   the bend fell to 0.083 LSB at tt and 0.120 LSB at ff_hot (``signoff sim
   signoff/adc.toml sampling``, 2026-12-25, on the array as first drawn), and
   with the 2.5 um switch of the next entries the CI run of commit 9dfe0c5
   gives 0.154, 0.124 and 0.221 LSB at tt, ss_cold and ff_hot. The words that
   balance inputs either side of zero differ across the major carry, so the
   curve also carries the array's own nominal step there, up to the 0.1 LSB of
   ``dnl_extracted``.

Kit diode of the isolated p-well stalled the transient
   The kit's p-well to deep n-well diode subcircuit stopped every bench of the
   switch with "timestep too small" as soon as the well was switched onto vin
   (23 ns into the bootstrap bench at tt, 601 ns into a droop-only deck). A
   plain diode model with the same nominal junction and saturation
   parameters, typed into the schematic, runs through. Its capacitance has no
   corner spread, which moves a few fF on the well and enters no row.

Settling reference disturbed the switch under test
   The settling row compares the held value with that of a second switch
   that tracks the same input for longer. Fed from the same source, the
   second switch's start of tracking dragged vin down, coupled onto the
   gate of the switch under test, and read as a stress margin of -2.9 mV. The
   reference now has its own source and the margin is 0 V again.

Settling reference with a drooped gate
   A reference that tracked for 1.28 us against the 0.28 us of the switch
   under test read 1.22 mV of settling error at ff_hot, because its boosted
   gate droops about 70 mV/us and the pedestal follows the gate. The plates
   had settled. The reference then tracked for 4.5 cycles to the new level
   first, then took the same 4.5-cycle track as the switch under test, and
   the error was 0.069 mV at ff_hot (``signoff sim signoff/adc.toml bootstrap
   --corner ff_hot``, 2026-12-25). Both tracks are four cycles since tracking
   starts half a cycle after ``rejoin`` falls, with the same 0.069 mV.

Bootstrap bench stalled at -40 C
   At every -40 C corner, the locked ss_cold among them, the bootstrap bench
   stopped with "timestep too small" 71 ns into the supply ramp. The isolated
   wells float about 0.35 V above the ramping vdd until rejoin comes up, and
   the well diode sat forward-biased on femtoamperes. The deck now sets
   rshunt to 1 Tohm, as the converter decks do, and runs at every corner.

Sampling switch too narrow at low supply and high temperature
   Cut to 1.5 um, the switch read 505 ohm at ff_hot and 686 ohm at ff, 1.62 V
   and 85 C against 500 ohm (the crossings below). At 2.5 um it reads 298 ohm
   at ff_hot and 400 ohm at 1.62 V and 85 C on the ff_hot models, which the
   own row ``bootstrap_ron_hot_low_supply`` now holds at every corner. The
   wider switch costs held-sample linearity: the bend rose from 0.122 to
   0.154 LSB at tt and from 0.152 to 0.221 LSB at ff_hot (``sampling`` on the
   array as drawn now, before and after, the second from the CI run of commit
   9dfe0c5).

Well release read before the release
   The first release measure, the p-well leaving the input by 50 mV, fired
   22 to 31 ps after switch-off. The floating well is pulled down by the
   falling gate through the gate capacitance of the switch and of its well
   device, well before rejoin turns on the pull-down. The row now takes the
   release from rejoin reaching 10 % of vdd at the pull-down's gate. On a
   copy of the logic whose rejoin rises one cycle early (rising edge 4, before
   the switches open), ``sampling`` at tt read -31.7 ns for both times and a
   bend of 0.542 LSB, so all three rows fail on it (2026-12-25).

Residues read with a tight tolerance
   With reltol = 1e-5 the three-input full-scale measurement took 6.2 minutes
   at tt, against 3.3 minutes at 1e-4. The residues of the two runs agreed to
   13 uV at 20 mV (0.004 LSB), and closer near balance, so the held-sample
   decks use 1e-4.

Bridges sized for wire loads that the schematic no longer had
   With the wire-load estimates gone from the array's schematic and before
   the drawn array was in the configuration, the ``sampling`` bench at ff_hot
   saw the residue fall across the major carry (P word 511 to 512, 2.80 mV
   to 0.02 mV), because the bridges were still sized up for estimated
   parasitics. The benches now simulate the extracted array, whose bridges
   are resized from its own extraction.

DC line error before and after the front-end repair
   The CI run of commit bb66070 gave a DC line error of 0.583 LSB at tt and
   0.679 LSB at ff_hot with the first front end. After the repair, the CI run
   of commit c56f55f gives 0.417 LSB at tt, 0.310 LSB at ss_cold and 0.417 LSB
   at ff_hot, with slopes of 0.9990 to 0.9994.

Expected wake code rounded instead of truncated
   The first wake run after the repair read a settled error of 1 LSB at tt,
   the whole of the tightened row. The bench expected ``round(vin / LSB) +
   512``, while a code covers the LSB above its own transition, and the input
   sat 0.8 LSB above a transition. The bench now places its input in the
   middle of a code (204.5 LSB above mid scale) and expects the truncated
   code, and the settled error is 0 LSB at tt.

Sampling switch and bias generator
----------------------------------

Start-up left on at -40 C and 1.98 V
   At -40 C and 1.98 V the start-up's sense device M7 lost to its pull-up M6,
   and the injector's gate stayed at 1.21 V against 0.07 V at 1.62 V, so the
   start-up kept feeding the core and the current rose from 7.3 to 10.0 uA
   with the supply at ff with high res and cap. No row missed. M7 is now 4 um
   wide, which brings the gate to 0.02 V.

Power-down leakage of the bias generator
   A short pfet_01v8 in the pd inverter leaked 37 nA at ff_hot, for 44 nA in
   all against the 50 nA budget. It was lengthened to 1 um, which brings the
   total to 7 nA.

False current tail after power-down release
   At ff_hot the output current showed a 3 % tail lasting about 1 us, which read
   as 1.99 us of settling. It came from the trapezoidal integration on the diode
   load and disappears with a resistor load or with gear integration, which the
   block decks now use.

Bias generator over its power budget
   The core drew 37.7 uW at tt against 36 uW. Each branch was cut to 9.5 uA with
   a longer resistor, and the output device widened by 1.06 so that about 10 uA
   still leaves the ibias pin.

Bias current spread
   A sizing in stronger inversion gave a ratio of 2.1 between ff_hot and
   ss_cold. Weak-inversion units (10 um, 8:1) bring it to 1.8, inside the 7 to
   14 uA band.

Bootstrap capacitor well
   With the PMOS wells tied to the capacitor's top plate, the well sat 0.24 V
   below vdd in hold after the power-up ramp. The well is now switched, to vdd
   in hold and to the capacitor top while tracking.

Bootstrap gate discharge
   A floating node under the discharge device would have left that device with
   vin + Vth across it while tracking. The node is now driven to vdd while
   tracking.

Forward-biased junction of the bootstrap recharge device
   While tracking an input near 0 V, charge sharing with the boosted gate leaves
   the bootstrap capacitor's top 50 to 80 mV below vdd, so the vdd-side
   diffusion of the recharge pfet is forward-biased by that much. Three
   attempts are recorded, with the least reverse bias over tt, ss_cold and
   ff_hot. With the well on the capacitor top, -0.24 V. With a switched well
   and a 0.4 pF capacitor, -0.056 to -0.106 V. With a smaller switch and gate
   load (the present design), -0.048 to -0.083 V. An NMOS recharge device with
   a clock doubler would take that diffusion out of the well, but it is only
   boosted while sample toggles, so after a supply ramp the capacitor would
   charge to vdd - Vth, which is the power-up fault that idle hold removes. The
   row bootstrap_junction stays unmet with its best figure.

Bus pins of the driver
   A single pin labelled in[9:0] netlisted as comma-joined names, which ngspice
   took as one node, and the matrix was singular. The driver now has ten
   separate pins a bus, written in port order.

Drawn array
-----------

Large-metal halo at the spare dummies
   Spare dummies whose top plates were merged into a grounded met4 frame gave
   4, then 8, met4.5a markers. Each spare now has its own top plate, tied to
   its met3 by a via3, and the markers are gone.

Heavy section nodes in the first extraction
   The first drawing put a met2 shield under the bridges and a grounded frame
   around the low rows. The section nodes carried 18.2, 18.1 and 14.6 fF to
   ground, bot_p[5] coupled 0.232 fF (0.28 LSB) into top_p through bridge 1's
   plate, and the nominal DNL was 2.80 LSB. The tracks of the low rows now
   run under the ring rows, nothing is drawn under the bridges, and grounded
   met3 guards sit beside each bridge and along the row gaps, which gives 6.1
   to 7.8 fF and 0.28 LSB with the search's bridges.

Coupling between the two halves
   bot_p[9] coupled 0.155 fF into top_n. A grounded met3 sheet over the risers
   brought it to 0.113 fF, 5 um gaps where P rows face N rows to 0.081 fF, and
   vss in the outer track slot to 0.037 fF.

Bridges sized on the carries alone
   Sizing the bridges so that every major carry is exact left 0.123 LSB,
   because the bit-4 unit beside a bridge tab couples 2.81 fF to its node
   against 2.59 fF a unit for bit 5. A search on the nominal ``|DNL|max`` over
   the three bridge lengths brings it to 0.075 LSB predicted and 0.065 LSB
   extracted.

Top-plate parasitic of the drawn array
   The array as first drawn put 61.4 fF from top_p to vss and 7.6 fF to the
   substrate (60.1 and 6.1 fF on top_n), from a grounded met4 frame 0.5 um
   beside every unit's top plate. The ``sampling`` bench gave a full scale of
   1.463 V at tt and 1.444 V at ff_hot, against the 1.52 V of the parasitic
   budget. In one recorded attempt the frame was removed, the dummies keep
   their met4 only in a band away from the straps, grounded met2 covers the
   tracks in the gaps of the first-section rows, and a 1 um grounded met4
   strip runs down the gaps where P rows face N rows. The top plates then
   carry 19.6 and 19.2 fF to vss and 11.4 and 9.7 fF to the substrate, and the
   full scale is 1.522 V at tt, 1.532 V at ss_cold and 1.510 V at ff_hot
   (``sampling``, 2026-12-25, with the 1.5 um switch), and 1.520, 1.530 and
   1.509 V with the 2.5 um switch (the CI run of commit c56f55f). At ff_hot
   the MIM is about 14 % low while the wiring is not, so the budget is still
   missed there by 11 mV.

Ring top plates left floating
   With the frame gone, the ring dummies' top plates lost their only
   connection and LVS counted 72 capacitors against 28. Each ring unit now has
   its own met4 and via to the ring.

Tracks seen through the row gaps
   Without the frame, the met1 tracks of the first section saw the top-plate
   straps through the gaps inside each row. A track couples by its length,
   not by its unit count, so bit 9 took 2.59 fF a unit against 2.64 fF for
   bits 8 to 6, and the nominal DNL after resizing the bridges was 0.31 LSB.
   Grounded met2 over the gaps brings the units to 2.570 to 2.581 fF and the
   DNL to 0.067 LSB.

Top plates coupled to each other
   Without the frame, top_p to top_n rose from 0.12 to 1.22 fF and bot_p[9]
   to top_n to 0.060 LSB. The grounded met4 strip in the P to N gaps restores
   0.12 fF and 0.053 LSB at a cost of about 2.3 fF to ground on each top
   plate. Coupling between the plates counts twice in a differential step,
   so the full scale comes out about even.

Width of the dummy bands
   A 0.8 um dummy band whose tab started 0.7 um up failed m4.1 and met4.1
   (116 KLayout and 58 Magic errors). The tab now starts 0.1 um up.

Planted fault that made a new net
   The first draft of the layout fault put its via past the end of the bit-8
   track, which made an isolated net rather than a wrong connection. The via
   now lands on a unit that sits right of a bit-8 unit, and LVS reports the
   bit-9 and bit-8 capacitance moved by one unit.

Crossing corners
----------------

``make crossings`` runs the shortest bench of every analog block once at the
crossings that the specification's ranges allow, outside CI, and writes
``crossings/results.md``: slow and cold (ss_cold), fast and hot at low supply
(ff, 1.62 V, 85 C), and passives against transistors at both ends of supply and
temperature (ss with low res and cap, ff with high). The run of 2026-12-25 on
the design as committed gave the table below, reduced to the worst figure of
each row over the six crossings. The junction and peak-stress rows of the
bootstrap bench miss at every corner and stand in the pending list.

.. list-table::
   :header-rows: 1

   * - Row
     - Worst at the crossings
     - Where
     - Limit
   * - ``bootstrap_ron``
     - 399.9 ohm
     - ff, 1.62 V, 85 C
     - at most 500 ohm
   * - ``bootstrap_settling``
     - 0.054 mV
     - ss low res and cap, 1.98 V, 85 C
     - at most 0.39 mV
   * - ``bootstrap_droop``
     - 0.056 mV
     - ff, 1.62 V, 85 C
     - at most 0.39 mV
   * - ``driver_settling``
     - 4.12 ns
     - ss_cold
     - at most 20 ns
   * - ``dnl_nominal`` (extracted array)
     - 0.144 LSB
     - ff high res and cap, 1.62 V, -40 C
     - at most 0.2 LSB
   * - ``bias_startup``
     - 0.27 us
     - ss_cold
     - at most 1 us
   * - ``bias_current``
     - 14.38 uA (missed)
     - ss low res and cap, 1.98 V, 85 C
     - 7 to 14 uA
   * - ``preamp_headroom``
     - 0.080 V
     - ss low res and cap, 1.62 V, -40 C
     - at least 0.05 V
   * - ``preamp_settle``
     - 11.1 ns
     - ss_cold
     - at most 25 ns
   * - ``latch_delay``
     - 1.06 ns
     - ss low res and cap, 1.62 V, -40 C
     - at most 20 ns
   * - ``comparator_noise``
     - 0.26 mV
     - ff, 1.62 V, 85 C
     - at most 0.6 mV

Three cases were mended. The bootstrap bench stalled at every -40 C corner,
the sampling switch missed its on-resistance at low supply and high
temperature, and the bias start-up stayed on at -40 C and 1.98 V; each has its
entry above. The on-resistance case is kept as the own row
``bootstrap_ron_hot_low_supply``. The bias current of 14.38 uA at ss with low
res and cap, 1.98 V and 85 C is the product of the low resistors, the
weak-inversion rise with temperature and about 5 % of supply sensitivity. A
longer R1 (8.8 um) brings it to 13.88 uA but leaves under 1 % of margin at
both ends of the 7 to 14 uA band, so the case is listed rather than mended.

Model and logic
---------------

The ``sampling`` bench of the entries above is now the held-sample part of
the ``model`` bench, with the same inputs and rows.

Held sample read several codes from its trial word
   The ``model`` bench first placed its 15 held-sample inputs from the assumed
   1.5 V full scale, without the separate three-input estimate that the
   earlier ``sampling`` bench ran first. Each balance then lay up to 7.5 codes
   from its trial word, and the balance code was extrapolated with that word's
   own step, whose error is up to 6 % at a section carry. ``bend_lsb`` read
   0.396 LSB at tt (``signoff sim signoff/adc.toml model --corner tt``), of
   which the front end held 0.122 LSB. The held sample is now read in LSB of
   the measured top-plate step (the step in volts over the array's own step
   at that word, from the extracted weights) and brought to balance through
   the weights of every word. The same run then gave 0.168 LSB, and the
   estimate run is no longer needed.

What the held-sample curve contains
   The balance codes carry the array's own error at each input as well as the
   front end's. The model keeps the two apart, so that the array is not
   counted twice: the switches' part comes from the sample just before the
   gates rejoin (in volts, against the input), the part that rejoin adds
   comes from the difference to the held sample after it, and the array's
   part comes from the extracted weights. At tt the switches' part has a
   bend of 0.122 LSB and rejoin adds at most 0.014 LSB.

Comparator decks inside the model bench
   The ``model`` bench first ran the ``comparator_noise`` deck against the
   netlist that signoff writes for the bench, and ngspice stopped with an
   unknown subcircuit: that netlist holds only the kit cells of its listed
   blocks, not the inverters that load the latch in the deck. The bench now
   adds each kit cell that a deck uses and the netlist lacks, from the kit's
   cell file, and the deck gave 0.2137 mV at tt, as the ``comparator_noise``
   bench does.

Whole-converter decks without a thread count
   The decks that ``dc``, ``wake`` and the held-sample measurement write had
   no ``set num_threads=1``. A running deck showed one thread, so no figure
   moved, but the line is now in each of them.

Repeated names in the model's parameter file
   The parameter reader counted lines only, so a file in which one weight was
   given twice and another left out passed, with the missing weight at zero.
   Every value now has a flag, and a name given twice stops the model.

Comparator inputs not constrained for setup
   The first flow constraints gave ``cmp_p`` and ``cmp_n`` a minimum input
   delay without ``-add_delay``, which replaced the maximum one, so no setup
   path from the latch was timed. With ``-add_delay`` the worst setup path at
   the slow corner runs from ``cmp_p`` to a ``dac_n`` register, with 3.57 ns.

Thin hold at the fast corner
   With a hold margin of 0.1 ns the routed hold slack at the fast corner was
   0.085 ns, on the ``pd`` removal path into the reset pins. A margin of 0.2
   ns gives 0.20 ns with three hold buffers (``bash flow/run.sh``).

Logic bench that hung on a logic fault
   The back-to-back test waited for ``done`` without a bound, so a copy of the
   logic that restarts on ``start`` while busy hung the bench. Every wait is
   now bounded by the cycles the test needs, and each test by 5 ms of
   simulated time.

Planted faults on the held sample
   Two slips aimed at the held sample were planted and run through the
   ``model`` bench at tt (``signoff sim signoff/adc.toml model --corner tt``
   on a patched copy), and neither moved it the way the front end's design
   expected. With the sampling switch's bulk on vss in place of its own
   p-well, ``bend_lsb`` read 0.128 LSB and ``sndr_db`` 60.55 dB, against 0.168
   LSB and 60.52 dB as designed. With the isolation switches driven by
   ``sample_b`` and ``sample``, so that the gates join the plates as the
   switches open rather than half a cycle later, the figures were 0.094 LSB
   and 60.66 dB. At tt on this design neither the switch's well nor the
   half-cycle delay of ``rejoin`` lowers the bend. The gate isolation while
   tracking is what removed the 0.651 LSB of the first front end. Both
   patches stay in ``tests/faults/`` as listed misses in the pending list.
   The circuit fault that moves a figure of the model is the preamplifier's
   cross-coupled loads wired as diodes, caught by ``preamp_gain`` (2.81 at
   tt, limit 5). It raises ``comparator_noise`` from 0.214 to 0.409 mV at tt,
   which the model takes, and the ``model`` bench on the patched copy gave
   59.87 dB against 60.52 dB.
   With the logic co-simulated (the settings of commit 9461bf8, not run again
   on the final ones), the gates joined as the switches open gave
   0.113 LSB of bend, 60.69 dB from the model and 60.06 dB from the 64
   transistor conversions, against 0.139 LSB, 60.58 dB and 59.69 dB as built
   (same command on the patched copy, 2026-12-25), so it is still a listed
   miss.

New benches on broken copies
   Each new figure was read once on a copy with a slip in it, outside CI.
   The model with bits 8 and 9 of ``dac_p`` swapped in the logic gave 14.9
   dB on the ``model`` bench's sine and tt parameters (60.52 dB as built,
   code for code the bench's record). The ``dc`` set through the model with
   ``weight8`` at 250 in place of 256.03 moved four of the eight codes by 6
   or 7, against none as built. The flow with a 5 ns clock gave a setup slack
   of -1.63 ns at the slow corner. The logic bench caught the inverted bit 0
   of its planted fault (3222 failures) and each of eight other slips of the
   logic.

CI over its 30-minute aim
   With the ``model`` bench in, CI on a clean clone took 1905 s (commit
   c257275). The benches are dispatched in the order of their first row, so
   the third ``model`` run found no free core until a ``wake`` run ended after
   17 minutes, and it ran alone at the end for about 6 minutes. The bench now
   runs its held-sample inputs as two decks at once, one thread each, and CI
   took 1622 s (commit e6b760e). The bend moved by at most 0.004 LSB and the
   SNDR by at most 0.01 dB, because the second deck's first input no longer
   follows another. The machine's speed varied by more than either change:
   the same three-input held-sample deck took 81 s with three decks at once in
   the morning and 137 s alone two hours later.


Preamplifier gating and the sampling edges
------------------------------------------

The preamplifier's tail now conducts only while the converter compares. A 4 um
nfet in the tail's drain, between the 60/1 um mirror device and the input
pair, is driven by ``compare`` from ``sar_logic``, which is high from edge 5
(``rejoin``) to edge 15. The mirror's gate line stays biased, because refilling
its 0.7 pF from the generator would take longer than the 31 ns before the
first latch edge. In the same change ``sample`` became a register on the
falling clock edge: ``rejoin`` falls on the start edge and the switches close
half a cycle later, so both ends of tracking are ordered by the clock and
tracking lasts four cycles. The two changes went in together, and the figures
below compare the design before them (the CI run of commit e6b760e, whose
design is that of commit 312fbfa, and ``power`` at ss_cold and ff_hot on a
clean clone of 312fbfa) with the design after them (the CI runs of commits 0679a8d and eb2b0d3,
equal figure for figure, and ``power`` at ss_cold and ff_hot on the same
circuits).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Bench
     - tt, before / after
     - ss_cold, before / after
     - ff_hot, before / after
   * - Analog power (mW)
     - ``power``
     - 0.130 / 0.107
     - 0.083 / 0.074
     - 0.191 / 0.154
   * - Preamplifier settling (ns)
     - ``comparator_op``
     - 6.09 / 6.15
     - 11.07 / 11.15
     - 4.73 / 4.75
   * - Settling from the off state (ns)
     - ``comparator_op``
     - none / 1.15
     - none / 1.85
     - none / 1.01
   * - Held-sample bend (LSB)
     - ``model``
     - 0.164 / 0.138
     - 0.226 / 0.115
     - 0.178 / 0.186
   * - DC line error (LSB)
     - ``dc``
     - 0.417 / 0.393
     - 0.310 / 0.393
     - 0.417 / 0.393
   * - Offset sigma, 30 samples (mV)
     - ``comparator_offset``
     - 4.45 / 4.27
     -
     -
   * - Comparator noise (mV)
     - ``comparator_noise``
     - 0.214 / 0.213
     - 0.211 / 0.211
     - 0.242 / 0.242
   * - SNDR (dB)
     - ``model``
     - 60.52 / 60.58
     - 60.33 / 60.60
     - 60.21 / 60.22

The analog power falls by 23, 10 and 37 uW, close to 6/16 of the tail's
share. ``preamp_settle`` now takes the worse of the settling after a DAC step
and the settling from the off state, which at 1.0 to 1.9 ns is the shorter;
the step figures moved by under 0.1 ns with the tail switch's drop. The
preamplifier's headroom at ss_cold fell from 0.097 to 0.092 V for the same
reason. The DC codes are the same at every corner after the change, so the
line error is one figure. The bend at ss_cold halved, from both changes
together, and the offset's trip point of the nominal comparator read from the
off state stays within 0.05 mV of zero. ``make crossings`` was not run again
after the change, so ``crossings/results.md`` still holds the earlier design.

Outputs above the supply with the tail off
   With the tail switched off and nothing else on the preamplifier's outputs,
   the turn-off of the equalizer kicked both outputs up to 2.05 V at tt, 0.25 V
   over the supply, where they floated until the tail came back (probed in the
   off-state settling transient of ``comparator_op``). Two 0.42 um hvt pfets,
   driven by the same ``compare``, now hold the outputs at vdd while the tail
   is off. The outputs then sit at 1.80 V before ``rejoin``, and the settling
   from the off state takes 1.15 ns at tt.

First decision read in a nominal deck
   The first cut of ``first_decision`` checked only that the four decisions
   came out right. On a copy whose tail never turns on it still passed at
   ss_cold, because the nominal latch decides on picovolts. The bench now also
   reads the preamplifier's differential output at the latch's clock edge in
   the two half-LSB decisions, held at the least gain of ``preamp_gain`` times
   the input (own row ``first_decision_drive``, 7.25 mV): 12.36 mV at ss_cold
   as built, 1.8e-9 mV on the copy without the tail (``signoff sim
   signoff/adc.toml first_decision --corner ss_cold``, both on 2026-12-25).
   A copy whose tail switch is 0.42/4 um in place of 4/0.15 um fails
   ``preamp_headroom`` (-0.054 V) and ``preamp_settle`` (30.6 ns) at ss_cold
   but passes ``first_decision_drive`` (11.0 mV), so the drive row sees a tail
   that never turns on, not a starved one. ``sampling_curve_span`` was not run
   on a broken copy: with the former inputs, 0.95 of 1.5 V, it would read
   0.931 at ss_cold by arithmetic.

Well release read as a fraction of the input
   The first release measure on the switch's own bulk took the time at which
   the bulk fell to half the held input. For the lowest input (0.07 V a side)
   that crossing came 19 ps before the switch was off at tt, because the well
   sits 38 mV under the input at turn-off and the falling gate kicks the
   floating well down by a further 50 to 130 mV afterwards (probed at
   -1.459, 0.02 and 1.459 V at tt: 17.5 mV, 0.69 V and 1.37 V just before
   ``rejoin``). The measure now takes a tenth of the held input, which only the
   pull-down at ``rejoin`` reaches. A well that never reaches it, or one
   already there before the switch turns off, gives a figure that fails rather
   than a failed measure.

Held-sample deck cut short
   The release window's end time was first given the name of the deck's own
   end time, so every held-sample deck stopped 1.5 cycles early and its last
   residue was read outside the transient. The bulk-on-vss run below showed
   it; the two names are now apart.

Planted switch bulk against the well rows
   With the sampling switch's bulk on vss (``tests/faults/
   sampling_switch_bulk_on_vss.patch``), ``bootstrap`` at tt read
   ``well_to_input_min_v`` -1.573 V against -0.034 V as built, and the
   ``model`` bench at tt read ``well_to_input_min_v`` -1.499 V and
   ``release_after_off_ns`` -32.6 ns, so ``sampling_well_low`` and
   ``sampling_well_release`` both fail on it (``signoff sim signoff/adc.toml
   model --corner tt`` on the patched copy, 2026-12-25; 0.128 LSB of bend and
   60.61 dB against 0.138 LSB and 60.58 dB as built). The patch is now a ``[[fault]]``
   on ``bootstrap_well_low``, whose bench takes about a minute a corner, since
   a fault on the ``model`` bench would rerun its held-sample decks at every
   corner. The other planted slip on the held sample, the gates joined as the
   switches open, is still not caught on this design: 0.131 LSB of bend and
   60.70 dB at tt (same command on its patched copy, 2026-12-25).

Faster wake
   The ``wake`` bench now restarts the cut conversion 0.25 us after ``pd``
   falls (own row ``wake_fast``), in place of 1 us, and its supply ramp and
   power-down were shortened, which took the deck from 9.06 to 7.03 us of
   simulated time. The restarted conversion gave the settled code at every
   corner in the CI run of commit 0679a8d (``wake_fast`` 0 LSB), with the bias
   generator's release at 0.05 to 0.09 us, so no further attempt was needed.
   The row holds the code to 2 LSB, and a mid-code input leaves half an LSB
   either side, so a wake error under about 0.5 LSB does not show in it. On a
   copy with the bias generator's start-up sink on the wrong gate
   (``tests/faults/startup_sink_gate.patch``), whose generator does not start
   after ``pd`` falls, ``wake`` at tt read a fast-wake error of 224 LSB and a
   wake error of 737 LSB (``signoff sim signoff/adc.toml wake --corner tt`` on
   the patched copy, 2026-12-25).

CI time-outs under load
   A clean clone of commit 312fbfa, run through ``.ci/run`` while other
   simulations shared the machine (load average 13 to 14 on 8 cores), failed:
   every ``dc`` and ``wake`` run passed the 40-minute time-out that signoff
   gives a command bench. The whole-converter benches now have 90 minutes, so
   that a machine with two cores, which runs two benches at once and so
   several decks a core, still finishes them.

CI time over the aim and the CPU budget
   The CI run of commit 0679a8d on 8 cores took 2413 s of wall time and 305
   CPU-minutes of user time, over the 30-minute aim and the 200 CPU-minutes
   that a machine with two cores can give it. Against commit 312fbfa (156
   CPU-minutes in the run that last measured it) the simulated work changed
   little: the ``wake`` deck lost 2.03 us of its 9.06 us (supply ramp,
   power-down and the second wake case shortened), while the held-sample record
   of ``dc`` grew from three inputs to eight so that ``model_agreement`` sees a
   model built like the one behind ``sndr``, which adds 39 cycles of the
   converter at each corner. Most of the rise is the machine. The three-input
   full-scale deck of ``wake`` at tt took 7.1 minutes inside that run and 3.7
   minutes on the otherwise idle machine afterwards, where the same deck of
   commit 312fbfa also took 3.7 minutes, so with every core busy each deck ran
   and was charged about twice its own time. The same code held to 4 cores
   (commit eb2b0d3, every figure equal) took 3767 s and 246 CPU-minutes. At that
   rate a machine with two cores would need about 125 minutes, past the 120
   after which a run does not land, so the CI time stays listed with these
   figures. The next cuts
   are in the held-sample decks, which cost about a fifth more a cycle than the
   conversions.

Logic co-simulated in the whole-converter benches
-------------------------------------------------

The whole-converter benches that convert many times (``dc``, ``wake``, the
held record of ``model`` and its transistor sine) now run the synthesised gate
netlist of ``sar_logic`` in Icarus through ngspice's ``d_cosim``, compiled
with the kit's Verilog cell models. ``scripts/logic_cosim.py`` splits the
netlist. The 14 cells between a flip-flop output or a port and a port that an
analog block sees (the ten inverters that make ``dac_p``, the inverter of
``sample_b``, the inverter and nor2 that make ``latch_clk``, and the nor2b that
makes the flip-flops' reset from ``rst_n`` and ``pd``) stay kit cells of
transistors on ``vddd``. So do the 13 flip-flops that feed them, clocked by
the circuit's ``clk``, with their next state bridged out of the co-simulation,
which keeps its own copy of every flip-flop. The two cells that take ``cmp_p``
and ``cmp_n`` are transistors with their outputs bridged back in. The other
127 cells are co-simulated. ``power`` and the transistor view of the new
``agreement`` bench keep the netlist of 138 kit cells, and one argument of the
shared deck code picks the view.

Every bridge into the logic has one threshold at half of ``vddd`` and 1 ps of
delay, and every bridge out switches between 0 and ``vddd`` in 0.1 ns. The
co-simulation's output delay is 0.5 ns, so each next state reaches its
flip-flop in the circuit well after that flip-flop's hold, and the unit delay
of 10 ps in the kit's Verilog models only keeps Icarus free of races between
registers on one edge. Every analog-facing edge then comes from a kit cell
clocked in the circuit, and the events of the two views agree within
0.07 ns at every corner, and ``done``, which a bridge drives, within 0.42 ns
(``agreement``), against 2.8 ns with the bridges' and cells' 1 ns defaults. Each of those flip-flops, through a kit inverter, and
each digital port also comes back through a bridge of its own, and once
``rst_n`` has been high for 2 ns the logic prints an error for any that
disagrees with its own copy after 2 ns of steady state.

The figures below compare the CI run of commit eb2b0d3, with the logic as kit
cells in every bench, with the CI run of commit c0492ba, with the logic
co-simulated. The deck times at ss_cold were taken with every bench sharing
the machine in both runs.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - Bench
     - tt, before / after
     - ss_cold, before / after
     - ff_hot, before / after
   * - Full scale (V)
     - ``model``
     - 1.520 / 1.520
     - 1.530 / 1.530
     - 1.509 / 1.509
   * - Held-sample bend (LSB)
     - ``model``
     - 0.138 / 0.140
     - 0.115 / 0.112
     - 0.186 / 0.184
   * - Curve span
     - ``model``
     - 0.960 / 0.960
     - 0.954 / 0.954
     - 0.967 / 0.967
   * - Well at turn-off, least and most (V)
     - ``model``
     - -0.043, -0.007 / -0.043, -0.007
     - -0.040, -0.013 / -0.040, -0.012
     - -0.047, -0.005 / -0.047, -0.005
   * - Well release, least and most (ns)
     - ``model``
     - 30.93, 31.31 / 30.92, 31.29
     - 31.01, 31.40 / 31.01, 31.40
     - 30.99, 31.26 / 30.99, 31.26
   * - Rejoin after switch-off (ns)
     - ``model``
     - 30.77 / 30.76
     - 30.80 / 30.78
     - 30.85 / 30.84
   * - SNDR, model (dB)
     - ``model``
     - 60.58 / 60.59
     - 60.60 / 60.61
     - 60.22 / 60.23
   * - DC line error (LSB)
     - ``dc``
     - 0.393 / 0.393
     - 0.393 / 0.393
     - 0.393 / 0.393
   * - Model agreement (LSB)
     - ``dc``
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - Wake, fast wake and settled error (LSB)
     - ``wake``
     - 0, 0, 0 / 0, 0, 0
     - 0, 0, 0 / 0, 0, 0
     - 0, 0, 0 / 0, 0, 0

The eight DC codes and the five wake codes are the same in both views at every
corner. The held-sample figures moved by at most 0.004 LSB and 0.02 ns, since
every sampling edge comes from the same kit cells in both views. At ss_cold
the ``dc`` deck took 2.96 minutes after 2.47 minutes of held-sample decks
(28.8 after 18.2 before), ``wake`` 1.83 minutes after 1.03 minutes of
full-scale measurement (21.9 after 7.7), and ``model`` 56.4 minutes of deck
time in all (31.2), of which 51.0 minutes are the four decks of the new
transistor sine. With the flip-flops' output stages bridged in place of the
flip-flops themselves (commit 9461bf8) the same decks took 0.61, 0.43, 0.41,
0.16 and 6.4 minutes: the 13 flip-flops of transistors make a co-simulated
microsecond about three times dearer, and the whole CI run took 1391 s and
168 CPU-minutes (commit c0492ba) against 654 s and 70 CPU-minutes (commit
9461bf8, whose one failure is described below). The earlier wrapper was
within the 15 minutes and 100 CPU-minutes aimed at for this design, but its
stand-ins missed ``agreement_residue``, so the final one misses the CI time
and ``ci_time`` stays listed. Cheaper sine decks are the next cut.

Lost output edges of the co-simulation
   The first co-simulated decks gave ``d_cosim`` an output delay of 1 ps and
   the flip-flops a unit delay of 0.1 ns, and stopped on lines such as
   ``Error: time reversal (2.5067e-07->2.506266044e-07) in Icarus Shim VPI!``.
   ``d_cosim`` answers an output by cutting ngspice's step to a third of its
   delay after it, which at 1 ps is too close for a breakpoint, and Icarus,
   which cannot step back, ran up to 86 ps ahead of steps that ngspice then
   rejected. With the lateness accepted up to 0.1 ns every bench passed at
   every corner, but the CI run of commit 9461bf8 failed in one held-sample
   deck at tt: ``rejoin`` stayed high through the first input's tracking, so
   the gates joined the plates and the wells were pulled to vss (``rejoin0``
   not found, held sample 110 mV off). With an output delay of 0.3 ns and a
   unit delay of 10 ps no time reversal was left, and 16 copies of that deck
   that differed only by 0.1 to 1.6 mohm in the reference resistor passed,
   but the CI run of commit df9e429 failed in the same deck in the same way.
   A monitor compiled into the logic then showed that the logic itself was
   right: ``rejoin`` fell at the start edge and rose at edge 5 in Icarus, and
   its falling edge never reached the circuit. ``d_cosim`` posts a pending
   output in whatever call comes next, and when ngspice rejects that step the
   posted edge is withdrawn while the co-simulation counts it as sent. Whether
   it happens turned on the process's memory layout: the same deck failed or
   passed with the length of the environment and the folder it ran in, always
   with one of two results. The analog-facing flip-flops now sit in the
   circuit (below), and every one of them and every digital port comes back
   through its own bridge and is checked against the logic. A deck that
   lost an edge is run again with an output delay of 0.45 ns and then 0.55 ns,
   each bench prints how many decks were run again (``cosim_reruns``), and a
   deck that loses an edge with all three fails. On a copy whose echo of
   ``rejoin`` was read from the sampling switches' drive, every held-sample
   deck reported the lost edge from 5.5 ns on. The output delay went back to
   0.1 ns, because at 0.3 ns the residues before the last latch edges differed
   by 0.029 LSB at ff_hot against the row's 0.02 (CI run of commit df9e429).
   A time reversal of more than 0.1 ns still fails a run, and ``agreement``
   prints the largest one (``late_input_ns``).

Rerun delays that no longer matched the wrapper
   In commit c0492ba, the one whose CI run the results give, the deck code
   still looked for the wrapper's former output delay of 0.1 ns when it set
   the delay for a rerun, while the wrapper had 0.5 ns, so a deck that lost an
   edge would have been run three times unchanged before it failed. No deck
   lost one in that run (``cosim_reruns`` 0 in every bench). It was found on
   reading the code after the run. The reruns now use 0.45 and 0.55 ns, and
   the deck code fails if the wrapper does not carry the first delay. Only
   ``wake`` at tt was run after the change (same codes, ``signoff sim``,
   2026-12-26), not CI.

Residues with stand-ins for the flip-flops
   The first wrapper drove each analog-facing path from a kit inverter fed by
   a bridge from the inverted flip-flop output. The CI run of commit 1576d8f
   then read ``agreement_residue`` at 0.0213 LSB at ff_hot against the row's
   0.02, on the input at code 61 alone and at both of its last latch edges, so
   its held sample differed by 63 uV. The inverter, fed by a 0.1 ns ramp,
   turned the sampling switches off with a faster edge than the flip-flop's own
   output stage, whose input comes from the cell's weaker internal node. A kit
   buffer of the flip-flop's drive has such an internal stage before its
   output inverter, and with it the same deck read 0.0046 LSB (``ngspice`` on
   that run's ``agreement_cosim`` deck with the buffers in, 2026-12-26). The CI
   run of commit f1d5528, with buffers, then read 0.0245 LSB at tt and 0.046
   LSB at ss_cold, again on the inputs near the ends of the range, so no
   stand-in of a flip-flop's output stage held the sampling edge close enough.
   The 13 analog-facing flip-flops are now kit cells in the circuit, clocked
   by its ``clk``, and only their next state comes from the co-simulation.

Node names with brackets in the bridges
   XSPICE reads a bracket in a node name as a vector, so the first wrapper,
   which kept the netlist's names such as ``dac_n[9]``, failed to parse. The
   wrapper's own nodes carry no brackets, and its ports keep the transistor
   netlist's order. A port takes the name of the net above it, though, so the
   first echo bridges, read straight on the flip-flops' outputs, met
   ``xadc.dac_n[9]`` and failed the same way in every co-simulated deck of the
   CI run of commit cb60dc7. Each flip-flop's echo is now read through a kit
   inverter on an internal node. The first ``wake`` after that reported lost
   edges at 5.5 ns, while the supply still ramped and no flip-flop in the
   circuit held a state, so the check now waits for ``rst_n``.

Two thresholds in the input bridges
   On a copy whose input bridges had thresholds at 39 and 61 % of ``vddd``,
   ``agreement`` at tt failed before its comparison, in its full-scale
   measurement. With the wrapper of commit 9461bf8 the balance came out 139
   codes from its trial word, because the unknown state between the thresholds
   clocked the SAR counter twice. With the final wrapper the echo check
   stopped the deck at once: ``sample`` was unknown in the logic and high in
   the circuit at 65.5 ns, and every output delay gave the same (``signoff
   sim signoff/adc.toml agreement --corner tt`` on the copy, 2026-12-25 and
   2026-12-26).

Model input on the transistor sine
   The model first converted the sine at the switches' turn-off (gate 0.2 V
   above the top plate). 38 of 64 codes then differed from the transistors'
   by 1 LSB at tt, correlated with the sine's slope (correlation -0.82),
   because the top plates lag the source by the tracking time constant of the
   100 ohm source, the switch and the plates. The bench now reads the top
   plates 1 ns before the falling edge that ends tracking, takes the median
   lag over the conversions on the steeper half of the sine (0.35, 0.39 and
   0.30 ns at tt, ss_cold and ff_hot), and converts the model's input at the
   turn-off less that lag. At tt 14 of 64 codes then differ, each by 1 LSB
   (``signoff sim signoff/adc.toml model --corner tt``, before and after,
   2026-12-25).

Equalizer figure read while held at the supply
   ``comparator_op`` printed the preamplifier's residual across its outputs
   with the equalizer on, the gates off the plates and the tail off. The
   pull-ups hold both outputs at vdd while the tail is off, so the figure read
   0 mV as built and 2.2e-13 mV on a copy with the equalizer removed
   (``signoff sim signoff/adc.toml comparator_op --corner tt``, 2026-12-25).
   The equalizer conducts only while ``sample`` is high, and ``compare`` is low
   then, so no state of the converter shows it. The figure is dropped, and
   every other figure of the bench is unchanged at every corner.

Power deck measured twice
   The runt and order measures need ``let`` arithmetic, so the ``power`` deck
   gained a ``.control`` block. With its ``.meas`` cards kept, ngspice in batch
   mode ran the transient a second time, and on that pass every ``param``
   measure failed. The deck now makes all its measures inside ``.control``
   after one ``run``. Its power figures and its time are the same
   as before at every corner. The new runt and order rows read 0.0077, 0.0049
   and 0.0105 of vdd and 0.067, 0.114 and 0.049 ns at tt, ss_cold and ff_hot.
   On a copy whose clock reached the latch clock's nor2 through a 3 ns RC and
   whose ``sample`` port came through an extra inverter pair, the runt read
   1.00 of vdd and the order -0.039 ns at tt; with a 1 ns RC the runt read
   0.088, under the row's 0.1.

Bridge writer kept worse bridges
   With a 3 fF own-node coupling on bit 4, ``write_bridges`` kept refined
   bridges whose DNL was 1.0 LSB against 0.905 LSB for the drawn ones. The
   resized-only bridges gave 1.0 LSB as well, so the writer now rounds the
   refined, the resized-only and the drawn bridges to the drawing grid and
   keeps the set with the least DNL, the refined one on a tie, so the
   committed bridge file is unchanged.

Drawn front end
---------------

The sampling switch, the preamplifier and the latch are each drawn by a short
Magic script (``layout/bootstrap_switch.tcl``, ``layout/preamp.tcl`` and
``layout/strongarm_latch.tcl``, ``make layout``) that places the kit's device
generators and wires them by hand. Each has a configuration of kind analog
(``signoff/bootstrap_switch.toml``, ``signoff/preamp.toml`` and
``signoff/strongarm_latch.toml``) with drc, lvs and pex and one row on the
block alone, loaded by its next stage, and its layout key in
``signoff/adc.toml``, so every bench simulates it extracted. Their schematics
lost their wire-load estimates (10 fF on the switch's output, 5 fF on each
output of the preamplifier and of the latch).

.. list-table::
   :header-rows: 1
   :widths: 18 14 68

   * - Block
     - Size (um)
     - Drawing
   * - ``bootstrap_switch``
     - 40.1 x 16.4
     - M1 in a window of isolated p-well, 2.95 x 5.38 um, inside a deep
       n-well on vdd whose rest is n-well under the 14 x 14 um bootstrap
       capacitor beside it. The other nfets stand in one row in the substrate,
       the pfets on ``well`` share one n-well, and ``vout`` is M1's drain alone,
       run straight down to the edge that faces the array.
   * - ``preamp``
     - 18.4 x 32.6
     - The input pair as a cross-coupled common-centroid quad of four half
       rows of four 3 um fingers, with a dummy at the outer end of each row
       (gate, drain and source on ``tail``). Loads, pull-ups, equalizers and
       isolation switches mirrored about the pair's axis, the gate short and
       the tail switch on it, and every control line run across both halves.
       ``inp`` and ``inn`` rise on met3 to the edge that faces the array.
   * - ``strongarm_latch``
     - 17.0 x 10.1
     - A mirror image about its centre line, the tail on the line, the input
       pair nearest to it, and ``clk`` on one track to both halves.

Magic extracts no device for the isolated p-well's junction to its deep
n-well, so the typed-in junction diode left the leaf for the hand-written level
``sampling_switch`` (``spice/sampling_switch.spice``), sized from the drawn
window (15.87 um2, 16.66 um), which every bench and the macro instantiate. The
leaf takes its p-well as a port. Probes of a device (``@m...[vds]``, a noise
contribution) find the extracted devices that sit on the schematic device's
nets, since the extraction renames them and splits fingers
(``benches/probes.py``, which ``comparator_op``, ``comparator_noise`` and
``bootstrap`` run as command benches, and which the whole-converter decks
call). ``model`` prints the extracted wiring that the switch's drain and the
preamplifier's isolation switches and gates add to each top plate beside the
full scale (``switch_top_plate_ff``, ``preamp_top_plate_ff``,
``preamp_gate_ff``).

``comparator_offset`` now reads the trip point at the second decision of the
conversion as well (own row ``comparator_offset_later``), where the latch's
tail node starts from its reset after a decision. Each trial runs to that
decision and narrows both intervals, so the pair costs the trials of one
bisection and a few more.

Every row of ``signoff/adc.toml`` before and after the drawing: before is the
CI run of commit 5b84fd4, with every block but the array on its schematic with
its wire-load estimates, and after the CI run of commit 6842601, with the
switches, the preamplifier and the latch extracted (both on a clean clone, 8
cores). The own rows of the drawn blocks' configurations are new, and read
309, 313 and 327 ohm (``switch_ron``), 9.27, 9.79 and 8.11 (``preamp_gain_alone``)
and 0.584, 1.35 and 0.421 ns (``latch_delay_alone``) at tt, ss_cold and ff_hot
in the same run. The full scale rose from 1.520, 1.530 and 1.509 V to 1.534,
1.542 and 1.524 V, since the drawn switch adds 1.31 fF of wiring to each top
plate and the preamplifier's isolation switches 1.75 fF, against the 10 fF
estimate, so it now lies above the Cp budget's 1.52 V floor at every corner.
The preamplifier's gates add 8.55 fF of wiring once they rejoin. The held-sample
bend rose at every corner (0.140, 0.112 and 0.184 LSB to 0.167, 0.171 and 0.210
LSB) with the wider switch and its drawn wiring, and the well sits 25 to 50 mV
further under the input at turn-off.

.. list-table::
   :header-rows: 1
   :widths: 28 8 21 21 22

   * - Row
     - Unit
     - tt, before / after
     - ss_cold, before / after
     - ff_hot, before / after
   * - dnl_yield
     -
     - 1.000 / 1.000
     -
     -
   * - comparator_noise
     - mV
     - 0.213 / 0.183
     - 0.211 / 0.188
     - 0.242 / 0.205
   * - comparator_noise_stretch
     - mV
     - 0.213 / 0.183
     - 0.211 / 0.188
     - 0.242 / 0.205
   * - dc_typical
     - LSB
     - 0.393 / 0.31
     -
     -
   * - dc_linearity
     - LSB
     - 0.393 / 0.31
     - 0.393 / 0.417
     - 0.393 / 0.31
   * - wake
     - LSB
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - bias_startup
     - us
     - 0.245 / 0.245
     - 0.274 / 0.274
     - 0.222 / 0.222
   * - powerdown_current
     - uA
     -
     -
     - 0.306 / 0.306
   * - active_power
     - mW
     - 0.107 / 0.107
     -
     -
   * - logic_power
     - mW
     - 0.0145 / 0.0148
     -
     -
   * - sndr
     - dB
     - 60.59 / 60.43
     - 60.61 / 60.51
     - 60.23 / 59.99
   * - sndr_stretch
     - dB
     - 60.59 / 60.43
     - 60.61 / 60.51
     - 60.23 / 59.99
   * - model_agreement
     - LSB
     - 0 / 1.000
     - 0 / 1.000
     - 0 / 1.000
   * - logic_bench
     -
     - 0 / 0
     -
     -
   * - logic_bench_checked
     -
     - 3262.0 / 3262.0
     -
     -
   * - logic_reset
     -
     - 0 / 0
     -
     -
   * - flow_route
     -
     - 0 / 0
     -
     -
   * - flow_setup
     - ns
     - 3.547 / 3.547
     -
     -
   * - flow_hold
     - ns
     - 0.213 / 0.213
     -
     -
   * - preamp_headroom
     - V
     -
     - 0.0919 / 0.0771
     - 0.162 / 0.161
   * - preamp_gain
     -
     - 9.156 / 9.315
     - 9.460 / 9.405
     - 8.383 / 8.669
   * - preamp_settle
     - ns
     - 6.150 / 8.130
     - 11.15 / 13.81
     - 4.750 / 6.210
   * - latch_delay
     - ns
     -
     - 0.898 / 1.329
     -
   * - latch_decision
     -
     - 1.000 / 1.000
     - 1.000 / 1.000
     - 1.000 / 1.000
   * - first_decision
     -
     - 1.000 / 1.000
     - 1.000 / 1.000
     - 1.000 / 1.000
   * - first_decision_drive
     - mV
     - 11.73 / 11.49
     - 12.36 / 11.76
     - 10.54 / 10.56
   * - comparator_offset
     - mV
     - 4.274 / 4.659
     -
     -
   * - comparator_offset_later
     - mV
     - new / 4.664
     -
     -
   * - bias_current
     - uA
     - 10.26 / 10.26
     - 7.565 / 7.565
     - 13.59 / 13.59
   * - bias_current_ramp
     - uA
     - 10.26 / 10.26
     - 7.565 / 7.565
     - 13.59 / 13.59
   * - bias_current_slow_ramp
     - uA
     - 10.26 / 10.26
     - 7.565 / 7.565
     - 13.59 / 13.59
   * - bias_release
     - us
     - 0.0639 / 0.0639
     - 0.0936 / 0.0936
     - 0.0509 / 0.0509
   * - bias_powerdown
     - uA
     -
     -
     - 0.00717 / 0.00717
   * - bias_power
     - uW
     - 35.50 / 35.50
     -
     -
   * - bootstrap_ron
     - ohm
     - 269.0 / 309.2
     - 267.4 / 312.9
     - 298.2 / 326.9
   * - bootstrap_ron_hot_low_supply
     - ohm
     - 382.9 / 423.5
     - 422.8 / 459.3
     - 399.9 / 435.8
   * - bootstrap_settling
     - mV
     - 0.05 / 0.046
     - 0.029 / 0.027
     - 0.069 / 0.066
   * - bootstrap_well_low
     - V
     - -0.0339 / -0.0531
     - -0.0359 / -0.0563
     - -0.0324 / -0.0519
   * - bootstrap_well_high
     - V
     - -0.0128 / -0.0504
     - -0.0158 / -0.0562
     - -0.013 / -0.0456
   * - bootstrap_droop
     - mV
     - 0.003 / 0.004
     - 0.002 / 0.003
     - 0.056 / 0.064
   * - bootstrap_stress
     - V
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - bootstrap_stress_peak
     - V
     - -0.893 / -0.518
     - -0.914 / -0.773
     - -0.802 / -0.425
   * - bootstrap_junction
     - V
     - -0.0594 / -0.0964
     - -0.0474 / -0.0792
     - -0.0823 / -0.12
   * - driver_settling
     - ns
     - 2.744 / 2.744
     - 4.118 / 4.118
     - 2.073 / 2.073
   * - agreement_codes
     - LSB
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - agreement_residue
     - LSB
     - 0.00405 / 0.00054
     - 0.00391 / 0.000511
     - 0.00748 / 0.00133
   * - agreement_events
     - ns
     - 0.337 / 0.297
     - 0.121 / 0.06
     - 0.423 / 0.402
   * - dc_slope
     -
     - 1 / 0.999
     - 1 / 0.999
     - 1 / 0.999
   * - wake_settled
     - LSB
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - wake_fast
     - LSB
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - wake_no_stale_done
     -
     - 0 / 0
     - 0 / 0
     - 0 / 0
   * - power_converting
     -
     - 1.999 / 2.000
     -
     -
   * - sndr_transistors
     - dB
     - 59.97 / 61.38
     - 60.62 / 59.97
     - 59.59 / 60.62
   * - sndr_transistors_model
     - LSB
     - 1.000 / 1.000
     - 1.000 / 1.000
     - 1.000 / 1.000
   * - latch_clock_runt
     -
     - 0.00766 / 0.00824
     - 0.0049 / 0.00672
     - 0.0105 / 0.000578
   * - sample_order
     - ns
     - 0.067 / 0.137
     - 0.114 / 0.241
     - 0.049 / 0.101
   * - sampling_linearity
     - LSB
     - 0.14 / 0.167
     - 0.112 / 0.171
     - 0.184 / 0.21
   * - sampling_well_release
     - ns
     - 30.92 / 30.74
     - 31.01 / 30.99
     - 30.99 / 30.80
   * - sampling_well_to_vss
     - ns
     - 31.29 / 32.48
     - 31.40 / 32.03
     - 31.26 / 32.77
   * - sampling_well_low
     - V
     - -0.0433 / -0.0712
     - -0.0405 / -0.0689
     - -0.0467 / -0.0733
   * - sampling_well_high
     - V
     - -0.00673 / -0.0549
     - -0.0124 / -0.057
     - -0.00469 / -0.052
   * - sampling_curve_span
     -
     - 0.96 / 0.961
     - 0.954 / 0.956
     - 0.967 / 0.967
   * - sampling_rejoin
     - ns
     - 30.76 / 30.25
     - 30.78 / 30.05
     - 30.84 / 30.46

Preamplifier first cut, offset from its coupling
   The first drawing of the preamplifier put both isolation switches in one
   column and ran ``gate_p``, ``gate_n`` and the outputs past different
   neighbours. Its extracted coupling was not mirror-symmetric: ``gate_p`` to
   ``outp`` 1.58 fF against ``gate_n`` to ``outn`` 0.12 fF, and ``gate_n`` to
   ``tail_on`` 0.99 fF against 0.09 fF. When ``rejoin`` joined the gates to
   the plates and the tail turned on, the top plates took a differential step
   of -3.0 mV (-0.14 mV with the schematic), so ``first_decision`` failed at
   tt (a wrong decision at half an LSB, drive -17.5 mV) and the nominal offset
   read 3.45 mV at the first decision and 3.55 mV at the second
   (``signoff sim``, tt, 2026-12-26). The redrawn block is a mirror image about
   the pair's axis, wires included, and its largest coupling mismatch between
   the two halves fell from 1.46 fF to 0.17 fF. ``first_decision`` then read a
   right decision with 11.47 mV of drive, and the nominal offset -0.05 mV at
   both decisions (tt, 2026-12-26).

Sampling switch on-resistance as drawn
   With M1 at 2.5 um, ``bootstrap_ron_hot_low_supply`` read 508.7 ohm at
   ss_cold on the extracted switch against the row's 500 (423 ohm on the
   schematic). About 54 ohm of the rise at tt is the kit model's own drain and
   source resistance, which the extracted device carries because Magic writes
   no ``nrd`` or ``nrs`` where the schematic had set them to zero, and about
   18 ohm is the wiring on ``g`` and ``cbt``, which lowers M1's gate drive. At
   3 um it read 419 ohm, but the held-sample bend at ff_hot rose to 0.2476 LSB
   against the row's 0.25. Replaying the held-sample decks of that ``model``
   run at ff_hot gave 0.2453 LSB with the p-well's junction nearly doubled and
   0.2332 LSB with M1 at 2.75 um, so the width, not the smaller well, moves the
   bend. M1 is 2.75 um: 459 ohm at ss_cold (``bootstrap_ron``, 2026-12-26).

Supplies made global by the sheet's symbols
   The first wired sheet of the latch drew its supplies with xschem's ``vdd``
   and ``gnd`` symbols, which write ``.GLOBAL vdd`` and ``.GLOBAL vss`` into
   the netlist. LVS passed, but the extracted latch carried the two lines into
   every converter deck, where they joined the latch's supply to a global net
   that nothing drove: every ``dc`` and ``model`` deck stopped at 65.5 ns on
   lost co-simulated edges with every output delay. The sheets use label pins
   for their supplies, and a test holds every leaf netlist free of
   ``.GLOBAL``.

Switch well read on its net, not on the device
   ``bootstrap`` and the held-sample decks first read the switch's well at
   the p-well net once the switch's device had lost its name. The planted
   fault with M1's bulk on vss then passed ``bootstrap_well_low`` (-0.029 V),
   because M14 still held the p-well net on the input while M1's bulk sat on
   vss. Read on M1 itself through ``benches/probes.py`` the fault reads
   -1.58 V and fails the row. The fault now ties M1's guard ring to the vss
   rail in the drawing as well, since a schematic alone no longer changes what
   is simulated, and so does the preamplifier's fault with its loads wired as
   diodes (gain 2.82 on the drawn copy at tt).

Held-sample curve short of the drawn full scale
   With the wire-load estimates gone and the drawn nets shorter, the full
   scale rose to 1.542 V at ss_cold, and the held-sample inputs, which reached
   0.96 of an assumed 1.52 V, spanned only 0.946 of it against the
   ``sampling_curve_span`` row's 0.95 (``model``, ss_cold, 2026-12-26). They
   now reach 0.97 of the assumed full scale. Replaying that ``model`` run's
   held-sample decks at ff_hot with the wider inputs gave a bend of 0.210 LSB
   against 0.233 LSB, since the added end points move the best line. The CI
   run of commit 6842601 read a span of 0.961, 0.956 and 0.967.

Well release read where the well swings through vss
   ``sampling_well_release`` took the first time at which the switch's bulk
   fell under a tenth of the input held there. The drawn switch's well sits
   about 70 mV under the input at turn-off, so with the lowest single-ended
   input (63 mV) the bulk passed through that level as the switch turned off,
   and the row read -0.185 ns at ss_cold against its 0.01 ns (``model``,
   2026-12-26). The release is now the last time at which the bulk lies
   further from vss than a tenth of its level at turn-off, and than 5 mV, and
   a bulk still away from vss at the window's end reads 1 s. Replayed on the
   held-sample decks of the same runs, the releases read 30.99 to 32.03 ns at
   ss_cold and 30.80 to 32.77 ns at ff_hot, and the CI run of commit 6842601
   read 30.74 to 32.77 ns over the three corners.

Residues of the two logic views apart at ff_hot
   ``agreement_residue`` read 0.0245 LSB at ff_hot against its 0.02 (0.0017
   at tt and 0.0037 at ss_cold), on the two inputs near the ends of the range,
   whose held top plates differed by 54 and 73 uV between the two views. The
   events of the views were as close as before (``sample`` 0.017 ns). With the
   whole-converter decks solved to a reltol of 1e-4 in place of ngspice's
   1e-3 the same bench read 0.0013 LSB, in about the same time (``signoff
   sim``, ff_hot, 2026-12-26), so the difference was the solver's and not the
   logic's. With every whole-converter deck at that reltol, the CI run of
   commit 2c9f0af took 281 CPU-minutes and its transistor sine decks 83 to 92
   minutes a corner (43 to 46 at the default in the run of commit 6842601), so
   only the agreement decks, which compare two views to 0.02 LSB, are solved
   that tightly. That run failed on two planted faults whose build rebuilt the
   sheets but not the drawings, so the patched sheets no longer matched what
   was simulated; their build now draws the layouts as well. In the CI run of
   commit 6842601 the row read 0.0005, 0.0005 and 0.0013 LSB.

Symbols that reordered the ports
   The first symbols came from xschem's ``make_symbol``, which orders a
   symbol's pins by their place on the sheet. With a symbol beside its sheet,
   xschem writes the sheet's subckt in the symbol's pin order, so in a clean
   clone the switch's netlist came out as ``vdd sample sample_b rejoin pwell
   vout vin vss``: its configuration's LVS failed on the port order, and
   ``switch_ron`` read 1.2e7 ohm on the mismatched ports. The symbols of the
   first cut from the netlisted subckts had merged indexed pins into buses,
   which xschem then refused against the sheet ("schematic pin: bot_p[9] not
   in symbol"). The symbols now come from the netlisted subckts with indexed
   pins kept apart, and a test holds each symbol's pins to its subckt's order.

CI time with the front end drawn
   The CI run of commit 6842601 took 1707 s and 192 CPU-minutes, and a second
   run of the same code (commit dcdb4e2, documents only changed) 2000 s and 225
   CPU-minutes, and a third (commit 7f36eab, comments and documents changed)
   1930 s and 215 CPU-minutes, with nothing else on the machine in any. The
   same decks therefore cost up to 17 % more in one run than in another, and
   the last two runs went over the 200 CPU-minute ceiling of CI as well as the
   120 aimed at. The
   transistor sine's decks took 43 to 46 minutes a corner in the first run,
   with more runs than cores, against 22 minutes at tt in a ``signoff sim`` run
   whose load average stayed near 6 on the 8 cores (2026-12-26), so most of the
   CPU time is the sine run side by side with ``power``, ``agreement`` and the
   offset samples. Cheaper sine decks remain
   the next cut, and ``ci_time`` stays listed.

New benches on broken copies
   Each new or changed bench was run once on a copy with a fault that it must
   see (``signoff sim`` at tt, 2026-12-26, on the final code): ``switch_ron``
   read 9.1e6 ohm with ``sample_b`` held high, ``latch_delay_alone`` 1e9 ns
   with the latch's inputs swapped, and ``preamp_gain_alone`` 2.80 with the
   cross-coupled loads wired as diodes in the sheet and the drawing.
   ``comparator_offset`` printed neither offset, and so fails both rows, with
   30 mV added to one input, beyond its first interval. With the gate of M15,
   which pulls the switch's well to vss at ``rejoin``, tied to vss in the
   extracted switch, the held-sample decks read the release at 1 s more than
   the window, which fails ``sampling_well_to_vss``. ``bootstrap_well_low``
   and ``preamp_gain`` see the two planted circuit faults in every CI run.
