"""The held sample brought to balance by the array, for the model bench and the full scale of dc and wake."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from converter import BITS, COSIM, PERIOD, BenchError, clock, pwl, simulate
from analysis.held_sample import HeldSampleError, balance_code, fit, trial_words

CYCLES_PER_INPUT = 7
FIRST_EDGE = 4
# full scale assumed before the first measurement, 1.6 V less about 5 % of top-plate parasitic
FULL_SCALE_GUESS_V = 1.52
MID_P = 1 << (BITS - 1)
FULL_SCALE_INPUTS_V = np.array([-0.5, 0.05, 0.5]) * FULL_SCALE_GUESS_V


def word_bits(word):
    return [(word >> bit) & 1 for bit in range(BITS)]


def driver_sources(schedule, vdd):
    """Driver inputs from (time, P word) steps: P drivers take the inverted word, N drivers the word itself."""
    lines = []
    for side in "pn":
        for bit in range(BITS):
            points = []
            for time, word in schedule:
                level = (word >> bit) & 1
                points.append((time, 1 - level if side == "p" else level))
            lines.append(f"vd{side}{bit} d{side}{bit}_src 0 {pwl(points, vdd)}")
            lines.append(f"rd{side}{bit} d{side}{bit}_src d{side}{bit} 50")
    return "\n".join(lines)


def deck(corner, inputs_v, words, timing):
    """Track each input for the logic's 4 cycles, then drive two P words and read the residues."""
    vdd = corner.vdd
    starts = [(FIRST_EDGE + CYCLES_PER_INPUT * index) * PERIOD for index in range(len(inputs_v))]
    end = starts[-1] + CYCLES_PER_INPUT * PERIOD

    # each input moves after the residues of the one before are read
    inputs = [(0.0, inputs_v[0])] + [(start - PERIOD / 2, value) for start, value in zip(starts[1:], inputs_v[1:])]
    positive = [(time, 0.8 + value / 2) for time, value in inputs]
    negative = [(time, 0.8 - value / 2) for time, value in inputs]

    start_points, reset_points, schedule, measures = [(0.0, 0)], [(0.0, 0), (PERIOD, 1)], [(0.0, MID_P)], []
    for index, (start, word) in enumerate(zip(starts, words)):
        start_points += [(start - PERIOD / 4, 1), (start + PERIOD / 4, 0)]
        # words change 2 ns after rejoin and the next rising edge, and are read 28 ns later with the latch in reset
        schedule += [(start + 5 * PERIOD + 2e-9, word), (start + 6 * PERIOD + 2e-9, word + 1),
                     (start + 6.5 * PERIOD, MID_P)]
        # rst_n cuts the logic's own conversion short so that the next input can start
        reset_points += [(start + 6.5 * PERIOD, 0), (start + 6.75 * PERIOD, 1)]
        # hold: switches off and gates still apart, so the top plates carry the switches' sample alone
        measures += [f"meas tran hold{index} find top_diff at={start + 5 * PERIOD - 1e-9:.6g}",
                     f"meas tran low{index} find top_diff at={start + 5 * PERIOD + 28e-9:.6g}",
                     f"meas tran high{index} find top_diff at={start + 6 * PERIOD + 28e-9:.6g}"]
        if timing:
            window = f"from={start + 4 * PERIOD:.6g} to={start + 5.5 * PERIOD:.6g}"
            measures += [
                f"meas tran off_p{index} when gate_drive_p=0.2 fall=1 {window}",
                f"meas tran off_n{index} when gate_drive_n=0.2 fall=1 {window}",
                f"meas tran short{index} when v(sample)={0.1 * vdd:.6g} fall=1 {window}",
                f"meas tran rejoin{index} when v(rejoin)={0.1 * vdd:.6g} rise=1 {window}",
            ]
            # the switch's own bulk against its source on the input side at its turn-off, and the last time in
            # the window at which the bulk lies further from vss than a tenth of its level at turn-off, and than
            # 5 mV. The falling gate kicks the floating well 50 to 130 mV below the input after the switch is
            # off, which for the lowest inputs swings it through vss, so the release is where the bulk stays
            # near vss. A bulk still away from vss at the window's end reads 1 s more, one that was near it all
            # along reads zero, and neither is a failed measure
            opens, closes = start + 4 * PERIOD, start + 5.5 * PERIOD
            for side in "pn":
                measures += [
                    f"meas tran well_{side}{index} find well_{side} when gate_drive_{side}=0.2 fall=1 {window}",
                    f"meas tran input_{side}{index} find v(vin{side}) when gate_drive_{side}=0.2 fall=1 {window}",
                    f"let level_{side}{index} = abs(input_{side}{index} + well_{side}{index}) / 10",
                    f"let level_{side}{index} = level_{side}{index} + (level_{side}{index} lt 5m) * "
                    f"(5m - level_{side}{index})",
                    f"let outside_{side}{index} = time * (abs(bulk_{side}) gt level_{side}{index}) "
                    f"* (time ge {opens:.6g}) * (time le {closes:.6g})",
                    f"let release_{side}{index} = vecmax(outside_{side}{index})",
                    f"let release_{side}{index} = release_{side}{index} + (release_{side}{index} gt "
                    f"{closes - 1e-9:.6g}) * 1",
                    f"print release_{side}{index}",
                ]

    logic_dac = " ".join(f"ld{side}{bit}" for side in "pn" for bit in range(BITS - 1, -1, -1))
    load_bottom = " ".join(f"lb{side}{bit}" for side in "pn" for bit in range(BITS - 1, -1, -1))
    switch = "@m.xsample_{side}.xswitch.xm1.msky130_fd_pr__nfet_01v8[vbs]"
    timing_lets = "\n".join(f"""let gate_drive_{side} = v(xsample_{side}.xswitch.g) - v(top_{side})
let well_{side} = {switch.format(side=side)}
let bulk_{side} = well_{side} + v(vin{side})""" for side in "pn") if timing else ""
    saves = "v(top_p) v(top_n)" + (" v(xsample_p.xswitch.g) v(xsample_n.xswitch.g) v(sample) v(rejoin) v(vinp) v(vinn) "
                                   + " ".join(switch.format(side=side) for side in "pn") if timing else "")
    return f"""
* supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref_src vref_src 0 {corner.vref}
rref vref_src vref 20

* input through 100 ohm a side
vinp_src vinp_src 0 {pwl(positive)}
vinn_src vinn_src 0 {pwl(negative)}
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* clock and controls through 50 ohm
vclk clk_src 0 {pwl(clock(end), vdd)}
rclk clk_src clk 50
vstart start_src 0 {pwl(start_points, vdd)}
rstart start_src start 50
vrst rst_src 0 {pwl(reset_points, vdd)}
rrst rst_src rst_n 50
vpd pd_src 0 0
rpd pd_src pd 50

* sampling, array and drivers, with the trial words from sources
xsample_p vinp top_p sample sample_b rejoin vdda 0 sampling_switch
xsample_n vinn top_n sample sample_b rejoin vdda 0 sampling_switch
xarray top_p top_n {" ".join(f"bp{bit}" for bit in range(BITS - 1, -1, -1))} {" ".join(f"bn{bit}" for bit in range(BITS - 1, -1, -1))} 0 cdac_array
xdriver_p {" ".join(f"dp{bit}" for bit in range(BITS - 1, -1, -1))} {" ".join(f"bp{bit}" for bit in range(BITS - 1, -1, -1))} vref 0 dac_driver
xdriver_n {" ".join(f"dn{bit}" for bit in range(BITS - 1, -1, -1))} {" ".join(f"bn{bit}" for bit in range(BITS - 1, -1, -1))} vref 0 dac_driver
{driver_sources(schedule, vdd)}

* comparator and bias on the top plates
xbias ibias pd vdda 0 bias_gen
xcomparator top_p top_n ibias latch_clk sample rejoin compare pd cmp_p cmp_n vdda 0 comparator

* the logic makes the sampling edges; its own words drive a spare pair of drivers as their load
xlogic clk start rst_n pd cmp_p cmp_n sample sample_b rejoin compare {logic_dac} latch_clk
+ {" ".join(f"q{bit}" for bit in range(BITS - 1, -1, -1))} done vddd 0 sar_logic
xload_p {" ".join(f"ldp{bit}" for bit in range(BITS - 1, -1, -1))} {" ".join(f"lbp{bit}" for bit in range(BITS - 1, -1, -1))} vref 0 dac_driver
xload_n {" ".join(f"ldn{bit}" for bit in range(BITS - 1, -1, -1))} {" ".join(f"lbn{bit}" for bit in range(BITS - 1, -1, -1))} vref 0 dac_driver
{chr(10).join(f"cload{side}{bit} lb{side}{bit} 0 0.1p" for side in "pn" for bit in range(BITS))}

* 1 Tohm from every node gives the floating section nodes of the array an operating point
.option klu rshunt=1e12 method=gear reltol=1e-4
.tran 0.5n {end:.6g} 0 1n
.save {saves}

.control
set num_threads=1
run
let top_diff = v(top_p) - v(top_n)
{timing_lets}
{chr(10).join(measures)}
.endc
"""


