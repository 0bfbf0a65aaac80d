"""dc: eight DC inputs from 5 to 95 % of the measured full scale, converted back to back, then through the model."""

import sys

import numpy as np

from converter import BenchError, Corner, PERIOD, clock, codes_at, conversion_edges, converter_deck, read_time
from held_sample import FULL_SCALE_GUESS_V
from model_blocks import convert, held_record, parameters
from analysis.linearity import line_fit, pick_worst

INPUTS = 8
# held record for the full scale and the model, as the model bench takes it, over 0.95 of the assumed full
# scale, which spans the DC set for any full scale up to 1.6 V; shuffled as the DC set is
HELD_INPUTS_V = np.linspace(-0.95, 0.95, 8)[[4, 0, 6, 2, 7, 1, 5, 3]] * FULL_SCALE_GUESS_V
# a shuffled order, so that memory of the previous conversion can't hide in the line fit as an offset
ORDER = [3, 7, 0, 5, 2, 6, 1, 4]
FIRST_EDGE = 8
LSB_COUNT = 1024


def main():
    corner = Corner()
    # two decks at once, one thread each
    line, record, _ = held_record(corner, "held_sample", HELD_INPUTS_V, parts=2)
    scale = line.full_scale_v
    fractions = np.linspace(0.05, 0.95, INPUTS)[ORDER]
    volts = (2 * fractions - 1) * scale

    starts = conversion_edges(FIRST_EDGE, INPUTS)
    # each input moves while the previous conversion holds its sample
    inputs = [(0.0, volts[0])] + [(edge - 8 * PERIOD, value) for edge, value in zip(starts[1:], volts[1:])]
    reads = [read_time(edge) for edge in starts]
    end = reads[-1] + PERIOD
    deck = converter_deck(corner, end, inputs, starts, clock(end), reads=reads)
    codes, _ = codes_at(corner, "dc", deck, reads)

    fit = line_fit(volts / (2 * scale / LSB_COUNT), codes)

    # the same inputs through the model, noise off, with the parameters of this corner
    parameter_path = corner.folder / "model_parameters.txt"
    parameters(corner, record, parameter_path)
    model_codes = convert(corner, "model", parameter_path, volts, noise=False)
    difference = pick_worst(np.array(model_codes) - np.array(codes), mode="abs")
    print(f"full_scale_v = {scale:.6g}")
    for index, (value, code, model_code) in enumerate(zip(volts, codes, model_codes)):
        print(f"input{index}_v = {value:.6g}")
        print(f"code{index} = {code}")
        print(f"model_code{index} = {model_code}")
    print(f"line_error_lsb = {fit.worst_lsb:.6g}")
    print(f"line_slope = {fit.slope:.6g}")
    print(f"model_error_lsb = {abs(difference.value):.6g}")
    print(f"model_error_signed_lsb = {difference.value:.6g}")
    print(f"cosim_reruns = {sum(corner.reruns.values())}")
    print(f"deck_minutes = {corner.minutes['dc']:.3g}")
    held = [name for name in corner.minutes if name.startswith("held_sample")]
    print(f"held_minutes = {sum(corner.minutes[name] for name in held):.3g}")
    print(f"model_minutes = {sum(minutes for name, minutes in corner.minutes.items() if name != 'dc' and name not in held):.3g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
