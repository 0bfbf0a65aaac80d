# sar_adc: 10-bit 1 MS/s MS-CDAC SAR ADC for SKY130

`sar_adc` is a differential 10-bit successive-approximation converter for 1 MS/s,
built as a hard macro in SKY130 for an SoC that powers it down between bursts. Its
capacitive DAC is a multisection array (MS-CDAC): a 4-bit first section of 8, 4,
2 and 1 units, joined by bridge capacitors to three 2-bit sections (arrangement
4-2-2-2). The arrangement was chosen by a search over the kit's MIM mismatch
(`make search`, which prints its table of candidates and writes the choice and
the compared arrays to `analysis/cdac_arrangement.json`) and
holds 29.1 units (1.55 pF) a side, against 35.2 units for a 6-bit C-2C tail, 64
units for a split array and 1024 units for a single binary section of the same
53 fF unit.

```
 vinp -> bootstrap_switch -> top_p --+-- cdac_array (P and N) --+-- top_n <- bootstrap_switch <- vinn
                                     |                          |
                                     +---> preamp -> strongarm_latch ---> sar_logic ---> data[9:0], done
 bias_gen -> ibias -> preamp                         bot_p[9:0], bot_n[9:0] <- dac_driver x2 <- sar_logic
 vref -> dac_driver x2          clk, start, rst_n, pd -> sar_logic          pd -> bias_gen, preamp
                                sample, rejoin, compare <- sar_logic -> bootstrap_switch, preamp
```

The input is sampled on the top plates by bootstrapped NMOS switches during four
cycles of a 16 MHz clock. Each switch sits in its own p-well, which is held on
the input while the switch tracks, so that its threshold and channel charge do
not follow the input. The preamplifier's gates leave the top plates on the
start edge and are shorted to each other, and the switches close half a cycle
later. Tracking ends on a falling clock edge, and on the next rising edge
`rejoin` joins the gates to the held plates, pulls the switch wells to ground
and turns on the preamplifier's tail current. Ten comparisons follow, each by a
preamplifier with lvt devices into a StrongARM latch, and a conversion takes 16
cycles. The tail is off again from the edge that loads the code until the next
conversion's `rejoin`, so the preamplifier draws current only while the
converter compares. The bottom plates are switched between vref and ground by
inverters supplied from vref. A beta-multiplier generator biases the
preamplifier. While `pd` is high every analog block is off, and a conversion in
progress is abandoned without `done`.

The whole-converter benches that convert many times (`dc`, `wake` and `model`)
co-simulate the synthesised gate netlist of `sar_logic` in Icarus through
ngspice's `d_cosim`, compiled with the kit's Verilog cell models: every
flip-flop that feeds an analog block, clocked in the circuit, every cell
between it and the block, and the cells that take the comparator's outputs
stay kit cells of transistors, and only the flip-flops' next state comes from
the co-simulation. `power` keeps the netlist of
kit cells, and `agreement` converts with both views at every corner. A
conversion then costs seconds, so `model` also converts a near-Nyquist sine on
transistors at every corner.

The array is drawn by a Magic script (`make layout`): P and N units
common-centroid inside a ring of dummies, each bit's bottom plate on its own
track, and the bridges resized from the extracted capacitance of their section
nodes (`make cdac-bridges`, which writes `layout/cdac_bridges.json`). The
sampling switch, the preamplifier and the latch are drawn the same way, each by
a short script that places the kit's device generators: the switch in its own
isolated p-well beside its bootstrap capacitor, the preamplifier's input pair as
a common-centroid quad with the rest of the block mirrored about it, and the
latch symmetric about its centre line. Every bench simulates these four blocks
as extracted by Magic. The drivers and the bias generator are still their
schematics, and the logic is its synthesised netlist.

## Results

Every figure in the two tables below comes from the CI run of commit 6842601 on
2026-12-26: `.ci/run` on a clean clone of main with the locked limits beside it
and an empty HOME, on all 8 of the machine's cores with nothing else running
(`make check`, verdicts `SIGNOFF PASS` for `cdac_array`, `bootstrap_switch`,
`preamp` and `strongarm_latch`, and `SIGNOFF OPEN` for `adc`, where the one
failure, `bootstrap_junction`, is on the pending list). The later commits change documents and the pending list only. The run
took 1707 s of wall time and 192 CPU-minutes of user time, over the 20 minutes
and 120 CPU-minutes that this design aims at. A second CI run, of commit
dcdb4e2 with the same code and the same conditions, passed too (same verdicts)
but took 2000 s and 225 CPU-minutes, and a third, of commit 7f36eab (comments
and documents changed), 1930 s and 215 CPU-minutes, both over the 200
CPU-minute ceiling of CI; their figures were not compared with the tables line
by line. `ci_time` stays on
the pending list with the reasons given below the tables. The Source column says what was
simulated: *extracted* is the array, the sampling switches, the preamplifier
and the latch as Magic extracts their drawings, with the drivers, the bias
generator and the logic as their netlists; *schematic* is a block that is not
drawn yet (the bias generator, the drivers), with estimated wire loads, and the
pending list names those rows under its `schematic_` keys; *model* is the
real-number model with parameters from block simulations at the same corner.
Corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ff_hot (1.98 V, 85 C). A
figure given for one corner is judged only there.

