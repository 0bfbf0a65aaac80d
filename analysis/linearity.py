import math
from dataclasses import dataclass

import numpy as np

MISSING_TOLERANCE = 1e-9


@dataclass
class Linearity:
    """dnl[k - 1] belongs to code k (1 to 2^bits - 2), inl[k - 1] to the transition into code k."""

    dnl: np.ndarray
    inl: np.ndarray
    dnl_max: float
    inl_max: float
    missing_codes: int
    order_errors: int = 0

    def passes(self, dnl_limit):
        return self.dnl_max <= dnl_limit and self.missing_codes == 0 and self.order_errors == 0


def _bit_matrix(bits):
    codes = np.arange(2 ** bits)
    return ((codes[:, None] >> np.arange(bits)) & 1).astype(float)


def transition_levels(weights):
    """Input at which a SAR converter with these bit weights first reaches each code.

    weights is indexed by bit number (index 0 is the LSB) and may carry leading
    sample axes. levels[..., k] is the lowest input giving a code of k or more,
    and levels[..., 0] is -inf. The binary search keeps the transfer monotonic
    even where the DAC is not, so a code can have zero width.
    """
    weights = np.asarray(weights, dtype=float)
    bits = weights.shape[-1]
    if bits < 2:
        raise ValueError("at least two bits are needed")
    if not np.all(np.isfinite(weights)):
        raise ValueError("bit weights must be finite")
    dac = weights @ _bit_matrix(bits).T

    above = np.full(dac.shape, -np.inf)
    best = np.full(dac.shape, np.inf)
    batch = dac.shape[:-1]
    for bit in range(bits - 1, -1, -1):
        # split each code into prefix, this bit and the bits below it
        prefixes = 2 ** (bits - 1 - bit)
        shape = batch + (prefixes, 2, 2 ** bit)
        trial = (np.arange(prefixes) << (bit + 1)) | (1 << bit)
        threshold = dac[..., trial][..., None]
        above_view = above.reshape(shape)
        best_view = best.reshape(shape)
        np.minimum(best_view[..., 0, :], np.maximum(above_view[..., 0, :], threshold),
                   out=best_view[..., 0, :])
        np.maximum(above_view[..., 1, :], threshold, out=above_view[..., 1, :])
    return np.minimum(best, above)


def _metrics(levels):
    # levels[..., j] is the transition into code j + 1
    span = levels[..., -1] - levels[..., 0]
    if np.any(~(span > 0)):
        raise ValueError("transfer does not rise from the first to the last transition")
    lsb = span / (levels.shape[-1] - 1)
    widths = np.diff(levels, axis=-1)
    dnl = widths / lsb[..., None] - 1.0
    inl = (levels - levels[..., :1]) / lsb[..., None] - np.arange(levels.shape[-1])
    missing = np.sum(dnl <= -1.0 + MISSING_TOLERANCE, axis=-1)
    return dnl, inl, missing


def dnl_max_from_weights(weights):
    """|DNL|max and missing codes of each sample of a weight set, vectorised."""
    dnl, _, missing = _metrics(transition_levels(weights)[..., 1:])
    return np.max(np.abs(dnl), axis=-1), missing


def linearity_from_weights(weights):
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1:
        raise ValueError("one set of bit weights is expected")
    dnl, inl, missing = _metrics(transition_levels(weights)[1:])
    return Linearity(dnl, inl, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))),
                     int(missing))


def linearity_from_codes(codes, bits=10):
    """Histogram DNL and INL of a slow ramp that runs past both ends of the range.

    The histogram cannot see codes that come out of order, so the median sample
    position of each code is checked to rise with the code as well.
    """
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("a non-empty record of codes is expected")
    if not np.issubdtype(codes.dtype, np.integer):
        as_float = codes.astype(float)
        if not np.all(np.isfinite(as_float)) or np.any(as_float != np.round(as_float)):
            raise ValueError("codes must be whole numbers")
        codes = as_float.astype(np.int64)
    top = 2 ** bits - 1
    if codes.min() < 0 or codes.max() > top:
        raise ValueError(f"codes outside 0 to {top}")

    counts = np.bincount(codes, minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise ValueError("the ramp must run past both ends of the code range")
    inner = counts[1:top].astype(float)
    dnl = inner / inner.mean() - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    missing = int(np.sum(inner == 0))

    positions = np.arange(codes.size)
    centres = np.array([np.median(positions[codes == code]) for code in range(top + 1)
                        if counts[code]])
    order_errors = int(np.sum(np.diff(centres) < 0))
    return Linearity(dnl, inl, float(np.max(np.abs(dnl))), float(np.max(np.abs(inl))),
                     missing, order_errors)


@dataclass
class LineFit:
    slope: float
    intercept: float
    residuals: np.ndarray
    worst_lsb: float
    worst_index: int


def line_fit(inputs, codes):
    """Least-squares line of code against input, and the worst distance of a code from it."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.ndim != 1 or inputs.shape != codes.shape:
        raise ValueError("inputs and codes must be two lists of one length")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(codes))):
        raise ValueError("inputs and codes must be finite")
    if np.unique(inputs).size < 2:
        raise ValueError("at least two distinct inputs are needed")
    slope, intercept = np.polyfit(inputs, codes, 1)
    residuals = codes - (slope * inputs + intercept)
    worst = pick_worst(residuals, mode="abs")
    return LineFit(float(slope), float(intercept), residuals, abs(worst.value), worst.index)


@dataclass
class Pick:
    value: float
    index: object


def pick_worst(values, mode="abs"):
    """Worst of a list or a mapping (label to value).

    mode "abs" takes the largest magnitude and keeps its sign, "max" the
    largest and "min" the smallest value. A tie goes to the earliest entry.
    """
    if isinstance(values, dict):
        labels = list(values.keys())
        numbers = [values[label] for label in labels]
    else:
        numbers = list(np.asarray(values, dtype=float).ravel())
        labels = list(range(len(numbers)))
    if not numbers:
        raise ValueError("nothing to pick from")
    numbers = [float(number) for number in numbers]
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError("values must be finite")
    if mode == "abs":
        keys = [abs(number) for number in numbers]
    elif mode == "max":
        keys = numbers
    elif mode == "min":
        keys = [-number for number in numbers]
    else:
        raise ValueError(f"unknown mode {mode!r}")
    position = max(range(len(keys)), key=lambda index: (keys[index], -index))
    return Pick(numbers[position], labels[position])
