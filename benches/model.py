"""model: block simulations at the corner, then sar_logic and the real-number model on a near-Nyquist sine."""

import os
import re
import sys

import numpy as np

from converter import BenchError, Corner
from held_sample import FULL_SCALE_GUESS_V
from model_blocks import convert, held_record, ktc_noise_v, parameters, sine
from sine import convert_sine, figures
from analysis.held_sample import HeldSampleError, fit
from analysis.model_parameters import ParameterError, balance_from_held
from analysis.spectrum import analyse_distortion, analyse_sine, coherent_frequency, enob

# held-sample inputs: fractions of the assumed full scale, then volts near zero, in a fixed shuffled order.
# the ends reach 0.95 of a full scale up to 1.552 V, above every one measured
SPREAD = np.linspace(-0.97, 0.97, 11)
NEAR_ZERO_V = [-0.15, -0.06, 0.04, 0.13]
ORDER = [7, 2, 12, 0, 9, 14, 4, 11, 1, 6, 13, 3, 10, 5, 8]

SAMPLES = 2048
RATE = 1e6
LEVEL_DBFS = -1.0
SEED = 1
# the same sine on transistors; a longer record is a make target that sets SAR_SINE_CONVERSIONS
TRANSISTOR_SAMPLES = int(os.environ.get("SAR_SINE_CONVERSIONS", "64"))
TRANSISTOR_DECKS = int(os.environ.get("SAR_SINE_DECKS", "4"))


def wiring_ff(corner, cell, net):
    """Extracted wiring capacitance on one net of a drawn cell, to every other net; none on a schematic."""
    found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b", corner.netlist.read_text(), re.M | re.S | re.I)
    if not found:
        raise BenchError(f"the netlist has no {cell}")
    total = 0.0
    for line in found[0].split("\n"):
        tokens = line.split()
        if len(tokens) >= 4 and tokens[0][0] in "Cc" and net in (tokens[1], tokens[2]):
            total += float(tokens[3])
    return total * 1e15


def main():
    corner = Corner()
    # what the drawn switch's drain and the preamplifier's isolation switches and gates add to each top plate
    switch_ff = wiring_ff(corner, "bootstrap_switch", "vout")
    preamp_ff = max(wiring_ff(corner, "preamp", net) for net in ("inp", "inn"))
    gate_ff = max(wiring_ff(corner, "preamp", net) for net in ("gate_p", "gate_n"))

    # held sample, which the sampling rows judge as well
    values = list(SPREAD * FULL_SCALE_GUESS_V) + NEAR_ZERO_V
    inputs_v = np.array([values[index] for index in ORDER])
    # two decks at once, since this deck is the longest of the bench
    _, record, events = held_record(corner, "held_sample", inputs_v, timing=True, parts=2)
    release, rejoin, well = [], [], []
    for index in range(len(inputs_v)):
        off = max(events[f"off_p{index}"], events[f"off_n{index}"])
        rejoin.append(events[f"rejoin{index}"] - max(off, events[f"short{index}"]))
        for side in "pn":
            release.append(events[f"release_{side}{index}"] - events[f"off_{side}{index}"])
            well.append(events[f"well_{side}{index}"])

    parameter_path = corner.folder / "model_parameters.txt"
    model = parameters(corner, record, parameter_path)

    # balance with the array's own steps, since a residue read several codes from its trial word
    # and scaled by that word's step alone carries the step's error along
    try:
        curve_v = model["curve_input_v"]
        line = fit(curve_v, balance_from_held(model["weight"], model["held_lsb"]))
    except (HeldSampleError, ParameterError) as error:
        raise BenchError(f"held sample: {error}") from None

    # near-Nyquist sine at -1 dBFS of the measured full scale
    frequency, cycles = coherent_frequency(SAMPLES, RATE)
    amplitude = line.full_scale_v * 10 ** (LEVEL_DBFS / 20)
    stimulus = sine(SAMPLES, cycles, amplitude)
    try:
        codes = convert(corner, "sine", parameter_path, stimulus, noise=True, seed=SEED)
        quiet = convert(corner, "sine_noise_off", parameter_path, stimulus, noise=False)
        spectrum = analyse_sine(codes, cycles)
        distortion = analyse_distortion(codes, cycles)
        noiseless = analyse_sine(quiet, cycles)
    except ValueError as error:
        raise BenchError(f"spectrum: {error}") from None

    record = convert_sine(corner, parameter_path, line.full_scale_v, TRANSISTOR_SAMPLES, TRANSISTOR_DECKS)
    np.savetxt(corner.folder / "sine_transistors.txt",
               np.column_stack([record.instants_s, record.inputs_v, record.codes, record.model_codes]),
               fmt=["%.12g", "%.9g", "%d", "%d"], header="instant_s input_v transistor_code model_code")
    transistor = figures(record)

    print(f"full_scale_v = {line.full_scale_v:.6g}")
    print(f"switch_top_plate_ff = {switch_ff:.4g}")
    print(f"preamp_top_plate_ff = {preamp_ff:.4g}")
    print(f"preamp_gate_ff = {gate_ff:.4g}")
    print(f"bend_lsb = {line.bend_lsb:.6g}")
    print(f"offset_lsb = {line.offset_codes - 512:.6g}")
    for index, (value, error) in enumerate(zip(curve_v, line.error_lsb)):
        print(f"curve{index}_input_v = {value:.6g}")
        print(f"curve{index}_error_lsb = {error:.6g}")
    print(f"curve_span = {min(curve_v[-1], -curve_v[0]) / line.full_scale_v:.6g}")
    print(f"well_to_input_min_v = {min(well):.6g}")
    print(f"well_to_input_max_v = {max(well):.6g}")
    print(f"release_after_off_ns = {min(release) * 1e9:.6g}")
    print(f"release_after_off_max_ns = {max(release) * 1e9:.6g}")
    print(f"rejoin_after_off_ns = {min(rejoin) * 1e9:.6g}")

    print(f"model_full_scale_v = {model['full_scale_v']:.6g}")
    print(f"top_plate_lsb_mv = {model['top_plate_lsb_v'] * 1e3:.6g}")
    print(f"sampling_capacitance_ff = {model['sampling_capacitance_f'] * 1e15:.6g}")
    print(f"ktc_noise_mv = {ktc_noise_v(model) * 1e3:.6g}")
    print(f"comparator_noise_mv = {model['comparator_noise_v'] * 1e3:.6g}")
    print(f"comparator_offset_mv = {model['comparator_offset_v'] * 1e3:.6g}")
    print(f"rejoin_error_max_lsb = {np.max(np.abs(model['rejoin_error_lsb'])):.6g}")

    print(f"input_frequency_khz = {frequency / 1e3:.6g}")
    print(f"input_amplitude_v = {amplitude:.6g}")
    print(f"sndr_db = {spectrum.sndr_db:.6g}")
    print(f"enob = {enob(spectrum.sndr_db):.6g}")
    print(f"sfdr_db = {distortion.sfdr_db:.6g}")
    print(f"thd_db = {distortion.thd_db:.6g}")
    print(f"sndr_noise_off_db = {noiseless.sndr_db:.6g}")
    for key, value in transistor.items():
        print(f"{key} = {value:.6g}")
    print(f"cosim_reruns = {sum(corner.reruns.values())}")
    print(f"deck_minutes = {sum(corner.minutes.values()):.3g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
