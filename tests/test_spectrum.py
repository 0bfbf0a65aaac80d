import math

import numpy as np
import pytest

from analysis.spectrum import (analyse_distortion, analyse_sine, coherent_frequency, enob, harmonic_bin,
                               ideal_sndr_db, sndr_db)


def sine(count, cycles, amplitude, offset=0.0, phase=0.3):
    return offset + amplitude * np.sin(2 * math.pi * cycles * np.arange(count) / count + phase)


def test_ideal_figure():
    assert ideal_sndr_db(10) == pytest.approx(61.96, abs=0.01)


def test_ideal_quantiser():
    _, cycles = coherent_frequency(4096, 1e6)
    codes = np.clip(np.floor(sine(4096, cycles, 512.0, 512.0)), 0, 1023)
    result = analyse_sine(codes, cycles)
    assert result.signal_bin == cycles
    assert result.sndr_db == pytest.approx(61.96, abs=0.15)


def test_sine_with_white_noise():
    count, cycles, amplitude, sigma = 8192, 1001, 300.0, 2.0
    record = sine(count, cycles, amplitude, 511.5)
    record += np.random.default_rng(11).normal(0.0, sigma, count)
    expected = 10 * math.log10(amplitude ** 2 / 2 / (sigma ** 2 + 1 / 12))
    codes = np.round(record)
    assert sndr_db(codes, cycles) == pytest.approx(expected, abs=0.2)


def test_harmonic_counts_as_distortion():
    count = 4096
    record = sine(count, 127, 1.0) + sine(count, 381, 0.01, phase=1.1)
    assert sndr_db(record, 127) == pytest.approx(40.0, abs=1e-6)


@pytest.mark.parametrize("offset", [1, -1, 2, -2])
def test_spur_beside_the_signal_is_distortion(offset):
    count = 4096
    record = sine(count, 127, 1.0) + sine(count, 127 + offset, 0.01, phase=1.1)
    assert sndr_db(record, 127) == pytest.approx(40.0, abs=1e-6)


def test_nyquist_bin_counted_once():
    count = 1024
    record = sine(count, 101, 1.0) + 0.01 * (-1.0) ** np.arange(count)
    # a Nyquist tone of amplitude a has power a^2, not a^2 / 2
    assert sndr_db(record, 101) == pytest.approx(10 * math.log10(0.5 / 1e-4), abs=1e-6)


def test_tone_at_bin_one():
    signal_there = sine(4096, 1, 1.0) + sine(4096, 300, 0.01, phase=1.1)
    spur_there = sine(4096, 127, 1.0) + sine(4096, 1, 0.01, phase=1.1)
    assert sndr_db(signal_there, 1) == pytest.approx(40.0, abs=1e-6)
    assert sndr_db(spur_there, 127) == pytest.approx(40.0, abs=1e-6)


def test_signal_and_noise_power():
    result = analyse_sine(sine(2048, 333, 2.0) + sine(2048, 40, 0.2), 333)
    assert result.signal_power == pytest.approx(2.0)
    assert result.noise_power == pytest.approx(0.02)
    assert result.sndr_db == pytest.approx(20.0, abs=1e-9)


def test_dc_is_left_out():
    base = sine(1024, 101, 1.0) + sine(1024, 7, 0.001)
    assert sndr_db(base + 700.0, 101) == pytest.approx(sndr_db(base, 101), abs=1e-9)


@pytest.mark.parametrize("count, cycles, kept", [(4096, 1001, 4000), (4096, 2003, 4080),
                                                 (4096, 127, 4000)])
def test_truncated_record_fails(count, cycles, kept):
    record = np.round(sine(count, cycles, 500.0, 512.0))
    assert sndr_db(record, cycles) > 60
    with pytest.raises(ValueError, match="not coherent"):
        sndr_db(record[:kept], cycles)


def test_sine_half_a_bin_off_fails():
    count = 4096
    record = np.sin(2 * math.pi * 127.6 * np.arange(count) / count)
    with pytest.raises(ValueError, match="not coherent"):
        sndr_db(record, 127)


