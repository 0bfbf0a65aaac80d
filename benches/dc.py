"""dc: eight DC inputs from 5 to 95 % of the measured full scale, converted back to back."""

import sys

import numpy as np

from converter import BenchError, Corner, PERIOD, clock, codes_at, conversion_edges, converter_deck, read_time
from held_sample import full_scale
from analysis.linearity import line_fit

INPUTS = 8
# a shuffled order, so that memory of the previous conversion can't hide in the line fit as an offset
ORDER = [3, 7, 0, 5, 2, 6, 1, 4]
FIRST_EDGE = 8
LSB_COUNT = 1024


def main():
    corner = Corner()
    scale = full_scale(corner)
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
    print(f"full_scale_v = {scale:.6g}")
    for index, (value, code) in enumerate(zip(volts, codes)):
        print(f"input{index}_v = {value:.6g}")
        print(f"code{index} = {code}")
    print(f"line_error_lsb = {fit.worst_lsb:.6g}")
    print(f"line_slope = {fit.slope:.6g}")
    print(f"deck_minutes = {corner.minutes['dc']:.3g}")
    print(f"full_scale_minutes = {corner.minutes['held_sample']:.3g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"dc: {error}", file=sys.stderr)
        sys.exit(1)
