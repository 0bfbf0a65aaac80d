"""sampling: error of the held sample against the input, brought to balance by the array."""

import sys

import numpy as np

from converter import BenchError, Corner
from held_sample import full_scale, measure

# fractions of the full scale, then differential volts near zero, in a fixed shuffled order
SPREAD = np.linspace(-0.95, 0.95, 11)
NEAR_ZERO_V = [-0.15, -0.06, 0.04, 0.13]
ORDER = [7, 2, 12, 0, 9, 14, 4, 11, 1, 6, 13, 3, 10, 5, 8]


def main():
    corner = Corner()
    estimate = full_scale(corner, "sampling_estimate")
    values = list(SPREAD * estimate) + NEAR_ZERO_V
    inputs_v = np.array([values[index] for index in ORDER])
    line, events = measure(corner, "sampling", inputs_v, estimate, timing=True)

    # the well is released by rejoin too, through its pull-down to vss
    release, rejoin = [], []
    for index in range(len(inputs_v)):
        off = max(events[f"off_p{index}"], events[f"off_n{index}"])
        release.append(events[f"rejoin{index}"] - off)
        rejoin.append(events[f"rejoin{index}"] - max(off, events[f"short{index}"]))

    print(f"full_scale_estimate_v = {estimate:.6g}")
    print(f"full_scale_v = {line.full_scale_v:.6g}")
    print(f"bend_lsb = {line.bend_lsb:.6g}")
    print(f"offset_lsb = {line.offset_codes - 512:.6g}")
    for index in np.argsort(inputs_v):
        print(f"curve{index}_input_v = {inputs_v[index]:.6g}")
        print(f"curve{index}_error_lsb = {line.error_lsb[index]:.6g}")
    print(f"release_after_off_ns = {min(release) * 1e9:.6g}")
    print(f"rejoin_after_off_ns = {min(rejoin) * 1e9:.6g}")
    print(f"deck_minutes = {sum(corner.minutes.values()):.3g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sampling: {error}", file=sys.stderr)
        sys.exit(1)