@pytest.mark.parametrize("cycles", [128, 0, 2048, 127.5])
def test_cycles_that_cannot_be_coherent_fail(cycles):
    with pytest.raises(ValueError):
        sndr_db(sine(4096, 127, 1.0) + sine(4096, 300, 0.01), cycles)


def test_sine_at_cycles_sharing_a_factor_fails():
    record = sine(4096, 128, 1.0) + sine(4096, 300, 0.01)
    with pytest.raises(ValueError, match="share a factor"):
        sndr_db(record, 128)
    with pytest.raises(ValueError, match="share a factor"):
        analyse_distortion(record, 128)


@pytest.mark.parametrize("samples, rate, fraction, hertz, cycles", [
    (4096, 1e6, 0.5, 2047 / 4096 * 1e6, 2047),
    (1024, 1e6, 0.5, 511 / 1024 * 1e6, 511),
    (1000, 1e6, 0.5, 499e3, 499),
    (1000, 2e6, 0.5, 998e3, 499),
    (1024, 1e6, 0.25, 255 / 1024 * 1e6, 255),
    (1000, 1e6, 0.25, 249e3, 249),
    (1000, 1e6, 0.1, 99e3, 99),
])
def test_coherent_frequency(samples, rate, fraction, hertz, cycles):
    frequency, found = coherent_frequency(samples, rate, fraction)
    assert found == cycles
    assert frequency == pytest.approx(hertz)
    assert frequency < rate * fraction
    assert math.gcd(found, samples) == 1


def test_bad_records_fail():
    with pytest.raises(ValueError):
        sndr_db([1.0, 2.0, 3.0], 1)
    record = sine(1024, 101, 1.0)
    record[5] = np.nan
    with pytest.raises(ValueError):
        sndr_db(record, 101)
    with pytest.raises(ValueError):
        sndr_db(np.zeros(1024), 101)
    with pytest.raises(ValueError):
        sndr_db(sine(1024, 101, 1.0), 0)


def test_third_harmonic_sets_thd_and_sfdr():
    count = 4096
    record = sine(count, 127, 1.0) + sine(count, 381, 0.01, phase=1.1) + sine(count, 254, 0.001)
    result = analyse_distortion(record, 127)
    assert result.thd_db == pytest.approx(10 * math.log10(0.01 ** 2 + 0.001 ** 2), abs=1e-6)
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert result.worst_spur_bin == 381


def test_spur_that_is_no_harmonic_sets_sfdr_only():
    count = 4096
    record = sine(count, 127, 1.0) + sine(count, 381, 0.001) + sine(count, 1000, 0.01)
    result = analyse_distortion(record, 127)
    assert result.sfdr_db == pytest.approx(40.0, abs=1e-6)
    assert result.thd_db == pytest.approx(-60.0, abs=1e-6)


def test_fifth_harmonic_is_in_thd_and_sixth_is_not():
    count = 4096
    record = (sine(count, 127, 1.0) + sine(count, 381, 0.001) + sine(count, 635, 0.01, phase=0.7)
              + sine(count, 762, 0.03, phase=0.2))
    result = analyse_distortion(record, 127)
    assert result.thd_db == pytest.approx(10 * math.log10(0.001 ** 2 + 0.01 ** 2), abs=1e-6)
    assert result.worst_spur_bin == 762


def test_harmonics_fold_about_nyquist():
    assert harmonic_bin(3, 1023, 2048) == 1021
    assert harmonic_bin(2, 1023, 2048) == 2
    record = sine(2048, 1023, 1.0) + sine(2048, 1021, 0.01, phase=0.4)
    assert analyse_distortion(record, 1023).thd_db == pytest.approx(-40.0, abs=1e-6)


def test_distortion_of_a_record_cut_short_fails():
    record = sine(4096, 127, 1.0)[:4000]
    with pytest.raises(ValueError):
        analyse_distortion(record, 127)


def test_enob():
    assert enob(ideal_sndr_db(10)) == pytest.approx(10.0, abs=1e-9)
    assert enob(ideal_sndr_db(10) - 6.0206) == pytest.approx(9.0, abs=1e-4)