Rows of the specification:

| Row | Run | Source | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|---|---|
| dnl_yield | `cdac_dnl`, 40 mismatch samples, extracted array | extracted | 1.00 |  |  | at least 0.95 | met |
| comparator_noise | `comparator_noise`, bias from bias_gen; its two 100 ohm input resistors add about 23 uV at tt | extracted | 0.183 mV | 0.188 mV | 0.205 mV | at most 0.6 mV (stretch 0.4) | met, stretch met |
| dc_typical | `dc` | extracted | 0.310 LSB |  |  | at most 1 LSB | met |
| dc_linearity | `dc` | extracted | 0.310 LSB | 0.417 LSB | 0.310 LSB | at most 2 LSB | met |
| wake | `wake` | extracted | 0 LSB | 0 LSB | 0 LSB | at most 2 LSB | met |
| bias_startup | `bias_startup`, loaded by the preamplifier's mirror: to 1 % of the final current from the start of a 0.2 us supply ramp with pd low, the later of that case and the release after pd falls (the release alone is `bias_release`) | schematic | 0.245 us | 0.274 us | 0.222 us | at most 1 us | met |
| powerdown_current | `powerdown` | extracted |  |  | 0.306 uA | at most 2 uA | met |
| active_power | `power` | extracted | 0.107 mW |  |  | at most 0.8 mW | met |
| logic_power | `power`, the logic as the kit's cell netlists, which carry no junction areas or wiring capacitance, so the logic draws more than this | extracted | 0.015 mW |  |  | reported | reported |
| sndr | `model`, 499.5 kHz at -1 dBFS, 2048 samples | model | 60.43 dB | 60.51 dB | 59.99 dB | at least 57 dB (stretch 59 dB) | met, stretch met |
| model_agreement | `dc`, model with its noise off, from an 8-input held record | model and extracted | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB | met |
| logic_bench, logic_bench_checked | `logic_bench` (cocotb, Icarus) | RTL and model | 0 failures, 3262 checked |  |  | 0 failures, at least 1000 | met |
| logic_reset | `logic_reset` (Icarus) | RTL | 0 |  |  | at most 0 | met |
| flow_route | `flow` (OpenROAD) | routed logic | 0 |  |  | at most 0 | met |
| flow_setup, flow_hold | `flow`, slow and fast Liberty, 5 % derate | routed logic | 3.547 ns, 0.213 ns |  |  | at least 0 | met |

The project's own rows:

