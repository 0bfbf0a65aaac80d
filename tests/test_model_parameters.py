import numpy as np
import pytest

from analysis.held_sample import trial_words
from analysis.model_parameters import (HeldRecord, ParameterError, array_lsb, balance_from_held, front_end, ktc_noise_v,
                                       parameters, weight_ratios, write)

BINARY_MV = [1.5 * 2 ** bit for bit in range(10)]
# an MSB 0.4 % heavy and bit 5 0.6 % light, as a drawn array might give
UNEVEN_MV = [value * factor for value, factor in zip(BINARY_MV, [1, 1, 1, 1, 1, 0.994, 1, 1, 1, 1.004])]
INPUTS_V = np.array([0.9, -1.2, 0.05, -0.4, 1.3])
TOP_LSB_V = 2.9e-3


def record(weights_mv, codes_per_volt=512 / 1.52, offset_lsb=0.3, gain=0.93, intercept_v=2e-3, order=False,
           top_lsb_v=(TOP_LSB_V,) * 5):
    ratios = weight_ratios(weights_mv)
    held = INPUTS_V * codes_per_volt + offset_lsb
    words = trial_words(INPUTS_V, 512 / codes_per_volt)
    low = [(h + array_lsb(ratios, word)) * step for h, word, step in zip(held, words, top_lsb_v)]
    high = [(h + array_lsb(ratios, word + 1)) * step for h, word, step in zip(held, words, top_lsb_v)]
    if order:
        low, high = high, low
    values = {}
    for index, value in enumerate(INPUTS_V):
        values[f"hold{index}"] = gain * value + intercept_v
        values[f"low{index}"] = low[index]
        values[f"high{index}"] = high[index]
    return HeldRecord.from_values(INPUTS_V, words, values)


def test_ratios_add_up_to_the_array():
    ratios = weight_ratios(UNEVEN_MV)
    assert ratios.sum() == pytest.approx(1023)
    assert weight_ratios(BINARY_MV) == pytest.approx([2 ** bit for bit in range(10)])


@pytest.mark.parametrize("weights", [BINARY_MV[:9], BINARY_MV[:9] + [float("nan")], BINARY_MV[:9] + [-768.0]])
def test_bad_weights_fail(weights):
    with pytest.raises(ParameterError):
        weight_ratios(weights)


@pytest.mark.parametrize("bit", [0, 4, 9])
def test_zero_weight_fails(bit):
    weights = BINARY_MV[:]
    weights[bit] = 0.0
    with pytest.raises(ParameterError, match="positive"):
        weight_ratios(weights)


def test_array_lsb_of_binary_weights():
    ratios = weight_ratios(BINARY_MV)
    assert array_lsb(ratios, 512) == pytest.approx(0)
    assert array_lsb(ratios, 513) == pytest.approx(1)
    assert array_lsb(ratios, 0) == pytest.approx(-512)
    assert array_lsb(ratios, 1023) == pytest.approx(511)


def test_line_of_a_straight_front_end():
    values = front_end(record(UNEVEN_MV), weight_ratios(UNEVEN_MV))
    assert values["full_scale_v"] == pytest.approx(1.52, rel=1e-9)
    assert values["top_plate_lsb_v"] == pytest.approx(TOP_LSB_V, rel=1e-9)
    assert values["switch_offset_v"] == pytest.approx(2e-3 / 0.93, rel=1e-9)
    assert values["switch_error_v"] == pytest.approx(np.zeros(5), abs=1e-12)
    # what rejoin adds is the held offset less the switches' own, in LSB
    expected = 0.3 - 2e-3 / 0.93 * 512 / 1.52
    assert values["rejoin_error_lsb"] == pytest.approx(np.full(5, expected), abs=1e-9)
    assert list(values["curve_input_v"]) == sorted(INPUTS_V)


def test_top_plate_lsb_is_the_mean_step():
    steps = (2.9e-3, 2.9e-3, 2.9e-3, 3.3e-3, 3.55e-3)
    values = front_end(record(UNEVEN_MV, top_lsb_v=steps), weight_ratios(UNEVEN_MV))
    assert values["top_plate_lsb_v"] == pytest.approx(3.11e-3, rel=1e-9)
    assert values["full_scale_v"] == pytest.approx(1.52, rel=1e-9)


def test_hold_falling_with_the_input_fails():
    with pytest.raises(ParameterError, match="falls"):
        front_end(record(UNEVEN_MV, gain=-0.93), weight_ratios(UNEVEN_MV))


def test_reversed_weights_fail():
    with pytest.raises(ParameterError):
        front_end(record(UNEVEN_MV), weight_ratios(UNEVEN_MV[::-1]))


def test_swapped_low_bits_bend_the_front_end():
    swapped = UNEVEN_MV[:]
    swapped[0], swapped[1] = swapped[1], swapped[0]
    values = front_end(record(UNEVEN_MV), weight_ratios(swapped))
    assert np.ptp(values["rejoin_error_lsb"]) > 0.1


def test_bend_of_the_switches_is_kept_in_volts():
    held = record(UNEVEN_MV)
    held.hold_v = held.hold_v + 1e-3 * held.inputs_v ** 2
    values = front_end(held, weight_ratios(UNEVEN_MV))
    order = np.argsort(INPUTS_V)
    inputs, hold = INPUTS_V[order], held.hold_v[order]
    gain, intercept = np.polyfit(inputs, hold, 1)
    assert gain == pytest.approx(0.93, rel=0.01)
    assert values["switch_error_v"] == pytest.approx((hold - gain * inputs - intercept) / gain, abs=1e-12)
    assert np.ptp(values["switch_error_v"]) > 5e-4


