import math
from dataclasses import dataclass

import numpy as np


@dataclass
class Spectrum:
    sndr_db: float
    signal_bin: int
    signal_power: float
    noise_power: float


def analyse_sine(codes, cycles):
    """SNDR of a coherent sine record of the given number of cycles, with no window.

    DC is left out. Every other bin up to and including Nyquist that is not
    the signal counts as noise and distortion. The record must be coherent,
    with the cycle count prime to its length and the highest bin at the
    signal. A record cut short, or a sine half a bin or more off its
    frequency, has its highest bin elsewhere and fails.
    """
    power, cycles, count = _power(codes, cycles)
    return _spectrum(power, cycles, count)


def _power(codes, cycles):
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 8:
        raise ValueError("a record of at least 8 samples is expected")
    if not np.all(np.isfinite(record)):
        raise ValueError("record must be finite")
    count = record.size
    if int(cycles) != cycles or not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles is not a whole number below {count / 2:g}")
    cycles = int(cycles)
    if math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} cycles share a factor with {count} samples")
    power = np.abs(np.fft.rfft(record - record.mean())) ** 2
    # one-sided power, the Nyquist bin of an even record has no mirror
    power[1:] *= 2.0
    if count % 2 == 0:
        power[-1] /= 2.0
    power[0] = 0.0
    return power, cycles, count


def _spectrum(power, cycles, count):
    peak = int(np.argmax(power))
    if peak != cycles:
        raise ValueError(f"record of {count} samples is not coherent at {cycles} cycles: "
                         f"its highest bin is {peak}")
    signal = power[cycles]
    noise = power.sum() - signal
    if signal <= 0 or noise <= 0:
        raise ValueError("record has no signal or no noise")
    return Spectrum(10.0 * math.log10(signal / noise), cycles, signal / count ** 2,
                    noise / count ** 2)


def harmonic_bin(order, cycles, count):
    """Bin that the harmonic of a given order folds into, between DC and Nyquist."""
    folded = (order * cycles) % count
    return min(folded, count - folded)


@dataclass
class Distortion:
    sfdr_db: float
    thd_db: float
    worst_spur_bin: int


def analyse_distortion(codes, cycles, harmonics=5):
    """SFDR against the largest other bin, and THD from harmonics 2 to the given order, in dBc."""
    power, cycles, count = _power(codes, cycles)
    # the coherence check of the SNDR applies here too
    _spectrum(power, cycles, count)
    signal = power[cycles]
    others = power.copy()
    others[cycles] = 0.0
    spur = int(np.argmax(others))
    if others[spur] <= 0:
        raise ValueError("record has no spur")
    bins = {harmonic_bin(order, cycles, count) for order in range(2, harmonics + 1)} - {0, cycles}
    if not bins:
        raise ValueError("no harmonic falls apart from DC and the signal")
    harmonic = sum(power[index] for index in bins)
    if harmonic <= 0:
        raise ValueError("harmonics carry no power")
    return Distortion(10.0 * math.log10(signal / others[spur]), 10.0 * math.log10(harmonic / signal), spur)


def enob(sndr):
    """Effective bits of a full-scale sine with this SNDR."""
    return (sndr - 10.0 * math.log10(1.5)) / (20.0 * math.log10(2.0))


def sndr_db(codes, cycles):
    return analyse_sine(codes, cycles).sndr_db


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
