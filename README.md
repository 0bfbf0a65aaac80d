# sar_adc: 10-bit 1 MS/s MS-CDAC SAR ADC for SKY130

`sar_adc` is a differential 10-bit successive-approximation converter for 1 MS/s,
built as a hard macro in SKY130 for an SoC that powers it down between bursts. Its
capacitive DAC is a multisection array (MS-CDAC): a 4-bit first section of 8, 4,
2 and 1 units, joined by bridge capacitors to three 2-bit sections (arrangement
4-2-2-2). The arrangement was chosen by a search over the kit's MIM mismatch and
holds 29.1 units (1.55 pF) a side, against 35.2 units for a 6-bit C-2C tail, 64
units for a split array and 1024 units for a single binary section of the same
53 fF unit.

```
 vinp -> bootstrap_switch -> top_p --+-- cdac_array (P and N) --+-- top_n <- bootstrap_switch <- vinn
                                     |                          |
                                     +---> preamp -> strongarm_latch ---> sar_logic ---> data[9:0], done
 bias_gen -> ibias -> preamp                         bot_p[9:0], bot_n[9:0] <- dac_driver x2 <- sar_logic
 vref -> dac_driver x2          clk, start, rst_n, pd -> sar_logic          pd -> bias_gen, preamp
```

The input is sampled on the top plates by bootstrapped NMOS switches during five
cycles of a 16 MHz clock. Ten comparisons follow, each by a preamplifier with lvt
devices into a StrongARM latch, and a conversion takes 16 cycles. The bottom
plates are switched between vref and ground by inverters supplied from vref. A
beta-multiplier generator biases the preamplifier. While `pd` is high every
analog block is off, and a conversion in progress is abandoned without `done`.

## Results

RESULTS_TABLE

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

The code is `round(vin / LSB) + 512`, where vin = vinp - vinn and the LSB is
1/512 of the full scale measured at the corner (about 2.92 mV at tt).

## Layout of the sources

| Path | Contents |
|---|---|
| `xschem/` | leaf schematics; `cdac_array.sch` is typed out by `scripts/cdac_schematic.py` from `analysis/cdac_arrangement.json` |
| `spice/` | hand-written levels `comparator` and `sar_adc` |
| `rtl/sar_logic.sv`, `synth/` | SAR logic and its Yosys script; `scripts/logic_netlist.py` writes the transistor netlist from the kit's cells |
| `analysis/` | arrangement search, linearity, spectrum and record reader (Python) |
| `benches/` | ngspice decks and the command benches `dc` and `wake` |
| `signoff/` | the sign-off configuration, its locked limits and the pending list |
| `doc/` | design notes and the design review |

## Commands

The project needs the `signoff` command, the project's sign-off tool, installed on
the machine. Only a run whose last line reads `SIGNOFF PASS` is signed off. It
also needs ngspice, xschem, Yosys with `read_slang`, the SKY130 kit under
`$PDK_ROOT`, and Python 3 with NumPy and pytest.

The whole converter on transistors at typical (the `dc` bench):

    make typical

The tests, as CI runs them (build from source, Python tests, generated files,
the whole `signoff run` and the pending list):

    make check

`make search` reruns the arrangement search, and `make netlists` builds every
netlist.
