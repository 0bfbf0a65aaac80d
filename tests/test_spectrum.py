import math

import numpy as np
import pytest

from analysis.spectrum import analyse_sine, coherent_frequency, ideal_sndr_db, sndr_db


def sine(count, cycles, amplitude, offset=0.0, phase=0.3):
    return offset + amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count + phase)


def test_ideal_figure():
    assert ideal_sndr_db(10) == pytest.approx(61.96, abs=0.01)


def test_ideal_quantiser():
    _, cycles = coherent_frequency(4096, 1e6)
    codes = np.clip(np.floor(sine(4096, cycles, 512.0, 512.0)), 0, 1023)
    result = analyse_sine(codes)
    assert result.signal_bin == cycles
    assert result.sndr_db == pytest.approx(61.96, abs=0.15)


def test_sine_with_white_noise():
    count, cycles, amplitude, sigma = 8192, 1001, 300.0, 2.0
    record = sine(count, cycles, amplitude, 511.5)
    record += np.random.default_rng(11).normal(0.0, sigma, count)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 + 1 / 12))
    codes = np.round(record)
    assert sndr_db(codes) == pytest.approx(expected, abs=0.2)


def test_harmonic_counts_as_distortion():
    count = 4096
    record = sine(count, 127, 1.0) + sine(count, 381, 0.01, phase=1.1)
    assert sndr_db(record) == pytest.approx(40.0, abs=1e-6)


def test_nyquist_bin_counted_once():
    count = 1024
    record = sine(count, 101, 1.0) + 0.01 * (-1.0) ** np.arange(count)
    # a Nyquist tone of amplitude a has power a^2, not a^2 / 2
    assert sndr_db(record) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-6)


def test_signal_power_and_given_bin():
    result = analyse_sine(sine(2048, 333, 2.0) + sine(2048, 40, 0.2), signal_bin=333)
    assert result.signal_power == pytest.approx(2.0)
    assert result.noise_power == pytest.approx(0.02)
    assert analyse_sine(sine(2048, 333, 2.0) + sine(2048, 40, 0.2), signal_bin=40).sndr_db < 0


def test_dc_is_left_out():
    base = sine(1024, 101, 1.0) + sine(1024, 7, 0.001)
    assert sndr_db(base + 700.0) == pytest.approx(sndr_db(base), abs=1e-9)


@pytest.mark.parametrize("samples, rate, hertz, cycles", [
    (4096, 1e6, 2047 / 4096 * 1e6, 2047),
    (1024, 1e6, 511 / 1024 * 1e6, 511),
    (1000, 1e6, 499e3, 499),
    (1000, 2e6, 998e3, 499),
])
def test_coherent_frequency(samples, rate, hertz, cycles):
    frequency, found = coherent_frequency(samples, rate)
    assert found == cycles
    assert frequency == pytest.approx(hertz)
    assert frequency < rate / 2
    assert math.gcd(found, samples) == 1


def test_bad_records_fail():
    with pytest.raises(ValueError):
        sndr_db([1.0, 2.0, 3.0])
    record = sine(1024, 101, 1.0)
    record[5] = np.nan
    with pytest.raises(ValueError):
        sndr_db(record)
    with pytest.raises(ValueError):
        sndr_db(np.zeros(1024))
    with pytest.raises(ValueError):
        analyse_sine(sine(1024, 101, 1.0), signal_bin=0)
