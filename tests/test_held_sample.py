import sys
from pathlib import Path

import numpy as np
import pytest

from analysis.held_sample import HeldSampleError, balance_code, fit, p_array_code, trial_words

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from held_sample import driver_sources, word_bits  # noqa: E402

LSB = 3.0e-3


def residues(value, word, lsb=LSB):
    """Top-plate residue of an ideal array: raising the P word by one raises top_p - top_n by one LSB."""
    return value + (word - 512) * lsb


def test_balance_code_of_an_ideal_array():
    for value in (-1.4, -0.0031, 0.0, 0.2, 1.41):
        word = trial_words([value], 512 * LSB)[0]
        code = balance_code(word, residues(value, word), residues(value, word + 1))
        assert code == pytest.approx(value / LSB + 512, abs=1e-9)


def test_trial_words_bracket_the_balance():
    value = 0.1234
    word = trial_words([value], 512 * LSB)[0]
    assert residues(value, word) <= 0 < residues(value, word + 1)


def test_p_word_is_complement_of_code():
    assert p_array_code(512) == 512
    assert p_array_code(600) == 424


def test_falling_residue_fails():
    with pytest.raises(HeldSampleError, match="falls"):
        balance_code(400, 1e-3, -2e-3)


def test_far_balance_fails():
    with pytest.raises(HeldSampleError, match="codes from"):
        balance_code(400, -0.1, -0.1 + LSB)


def test_fit_gives_full_scale_and_no_bend_on_a_line():
    inputs = np.linspace(-1.4, 1.4, 13)
    line = fit(inputs, inputs / 2.9e-3 + 511.7)
    assert line.full_scale_v == pytest.approx(512 * 2.9e-3, rel=1e-12)
    assert line.bend_lsb == pytest.approx(0, abs=1e-9)


def test_far_balance_below_the_trial_word_fails():
    with pytest.raises(HeldSampleError, match="codes from"):
        balance_code(400, 0.1, 0.1 + LSB)


def test_fit_finds_a_cubic_bend_of_either_sign():
    inputs = np.linspace(-1.5, 1.5, 15)
    for sign in (1, -1):
        cubic = sign * 0.4 * (inputs / 1.5) ** 3
        line = fit(inputs, inputs / LSB + 512 + cubic)
        expected = cubic - np.polyval(np.polyfit(inputs, cubic, 1), inputs)
        assert line.bend_lsb == pytest.approx(np.max(np.abs(expected)), rel=1e-9)
        assert 0.1 < line.bend_lsb < 0.4
        assert np.sign(line.error_lsb[-1]) == sign


@pytest.mark.parametrize("sign", [1, -1])
def test_fit_finds_the_peak_of_a_quadratic_bend(sign):
    # the best line through u^2 on 15 evenly spaced inputs is flat at its mean of 8/21
    inputs = np.linspace(-1.5, 1.5, 15)
    line = fit(inputs, inputs / LSB + 512 + sign * 0.3 * (inputs / 1.5) ** 2)
    assert line.bend_lsb == pytest.approx(0.3 * 13 / 21, rel=1e-9)
    assert line.error_lsb[0] == pytest.approx(sign * 0.3 * 13 / 21, rel=1e-9)


def test_fit_worst_is_order_free():
    inputs = np.array([-1.0, -0.3, 0.0, 0.5, 1.0])
    errors = np.array([0.0, 0.2, -0.05, 0.0, 0.0])
    forward = fit(inputs, inputs / LSB + errors)
    backward = fit(inputs[::-1], (inputs / LSB + errors)[::-1])
    assert forward.bend_lsb == pytest.approx(backward.bend_lsb)
    assert forward.bend_lsb > 0.15


def test_fit_refuses_bad_input():
    with pytest.raises(HeldSampleError):
        fit([0.0, 1.0], [512, 800])
    with pytest.raises(HeldSampleError):
        fit([0.0, 1.0, 2.0], [512, np.nan, 900])
    with pytest.raises(HeldSampleError):
        fit([0.0, 1.0, 1.0], [512, 600, 601])
    with pytest.raises(HeldSampleError, match="falls"):
        fit([-1.0, 0.0, 1.0], [900, 512, 100])


def test_input_outside_full_scale_fails():
    with pytest.raises(HeldSampleError):
        trial_words([1.6], 1.55)


def test_trial_words_near_the_ends():
    assert trial_words([-510.5 * LSB, 510.5 * LSB], 512 * LSB) == [1022, 1]
    # code 0 would have the bench drive P word 1024
    with pytest.raises(HeldSampleError, match="outside"):
        trial_words([-511.5 * LSB], 512 * LSB)


def test_driver_sources_drive_n_with_the_word_and_p_with_its_complement():
    assert word_bits(0b1000000001) == [1, 0, 0, 0, 0, 0, 0, 0, 0, 1]
    text = driver_sources([(0.0, 0b1000000001)], 1.8)
    lines = {line.split()[0]: line for line in text.splitlines()}
    assert lines["vdp9"].endswith("pwl(0 0)")
    assert lines["vdn9"].endswith("pwl(0 1.8)")
    assert lines["vdp5"].endswith("pwl(0 1.8)")
    assert lines["vdn0"].endswith("pwl(0 1.8)")