| Row | Run | Source | tt | ss_cold | ff_hot | Limit | Status |
|---|---|---|---|---|---|---|---|
| dnl_extracted | `cdac_weights` (`signoff/cdac_array.toml`), extracted array, no mismatch | extracted | 0.065 LSB | 0.066 LSB | 0.096 LSB | at most 0.2 LSB | met |
| sampling_linearity | `model`, 15 held inputs | extracted | 0.167 LSB | 0.171 LSB | 0.210 LSB | at most 0.25 LSB | met |
| sampling_curve_span | `model`, held inputs against the measured full scale | extracted | 0.961 | 0.956 | 0.967 | at least 0.95 | met |
| sampling_well_low, sampling_well_high | `model`, switch bulk-source voltage at turn-off, least and most | extracted | -0.071 V, -0.055 V | -0.069 V, -0.057 V | -0.073 V, -0.052 V | -0.1 to 0.1 V | met |
| sampling_well_release | `model`, switch-off until the bulk stays within a tenth of its level at turn-off from vss, least | extracted | 30.74 ns | 30.99 ns | 30.80 ns | above zero | met |
| sampling_well_to_vss | `model`, as above, most | extracted | 32.48 ns | 32.03 ns | 32.77 ns | at most 62.5 ns | met |
| sampling_rejoin | `model` | extracted | 30.25 ns | 30.05 ns | 30.46 ns | above zero | met |
| full_scale_v (printed) | `model`, with the extracted wiring that the switch adds to each top plate (1.31 fF) and the preamplifier's isolation switches (1.75 fF) and gates (8.55 fF, after rejoin) | extracted | 1.534 V | 1.542 V | 1.524 V | 1.52 V floor of the Cp budget | above the floor |
| dc_slope | `dc` | extracted | 0.9990 | 0.9994 | 0.9990 | 0.995 to 1.005 | met |
| wake_settled | `wake` | extracted | 0 LSB | 0 LSB | 0 LSB | at most 1 LSB | met |
| wake_fast | `wake`, start 0.25 us after pd falls | extracted | 0 LSB | 0 LSB | 0 LSB | at most 2 LSB | met |
| wake_no_stale_done | `wake` | extracted | 0 | 0 | 0 | at most 0 | met |
| agreement_codes | `agreement`, three DC inputs at code centres, logic as kit cells and co-simulated | extracted | 0 LSB | 0 LSB | 0 LSB | at most 0 LSB | met |
| agreement_residue | `agreement`, top plates before the last two latch edges | extracted | 0.00054 LSB | 0.00051 LSB | 0.0013 LSB | at most 0.02 LSB | met |
| agreement_events | `agreement`, crossings of sample, sample_b, rejoin, compare, latch_clk and done | extracted | 0.297 ns | 0.060 ns | 0.402 ns | at most 1 ns | met |
| sndr_transistors | `model`, 484.4 kHz at -1 dBFS, 64 conversions on transistors | extracted | 61.38 dB | 59.97 dB | 60.62 dB | at least 57 dB | met |
| sndr_transistors_model | `model`, largest code difference to the model for the same inputs | model and extracted | 1 LSB | 1 LSB | 1 LSB | at most 1 LSB | met |
| power_converting | `power` | extracted | 2.00 |  |  | at least 1.9 | met |
| latch_clock_runt | `power`, latch_clk around edges 5 and 15, fraction of vdd | extracted | 0.0082 | 0.0067 | 0.00058 | at most 0.1 | met |
| sample_order | `power`, sample falling before sample_b rises | extracted | 0.137 ns | 0.241 ns | 0.101 ns | at least 0.01 ns | met |
| comparator_offset | `comparator_offset`, 30 mismatch samples, untrimmed, first decision after rejoin | extracted | 4.66 mV sigma |  |  | at most 30 mV | met |
| comparator_offset_later | `comparator_offset`, the same samples at the second decision | extracted | 4.66 mV sigma |  |  | at most 30 mV | met |
| preamp_headroom | `comparator_op` | extracted |  | 0.077 V | 0.161 V | at least 0.05 V | met |
| preamp_gain | `comparator_op` | extracted | 9.315 | 9.405 | 8.669 | at least 5 | met |
| preamp_settle | `comparator_op`, worse of a step and the start from off | extracted | 8.130 ns | 13.81 ns | 6.210 ns | at most 25 ns | met |
| latch_delay | `latch_delay` | extracted |  | 1.329 ns |  | at most 20 ns | met |
| latch_decision | `latch_delay` | extracted | 1 | 1 | 1 | at least 1 | met |
| first_decision | `first_decision`, 0.5 LSB right after rejoin from the tail's off state | extracted | 1 | 1 | 1 | at least 1 | met |
| first_decision_drive | `first_decision`, preamplifier output at the latch edge | extracted | 11.49 mV | 11.76 mV | 10.56 mV | at least 7.25 mV | met |
| bias_current (and after a fast and a slow supply ramp) | `bias_startup` | schematic | 10.26 uA | 7.565 uA | 13.59 uA | 7 to 14 uA | met |
| bias_release | `bias_startup` | schematic | 0.064 us | 0.094 us | 0.051 us | at most 0.5 us | met |
| bias_powerdown | `bias_startup` | schematic |  |  | 0.0072 uA | at most 0.05 uA | met |
| bias_power | `bias_startup` | schematic | 35.50 uW |  |  | at most 36 uW | met |
| bootstrap_ron | `bootstrap_ron` | extracted | 309 ohm | 313 ohm | 327 ohm | at most 500 ohm | met |
| bootstrap_ron_hot_low_supply | `bootstrap_ron` at 1.62 V and 85 C | extracted | 423 ohm | 459 ohm | 436 ohm | at most 500 ohm | met |
| bootstrap_settling | `bootstrap`, four cycles of tracking | extracted | 0.046 mV | 0.027 mV | 0.066 mV | at most 0.39 mV | met |
| bootstrap_droop | `bootstrap` | extracted | 0.004 mV | 0.003 mV | 0.064 mV | at most 0.39 mV | met |
| bootstrap_stress | `bootstrap` | extracted | 0 V | 0 V | 0 V | at least 0 V | met |
| bootstrap_well_low, bootstrap_well_high | `bootstrap`, bulk-source voltage at turn-off after 1.6 V and 0 V | extracted | -0.053 V, -0.050 V | -0.056 V, -0.056 V | -0.052 V, -0.046 V | -0.1 to 0.1 V | met |
| bootstrap_stress_peak | `bootstrap` | extracted | -0.518 V | -0.773 V | -0.425 V | at least 0 V (stretch) | missed (pending) |
| bootstrap_junction | `bootstrap` | extracted | -0.096 V | -0.079 V | -0.120 V | at least 0 V | missed after three recorded attempts (pending) |
| driver_settling | `dac_driver` | schematic | 2.744 ns | 4.118 ns | 2.073 ns | at most 20 ns | met |
| switch_ron | `block_bootstrap_switch` (`signoff/bootstrap_switch.toml`), the switch alone into a top plate | extracted | 309 ohm | 313 ohm | 327 ohm | at most 500 ohm | met |
| preamp_gain_alone | `block_preamp` (`signoff/preamp.toml`), loaded by the latch's input pair | extracted | 9.27 | 9.79 | 8.11 | at least 5 | met |
| latch_delay_alone | `block_strongarm_latch` (`signoff/strongarm_latch.toml`), 7.25 mV after an overload, loaded by the logic's pins | extracted | 0.584 ns | 1.35 ns | 0.421 ns | at most 20 ns | met |

