"""Parameters of the real-number model from the block simulations of one corner."""

import math
from dataclasses import dataclass

import numpy as np

from .held_sample import CODES, MID_CODE, HeldSampleError, balance_code, fit

BITS = 10
CELSIUS_TO_KELVIN = 273.15


class ParameterError(ValueError):
    pass


def weight_ratios(weights_mv):
    """Bit weights scaled so that they add up to the 1023 LSB of an ideal array."""
    weights = np.asarray(weights_mv, dtype=float)
    if weights.shape != (BITS,):
        raise ParameterError(f"{BITS} bit weights are expected, got {weights.size}")
    if not np.all(np.isfinite(weights)) or not np.all(weights > 0):
        raise ParameterError("every bit weight must be finite and positive")
    return weights * (CODES - 1) / weights.sum()


def array_lsb(ratios, word):
    """Differential top-plate step, in LSB, of the P word (complementary N word) against the mid word."""
    bits = (int(word) >> np.arange(BITS)) & 1
    mid = (MID_CODE >> np.arange(BITS)) & 1
    return float(np.dot(ratios, bits - mid))


def array_codes(ratios):
    """Differential step of every P word against the mid word, in LSB; it must rise with the word."""
    words = np.arange(CODES)
    bits = (words[:, None] >> np.arange(BITS)) & 1
    mid = (MID_CODE >> np.arange(BITS)) & 1
    levels = (bits - mid) @ ratios
    if np.any(np.diff(levels) <= 0):
        raise ParameterError("the array's step falls somewhere, so no balance is unique")
    return levels


def balance_from_held(ratios, held):
    """Output code, with fraction, at which the array brings a held sample (LSB about mid) to balance."""
    levels = array_codes(ratios)
    target = -np.asarray(held, dtype=float)
    low = np.searchsorted(levels, target, side="right") - 1
    if np.any(low < 0) or np.any(low >= CODES - 1):
        raise ParameterError("a held sample lies beyond the array's range")
    word = low + (target - levels[low]) / (levels[low + 1] - levels[low])
    return CODES - word


@dataclass
class HeldRecord:
    """What the held-sample deck measured for each input: the sample before the gates rejoin
    (volts, mid word) and the two residues after it (volts) at the trial word and the one above."""

    inputs_v: np.ndarray
    words: list
    hold_v: np.ndarray
    low_v: np.ndarray
    high_v: np.ndarray

    @classmethod
    def from_values(cls, inputs_v, words, values):
        count = len(inputs_v)
        try:
            columns = [np.array([values[f"{kind}{index}"] for index in range(count)], dtype=float)
                       for kind in ("hold", "low", "high")]
        except KeyError as missing:
            raise ParameterError(f"held-sample record lacks {missing}") from None
        if len(words) != count:
            raise ParameterError("one trial word is needed for each input")
        return cls(np.asarray(inputs_v, dtype=float), list(words), *columns)

    def balance_codes(self):
        try:
            return np.array([balance_code(word, low, high)
                             for word, low, high in zip(self.words, self.low_v, self.high_v)])
        except HeldSampleError as error:
            raise ParameterError(str(error)) from None


def front_end(record, ratios):
    """Held sample split into the switches' part and the part that rejoin adds.

    held(v) = (v + switch offset + switch error(v)) x 512 / full scale + rejoin error(v), in LSB about
    the mid code. The array's own error at each balance is taken out with the weights, so that the model
    does not count it twice.
    """
    order = np.argsort(record.inputs_v)
    inputs = record.inputs_v[order]
    record.balance_codes()

    # each residue in LSB of its own word's step, which is what the array saw there
    words = [record.words[index] for index in order]
    steps_lsb = np.array([array_lsb(ratios, word + 1) - array_lsb(ratios, word) for word in words])
    steps_v = (record.high_v[order] - record.low_v[order]) / steps_lsb
    held = record.low_v[order] / steps_v - np.array([array_lsb(ratios, word) for word in words])
    try:
        line = fit(inputs, held + MID_CODE)
    except HeldSampleError as error:
        raise ParameterError(str(error)) from None
    codes_per_volt = 1 / line.slope_v

    # the switches' sample is in volts, since its top-plate LSB is not known before the gates rejoin
    hold = record.hold_v[order]
    gain, intercept = np.polyfit(inputs, hold, 1)
    if not gain > 0:
        raise ParameterError(f"held sample falls as the input rises ({gain:.6g} V/V)")
    switch_offset_v = intercept / gain
    switch_error_v = (hold - (gain * inputs + intercept)) / gain
    switch_lsb = (inputs + switch_offset_v + switch_error_v) * codes_per_volt

    return {
        "held_lsb": held,
        "full_scale_v": line.full_scale_v,
        "switch_offset_v": switch_offset_v,
        "top_plate_lsb_v": float(np.mean(steps_v)),
        "curve_input_v": inputs,
        "switch_error_v": switch_error_v,
        "rejoin_error_lsb": held - switch_lsb,
    }


def parameters(record, weights_mv, sampling_capacitance_f, temperature_c, comparator_noise_v,
               comparator_offset_v):
    ratios = weight_ratios(weights_mv)
    values = front_end(record, ratios)
    scalars = {
        "sampling_capacitance_f": sampling_capacitance_f,
        "temperature_c": temperature_c,
        "comparator_noise_v": comparator_noise_v,
        "comparator_offset_v": comparator_offset_v,
    }
    for name, value in scalars.items():
        if not math.isfinite(value):
            raise ParameterError(f"{name} is not finite")
    if not sampling_capacitance_f > 0 or not comparator_noise_v >= 0:
        raise ParameterError("sampling capacitance must be positive and comparator noise not negative")
    values.update(scalars)
    values["weight"] = ratios
    return values


def write(values, path):
    """The model's parameter file: one "name value" pair a line, indexed names for the lists."""
    lines = []
    for name in ("full_scale_v", "switch_offset_v", "sampling_capacitance_f", "temperature_c",
                 "comparator_noise_v", "comparator_offset_v", "top_plate_lsb_v"):
        lines.append(f"{name} {values[name]:.10g}")
    lines.append(f"curve_points {len(values['curve_input_v'])}")
    lines += [f"weight{bit} {value:.10g}" for bit, value in enumerate(values["weight"])]
    for index in range(len(values["curve_input_v"])):
        for name in ("curve_input_v", "switch_error_v", "rejoin_error_lsb"):
            lines.append(f"{name}{index} {values[name][index]:.10g}")
    path.write_text("\n".join(lines) + "\n")


def ktc_noise_v(sampling_capacitance_f, temperature_c):
    """Differential rms noise that two sampling capacitors hold."""
    return math.sqrt(2 * 1.380649e-23 * (temperature_c + CELSIUS_TO_KELVIN) / sampling_capacitance_f)
