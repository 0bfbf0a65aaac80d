"""agreement: three DC inputs at code centres converted with the logic as kit-cell transistors and co-simulated."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from converter import (COSIM, TRANSISTORS, BenchError, Corner, PERIOD, clock, codes_at, conversion_edges,
                       converter_deck, read_time)
from held_sample import full_scale

# near both ends and mid-scale
CODES = [61, 517, 962]
FIRST_EDGE = 8
LSB_COUNT = 1024
# nodes of the macro whose crossings of half the supply are compared, and how often each crosses a conversion
EVENTS = {"xadc.sample": 1, "xadc.sample_b": 1, "xadc.rejoin": 1, "xadc.compare": 1, "xadc.latch_clk": 10,
          "done": 1}


def label(node):
    return node.split(".")[-1]


def event_measures(vdd, after, conversions):
    names, lines = [], []
    for node, count in EVENTS.items():
        for edge in ("rise", "fall"):
            for number in range(1, count * conversions + 1):
                name = f"{label(node)}_{edge}{number}"
                names.append(name)
                lines.append(f"meas tran {name} when v({node})={vdd / 2:.6g} {edge}={number} from={after:.6g}")
    return names, lines


def main():
    corner = Corner()
    scale = full_scale(corner)
    lsb = 2 * scale / LSB_COUNT
    volts = [(code - LSB_COUNT // 2 + 0.5) * lsb for code in CODES]

    starts = conversion_edges(FIRST_EDGE, len(CODES))
    inputs = [(0.0, volts[0])] + [(edge - 8 * PERIOD, value) for edge, value in zip(starts[1:], volts[1:])]
    reads = [read_time(edge) for edge in starts]
    end = reads[-1] + PERIOD

    # the residues before the last two latch edges, which follow the falling edges after edges 13 and 14
    residue_names, residue_lines = [], []
    for index, edge in enumerate(starts):
        for step in (13, 14):
            name = f"residue{index}_{step}"
            residue_names.append(name)
            residue_lines.append(f"meas tran {name} find top_diff at={edge + (step + 0.5) * PERIOD - 1e-9:.6g}")
    event_names, event_lines = event_measures(corner.vdd, starts[0] - PERIOD / 4, len(CODES))
    measures = ["let top_diff = v(xadc.top_p) - v(xadc.top_n)"] + residue_lines + event_lines
    saves = ["v(xadc.top_p)", "v(xadc.top_n)"] + [f"v({node})" for node in EVENTS if node != "done"]
    # at ngspice's default reltol the held top plates of the two views drifted up to 70 uV apart at ff_hot,
    # which is the solver's and not the logic's, so both views are solved ten times tighter
    deck = converter_deck(corner, end, inputs, starts, clock(end), reads=reads, saves=saves, measures=measures,
                          reltol=1e-4)

    def run(logic):
        return codes_at(corner, f"agreement_{logic}", deck, reads, residue_names + event_names, logic)

    with ThreadPoolExecutor(max_workers=2) as pool:
        (codes_t, values_t), (codes_c, values_c) = pool.map(run, (TRANSISTORS, COSIM))

    residue_error = max(abs(values_t[name] - values_c[name]) for name in residue_names) / lsb
    offsets = {name: values_c[name] - values_t[name] for name in event_names}
    latest = max(offsets, key=lambda name: abs(offsets[name]))

    print(f"full_scale_v = {scale:.6g}")
    for index, (code, transistor, cosim) in enumerate(zip(CODES, codes_t, codes_c)):
        print(f"input{index}_v = {volts[index]:.6g}")
        print(f"expected_code{index} = {code}")
        print(f"transistor_code{index} = {transistor}")
        print(f"cosim_code{index} = {cosim}")
    print(f"code_difference = {max(abs(a - b) for a, b in zip(codes_t, codes_c))}")
    print(f"code_error_transistors = {max(abs(a - b) for a, b in zip(codes_t, CODES))}")
    print(f"residue_difference_lsb = {residue_error:.6g}")
    for node in EVENTS:
        worst = max((offsets[name] for name in event_names if name.rsplit("_", 1)[0] == label(node)), key=abs)
        print(f"{label(node)}_offset_ns = {worst * 1e9:.6g}")
    print(f"event_difference_ns = {abs(offsets[latest]) * 1e9:.6g}")
    print(f"mean_event_offset_ns = {np.mean(list(offsets.values())) * 1e9:.6g}")
    print(f"cosim_reruns = {sum(corner.reruns.values())}")
    print(f"late_input_ns = {corner.late_input_s[f'agreement_{COSIM}'] * 1e9:.6g}")
    print(f"transistor_minutes = {corner.minutes[f'agreement_{TRANSISTORS}']:.3g}")
    print(f"cosim_minutes = {corner.minutes[f'agreement_{COSIM}']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"agreement: {error}", file=sys.stderr)
        sys.exit(1)