The `model` bench in the same run printed 9.75, 9.76 and 9.67 effective bits, an
SFDR of 72.4, 72.9 and 69.5 dBc and a THD of -72.1, -72.8 and -69.2 dBc from the
model (tt, ss_cold, ff_hot), and 9.90, 9.67 and 9.78 effective bits, an SFDR of
69.1, 67.0 and 68.0 dBc and a THD of -68.3, -67.2 and -67.0 dBc from the 64
transistor conversions, whose codes differ from the model's in 14, 15 and 13
places by 1 LSB. No co-simulated deck lost an output edge (`cosim_reruns` 0 in
every bench). The planted faults (the start-up sink's gate, the preamplifier's
loads wired as diodes, the sampling switch's bulk on vss, a unit of the drawn
array on a neighbouring track, a finger of the drawn preamplifier's input pair
on the other side's gate, and bit 0 of the data inverted) were each caught.
The two circuit faults on drawn blocks change the sheet and the drawing
together. One planted slip on the held sample, the preamplifier's gates joined
as the switches open, is not caught by any row and is listed in the pending
list; its patch predates the drawn preamplifier and was not run.

Each whole-converter deck printed its time on one ngspice thread, with every
bench sharing the machine. At ss_cold `dc` took 3.10 minutes after 2.65
minutes of held-sample decks (two at once), `wake` 1.99 minutes after 1.02
minutes of full-scale measurement, `model` 51.9 minutes of deck time in all,
of which 46.0 minutes are the four decks of the transistor sine, and
`agreement` 8.05 minutes with the logic as kit cells and 1.68 minutes
co-simulated. The sine and `agreement` are what keeps CI over its aim: most
of the 192 CPU-minutes are the twelve sine decks, which ran side by side with
`power`, `agreement` and the 30 offset samples at about twice their time
alone.

The crossing corners are recorded in `crossings/results.md`, from the design
before the preamplifier's tail was gated, the model's longer sweep in
`sweep/results.md`, the model over the array's mismatch set in
`sweep/mismatch.md` and the longer transistor sine in `sweep/sine.md`. The drawn blocks are shown in `doc/img/cdac_array.png`, `doc/img/bootstrap_switch.png`, `doc/img/preamp.png` and `doc/img/strongarm_latch.png`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vinp, vinn | analog in | input, 0 to 1.6 V each, common mode 0.8 V |
| vref | analog supply | 1.6 V reference for the bottom-plate drivers |
| vdda, vssa | supply | analog supply, 1.62 to 1.98 V |
| vddd, vssd | supply | logic supply, same voltage as vdda |
| clk | in | conversion clock, 16 MHz for 1 MS/s |
| start | in | begins one conversion at a rising clk edge while idle |
| rst_n | in | asynchronous reset, active low |
| pd | in | power-down of every analog block, asynchronous abort of a conversion |
| data[9:0] | out | offset-binary code of the last conversion |
| done | out | high for one clk cycle when data is new |

The code is `floor(vin / LSB) + 512`, where vin = vinp - vinn and the LSB is
1/512 of the full scale that the `model` bench measures at the corner. The
datasheet (`doc/datasheet.rst`) describes the macro's operation, timing and
electrical figures.

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics, and a symbol for every leaf and for the macro, which `make symbols` writes from the netlisted subckts; `cdac_array.sch` is typed out by `scripts/cdac_schematic.py` from `analysis/cdac_arrangement.json` and `layout/cdac_bridges.json` |
| `spice/` | hand-written levels `sampling_switch` (the switch with its p-well's junction), `comparator` and `sar_adc` |
| `rtl/sar_logic.sv`, `synth/` | SAR logic and its Yosys script; `scripts/logic_netlist.py` writes the transistor netlist from the kit's cells, and `scripts/logic_cosim.py` the co-simulated part's Verilog and its SPICE wrapper |
| `layout/` | the Magic scripts of the array, the sampling switch, the preamplifier and the latch, the bridge readjustment and its generated bridge file |
| `analysis/` | arrangement search, linearity, held sample, model parameters, extraction reader, spectrum and record reader (Python) |
| `benches/` | ngspice decks, the command benches `dc`, `wake`, `model` and `agreement`, and `probes.py`, which runs a deck whose device probes must be found in the extracted blocks |
| `model/` | the real-number model `sar_adc_model.sv` and the harness that converts a file of inputs through it and `sar_logic` |
| `signoff/` | the sign-off configurations (`adc.toml`, and one of kind analog for each drawn block: `cdac_array.toml`, `bootstrap_switch.toml`, `preamp.toml` and `strongarm_latch.toml`), the locked limits and the pending list |
| `crossings/` | the crossing corners run outside CI, and their recorded results |
| `sweep/` | the model's longer sweep, the model over the array's mismatch set and the longer transistor sine, run outside CI, and their recorded results |
| `flow/` | the OpenROAD flow of `sar_logic`: settings, constraints and the script that prints route violations and slack |
| `tests/` | Python tests, their cases and the planted faults |
| `verif/` | the cocotb bench of the logic around the model, and the Icarus reset test |
| `doc/` | the datasheet, design notes, the design review and the plots with their generator |
| `.ci/` | the CI script |

## Commands

The project needs the `signoff` command, the project's sign-off tool, installed on
the machine. Only a run whose last line reads `SIGNOFF PASS` is signed off. It
also needs ngspice, xschem, Magic, Yosys with `read_slang`, Icarus Verilog, the
SKY130 kit under `$PDK_ROOT`, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, and Python 3 with NumPy, pytest and cocotb. The layout picture
needs KLayout's Python module (`$PYTHON_EXE`), and the other plots matplotlib.

The whole converter on transistors at typical (the `dc` bench):

    make typical

The tests, as CI runs them (build from source, Python tests, generated files,
the whole `signoff run` of every configuration and the pending list):

    make check

`make search` reruns the arrangement search, `make netlists` builds every
netlist, `make layout` draws the array, the sampling switch, the preamplifier
and the latch into `build/gds/`, and `make symbols` writes the xschem symbols.
To place the converter in a schematic of your own, add `xschem/` to xschem's
library path, place `sar_adc.sym` and include `spice/sar_adc.spice` in the
simulation, which reads the leaves' netlists from `build/netlists/` (`make netlists`). After a change to
the drawing, `make cdac-bridges` resizes the bridges from the extracted array and
redraws it, `make cdac-coupling` prints the coupling of every bottom-plate net
into the top plates and section nodes in LSB, and `make layout-png` renews the
layout pictures. `make crossings` runs the block benches at the crossing corners,
outside CI, and writes `crossings/results.md`. `make sweep` runs the `model`
bench at the three corners and then the model on a fine ramp and on sines over
frequency and level, outside CI, and writes `sweep/results.md`. `make mismatch`
converts through the model at tt with the bit weights of each of the 40 mismatch
samples of the `cdac_dnl` bench, outside CI, and writes the spread of DNL, INL
and SNDR against the matched array to `sweep/mismatch.md`. `make plots`
draws the datasheet's plots into `doc/img/` from the sweep's outputs. `make sine`
runs the `model` bench at every corner with 256 transistor conversions of its
sine in eight decks at once, outside CI, writes `sweep/sine.md` and draws the
transistor spectrum beside the model's into `doc/img/sine_transistors.png`.

The logic's benches run alone as well: `python3 verif/logic_bench.py` is the
cocotb bench around the model, and `bash flow/run.sh` puts `sar_logic` through
the OpenROAD flow and prints its route violations and slack.
