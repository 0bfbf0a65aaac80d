import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Spectrum:
    sndr_db: float
    signal_bin: int
    signal_power: float
    noise_power: float


def analyse_sine(codes, signal_bin=None):
    """SNDR of a coherent sine record, with no window.

    DC is left out. Every other bin up to and including Nyquist that is not
    the signal counts as noise and distortion.
    """
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise ValueError("a record of at least 8 samples is expected")
    if not np.all(np.isfinite(record)):
        raise ValueError("record must be finite")
    count = record.size
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    # one-sided power, the Nyquist bin of an even record has no mirror
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0

    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    if not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} outside 1 to {power.size - 1}")
    signal = power[signal_bin]
    noise = power.sum() - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("record has no signal or no noise")
    return Spectrum(10.0 * math.log10(signal / noise), signal_bin, signal / count ** 2,
                    noise / count ** 2)


def sndr_db(codes, signal_bin=None):
    return analyse_sine(codes, signal_bin).sndr_db


def ideal_sndr_db(bits):
    return 20.0 * math.log10(2 ** bits) + 10.0 * math.log10(1.5)


def coherent_frequency(samples, rate, fraction=0.5):
    """Coherent input frequency nearest below fraction x rate, and its number of cycles.

    The cycle count is prime to the record length, so every sample lands on a
    different phase.
    """
    if samples < 8 or rate <= 0 or not 0 < fraction <= 0.5:
        raise ValueError("bad record length, rate or fraction")
    cycles = min(math.floor(fraction * samples), (samples - 1) // 2)
    while cycles > 0 and math.gcd(cycles, samples) != 1:
        cycles -= 1
    if cycles < 1:
        raise ValueError("no coherent frequency found")
    return cycles * rate / samples, cycles