def test_swapped_residues_fail():
    with pytest.raises(ParameterError):
        front_end(record(UNEVEN_MV, order=True), weight_ratios(UNEVEN_MV))


@pytest.mark.parametrize("extra", [1, -1])
def test_word_count_must_match_the_inputs(extra):
    held = record(UNEVEN_MV)
    values = {f"{kind}{index}": 0.0 for index in range(5) for kind in ("hold", "low", "high")}
    words = held.words + [held.words[-1]] if extra > 0 else held.words[:-1]
    with pytest.raises(ParameterError, match="trial word"):
        HeldRecord.from_values(INPUTS_V, words, values)


def test_missing_measure_fails():
    held = record(UNEVEN_MV)
    values = {f"{kind}{index}": 0.0 for index in range(4) for kind in ("hold", "low", "high")}
    with pytest.raises(ParameterError):
        HeldRecord.from_values(INPUTS_V, held.words, values)


def test_parameter_file_lists_every_value(tmp_path):
    values = parameters(record(UNEVEN_MV), UNEVEN_MV, 0.94e-12, 27.0, 0.21e-3, -5e-5)
    path = tmp_path / "model_parameters.txt"
    write(values, path)
    lines = path.read_text().splitlines()
    assert len(lines) == 7 + 1 + 10 + 3 * 5
    names = [line.split()[0] for line in lines]
    assert len(set(names)) == len(names)
    assert "weight9" in names and "rejoin_error_lsb4" in names and "curve_points" in names


def test_negative_capacitance_fails():
    with pytest.raises(ParameterError):
        parameters(record(UNEVEN_MV), UNEVEN_MV, -1e-12, 27.0, 0.21e-3, 0.0)


def test_parameter_file_reads_back_exactly(tmp_path):
    values = parameters(record(UNEVEN_MV), UNEVEN_MV, 0.94e-12, 27.0, 0.21e-3, -5e-5)
    path = tmp_path / "model_parameters.txt"
    write(values, path)
    read = {name: float(value) for name, value in (line.split() for line in path.read_text().splitlines())}
    expected = {"sampling_capacitance_f": 0.94e-12, "temperature_c": 27.0, "comparator_noise_v": 0.21e-3,
                "comparator_offset_v": -5e-5, "curve_points": 5}
    total = sum(UNEVEN_MV)
    expected.update({f"weight{bit}": value * 1023 / total for bit, value in enumerate(UNEVEN_MV)})
    for name in ("full_scale_v", "switch_offset_v", "top_plate_lsb_v"):
        expected[name] = values[name]
    for name in ("curve_input_v", "switch_error_v", "rejoin_error_lsb"):
        expected.update({f"{name}{index}": value for index, value in enumerate(values[name])})
    assert set(read) == set(expected)
    for name, value in expected.items():
        assert read[name] == pytest.approx(value, rel=1e-9, abs=1e-15), name


@pytest.mark.parametrize("name", ["temperature_c", "comparator_noise_v", "comparator_offset_v"])
def test_non_finite_scalar_fails(name):
    scalars = {"sampling_capacitance_f": 0.94e-12, "temperature_c": 27.0, "comparator_noise_v": 0.21e-3,
               "comparator_offset_v": -5e-5, name: float("nan")}
    with pytest.raises(ParameterError, match=f"{name} is not finite"):
        parameters(record(UNEVEN_MV), UNEVEN_MV, **scalars)


def test_zero_capacitance_fails():
    with pytest.raises(ParameterError, match="capacitance"):
        parameters(record(UNEVEN_MV), UNEVEN_MV, 0.0, 27.0, 0.21e-3, 0.0)


def test_ktc_noise():
    # 2 kT/C at 300 K on 1 pF: 91 uV
    assert ktc_noise_v(1e-12, 26.85) == pytest.approx(91.0e-6, rel=2e-3)
    assert ktc_noise_v(4e-12, 26.85) == pytest.approx(45.5e-6, rel=2e-3)


def test_balance_of_binary_weights_is_the_held_code():
    ratios = weight_ratios(BINARY_MV)
    held = np.array([-300.25, 0.0, 0.6, 411.9])
    assert balance_from_held(ratios, held) == pytest.approx(held + 512)


def test_balance_follows_an_uneven_step():
    ratios = weight_ratios(UNEVEN_MV)
    # a quarter of the way from P word 479 to 480, across the carry into bit 5
    low, high = array_lsb(ratios, 479), array_lsb(ratios, 480)
    held = -(low + 0.25 * (high - low))
    assert balance_from_held(ratios, [held])[0] == pytest.approx(1024 - 479.25)
    assert abs((high - low) - 1) > 0.1


def test_balance_beyond_the_array_fails():
    with pytest.raises(ParameterError):
        balance_from_held(weight_ratios(BINARY_MV), [600.0])


def test_falling_step_fails():
    weights = BINARY_MV[:]
    weights[4] = 2.2 * weights[4]
    with pytest.raises(ParameterError):
        balance_from_held(weight_ratios(weights), [0.0])


def test_flat_step_fails():
    # bit 5 as heavy as bits 0 to 4 together, and the sum 1023 so that the ratios are exact
    weights = [1.0, 2.0, 4.0, 8.0, 16.0, 31.0, 64.0, 128.0, 256.0, 513.0]
    ratios = weight_ratios(weights)
    assert array_lsb(ratios, 32) == array_lsb(ratios, 31)
    with pytest.raises(ParameterError, match="falls"):
        balance_from_held(ratios, [0.0])
