"""Code that sar_logic and the real-number model give for an input, with the model's noise off."""

import math
from dataclasses import dataclass

BITS = 10
MAX_POINTS = 32
HALF_SCALE_CODES = 512.0
MID_CODE = 1 << (BITS - 1)
SCALARS = ("full_scale_v", "switch_offset_v", "sampling_capacitance_f", "temperature_c",
           "comparator_noise_v", "comparator_offset_v", "top_plate_lsb_v")
CURVES = ("curve_input_v", "switch_error_v", "rejoin_error_lsb")


@dataclass(frozen=True)
class ModelParameters:
    full_scale_v: float
    switch_offset_v: float
    comparator_offset_v: float
    top_plate_lsb_v: float
    weight: tuple
    curve_input_v: tuple
    switch_error_v: tuple
    rejoin_error_lsb: tuple


def read_parameters(path):
    values = {}
    with open(path) as file:
        for number, line in enumerate(file, 1):
            fields = line.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected a name and a value, got {line.strip()!r}")
            name, text = fields
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is {text}")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            values[name] = value

    points = values.get("curve_points")
    if points is None or points != int(points) or not 3 <= points <= MAX_POINTS:
        raise ValueError(f"{path}: curve_points must be a whole number from 3 to {MAX_POINTS}")
    points = int(points)
    names = list(SCALARS) + ["curve_points"] + [f"weight{i}" for i in range(BITS)]
    names += [f"{stem}{i}" for i in range(points) for stem in CURVES]
    missing = [name for name in names if name not in values]
    unknown = sorted(set(values) - set(names))
    if missing or unknown:
        raise ValueError(f"{path}: missing {missing}, unknown {unknown}")

    parameters = ModelParameters(
        full_scale_v=values["full_scale_v"],
        switch_offset_v=values["switch_offset_v"],
        comparator_offset_v=values["comparator_offset_v"],
        top_plate_lsb_v=values["top_plate_lsb_v"],
        weight=tuple(values[f"weight{i}"] for i in range(BITS)),
        curve_input_v=tuple(values[f"curve_input_v{i}"] for i in range(points)),
        switch_error_v=tuple(values[f"switch_error_v{i}"] for i in range(points)),
        rejoin_error_lsb=tuple(values[f"rejoin_error_lsb{i}"] for i in range(points)),
    )
    if not (parameters.full_scale_v > 0 and parameters.top_plate_lsb_v > 0 and values["sampling_capacitance_f"] > 0):
        raise ValueError(f"{path}: full scale, top-plate LSB and sampling capacitance must be positive")
    if any(high <= low for low, high in zip(parameters.curve_input_v, parameters.curve_input_v[1:])):
        raise ValueError(f"{path}: curve inputs must rise")
    return parameters


# same arithmetic, in the same order, as the model, so that codes match to the last bit
def curve(parameters, x, errors):
    inputs = parameters.curve_input_v
    if x <= inputs[0]:
        return errors[0]
    if x >= inputs[-1]:
        return errors[-1]
    i = next(i for i in range(1, len(inputs)) if x <= inputs[i])
    fraction = (x - inputs[i - 1]) / (inputs[i] - inputs[i - 1])
    return errors[i - 1] + fraction * (errors[i] - errors[i - 1])


def held_lsb(parameters, vin):
    held = (vin + parameters.switch_offset_v + curve(parameters, vin, parameters.switch_error_v)) \
        * HALF_SCALE_CODES / parameters.full_scale_v
    return held + curve(parameters, vin, parameters.rejoin_error_lsb)


def array_lsb(parameters, word, sampled):
    total = 0.0
    for k in range(BITS):
        bottom_p, sampled_p = (word >> k) & 1, (sampled >> k) & 1
        total += parameters.weight[k] * ((bottom_p - sampled_p) - ((1 - bottom_p) - (1 - sampled_p))) / 2.0
    return total


def expected_code(parameters, vin):
    held = held_lsb(parameters, vin)
    offset = parameters.comparator_offset_v / parameters.top_plate_lsb_v

    # the p-side plate word starts at mid code, gets each trial bit set and keeps each decided bit as the
    # inverse of its decision, as the logic drives it
    word = MID_CODE
    code = 0
    for bit in reversed(range(BITS)):
        decision = held + array_lsb(parameters, word, MID_CODE) - offset > 0.0
        code |= int(decision) << bit
        word = (word & ~(1 << bit)) | (int(not decision) << bit)
        if bit > 0:
            word |= 1 << (bit - 1)
    return code