def measure(corner, name, inputs_v, full_scale_v=FULL_SCALE_GUESS_V, timing=False, parts=1, logic=COSIM):
    """Balance code of every input, the line through them, and with timing the event times of each.

    With parts above 1 the inputs are split into that many decks, run at once on one thread each.
    """
    inputs_v = list(inputs_v)
    try:
        words = trial_words(inputs_v, full_scale_v)
    except HeldSampleError as error:
        raise BenchError(str(error)) from None
    kinds = ("hold", "low", "high") + (("off_p", "off_n", "short", "rejoin", "well_p", "well_n", "release_p",
                                        "release_n") if timing else ())
    bounds = np.linspace(0, len(inputs_v), parts + 1).round().astype(int)
    slices = [range(start, stop) for start, stop in zip(bounds[:-1], bounds[1:])]

    def run(part, indices):
        label = name if parts == 1 else f"{name}_{part}"
        local = [f"{kind}{index}" for index in range(len(indices)) for kind in kinds]
        text = deck(corner, [inputs_v[index] for index in indices], [words[index] for index in indices], timing)
        found = simulate(corner, label, text, local, logic)
        return {f"{kind}{index}": found[f"{kind}{position}"]
                for position, index in enumerate(indices) for kind in kinds}

    values = {}
    with ThreadPoolExecutor(max_workers=parts) as pool:
        for found in pool.map(run, range(parts), slices):
            values.update(found)
    try:
        codes = [balance_code(word, values[f"low{index}"], values[f"high{index}"])
                 for index, word in enumerate(words)]
        line = fit(inputs_v, codes)
    except HeldSampleError as error:
        raise BenchError(f"{name}: {error}") from None
    return line, words, values


def full_scale(corner, name="held_sample", logic=COSIM):
    """Full scale from three inputs, for benches that place their inputs from it.

    The inputs stay within half the full scale, so that a guess 8 % off still leaves each balance within
    the trial codes' reach.
    """
    line, _, _ = measure(corner, name, FULL_SCALE_INPUTS_V, logic=logic)
    return line.full_scale_v
