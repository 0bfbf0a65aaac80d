from dataclasses import dataclass

import numpy as np

BITS = 10
CODES = 2 ** BITS
MID_CODE = CODES // 2
# a residue further than this from its trial code means the trial code was wrong
MAX_DISTANCE_CODES = 24


class HeldSampleError(ValueError):
    pass


@dataclass
class HeldSample:
    inputs_v: np.ndarray
    balance_codes: np.ndarray
    error_lsb: np.ndarray
    slope_v: float
    offset_codes: float

    @property
    def full_scale_v(self):
        return self.slope_v * MID_CODE

    @property
    def bend_lsb(self):
        return float(np.max(np.abs(self.error_lsb)))


def p_array_code(data_code):
    """Bottom-plate word of the P array (a 1 puts the bit's plate at vref) that settles near data_code."""
    return CODES - int(data_code)


def balance_code(trial_p, residue_low, residue_high):
    """Output code, with fraction, at which the held sample balances the array.

    trial_p is the P array's word for the first residue (top_p - top_n, volts)
    and trial_p + 1 for the second. Raising the P word raises top_p and lowers
    top_n, so the second residue must be the higher one.
    """
    step = residue_high - residue_low
    if not np.isfinite(step) or step <= 0:
        raise HeldSampleError(f"residue falls or stays as the P word rises from {trial_p} "
                              f"({residue_low:.6g} V to {residue_high:.6g} V)")
    distance = -residue_low / step
    if abs(distance) > MAX_DISTANCE_CODES:
        raise HeldSampleError(f"balance lies {distance:.1f} codes from trial word {trial_p}")
    return CODES - (trial_p + distance)


def fit(inputs_v, balance_codes):
    """Best straight line of code against input; its slope in volts a code is the converter's LSB."""
    inputs_v = np.asarray(inputs_v, dtype=float)
    balance_codes = np.asarray(balance_codes, dtype=float)
    if inputs_v.shape != balance_codes.shape or inputs_v.ndim != 1:
        raise HeldSampleError("inputs and codes must be two lists of one length")
    if len(inputs_v) < 3:
        raise HeldSampleError("at least three inputs are needed for a line and its error")
    if not (np.all(np.isfinite(inputs_v)) and np.all(np.isfinite(balance_codes))):
        raise HeldSampleError("inputs and codes must be finite")
    if len(np.unique(inputs_v)) != len(inputs_v):
        raise HeldSampleError("inputs must differ")
    codes_per_volt, offset = np.polyfit(inputs_v, balance_codes, 1)
    if codes_per_volt <= 0:
        raise HeldSampleError(f"code falls as the input rises ({codes_per_volt:.6g} codes a volt)")
    error = balance_codes - (codes_per_volt * inputs_v + offset)
    return HeldSample(inputs_v, balance_codes, error, 1 / codes_per_volt, offset)


def trial_words(inputs_v, full_scale_estimate_v):
    """P array word just under where each input should balance; the bench also drives the word above it."""
    lsb = full_scale_estimate_v / MID_CODE
    words = []
    for value in inputs_v:
        code = int(np.floor(value / lsb + MID_CODE))
        if not 1 <= code <= CODES - 2:
            raise HeldSampleError(f"input {value:.6g} V lies outside the full scale")
        words.append(p_array_code(code) - 1)
    return words
