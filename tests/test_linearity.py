import numpy as np
import pytest

from analysis.linearity import (line_fit, linearity_from_codes, linearity_from_weights,
                                pick_worst, transition_levels)

BINARY = 2.0 ** np.arange(10)


def ramp(counts):
    return np.repeat(np.arange(counts.size), counts)


# from weights

def test_ideal_weights_are_linear():
    result = linearity_from_weights(BINARY * 1.5625e-3)
    assert result.dnl.shape == (1022,)
    assert result.inl.shape == (1023,)
    assert result.dnl_max < 1e-9
    assert result.inl_max < 1e-9
    assert result.missing_codes == 0


def test_levels_of_ideal_weights_are_the_codes():
    levels = transition_levels(BINARY)
    assert levels[0] == -np.inf
    assert np.array_equal(levels[1:], np.arange(1, 1024))


def test_lsb_error_gives_alternating_dnl():
    weights = BINARY.copy()
    weights[0] = 1.3
    result = linearity_from_weights(weights)
    assert result.dnl[0] == pytest.approx(-0.3)      # code 1, up to the carry into bit 1
    assert result.dnl[1] == pytest.approx(0.3)       # code 2, up to bit 0 rising
    assert result.dnl_max == pytest.approx(0.3)
    assert result.inl[1] == pytest.approx(-0.3)      # transition into code 2
    assert result.inl[2] == pytest.approx(0.0)


def test_large_msb_gives_wide_code_at_midscale():
    weights = BINARY.copy()
    weights[9] += 0.4
    result = linearity_from_weights(weights)
    assert np.argmax(result.dnl) + 1 == 511
    assert result.dnl[510] > 0.35
    assert result.missing_codes == 0


def test_small_msb_gives_missing_code_at_midscale():
    weights = BINARY.copy()
    weights[9] -= 1.5
    result = linearity_from_weights(weights)
    assert result.missing_codes >= 1
    assert result.dnl_max >= 1.0 - 1e-9
    assert result.dnl[510] == pytest.approx(-1.0)


def test_reversed_bit_order_is_caught():
    result = linearity_from_weights(BINARY[::-1])
    assert result.missing_codes > 100
    assert not result.passes(0.7)


def test_negative_transfer_fails():
    with pytest.raises(ValueError):
        linearity_from_weights(-BINARY)


def test_non_finite_weights_fail():
    weights = BINARY.copy()
    weights[3] = np.nan
    with pytest.raises(ValueError):
        linearity_from_weights(weights)


# from codes

def test_ideal_ramp_is_linear():
    counts = np.full(1024, 16)
    counts[0] = counts[-1] = 40
    result = linearity_from_codes(ramp(counts))
    assert result.dnl_max == 0.0
    assert result.inl_max == 0.0
    assert result.missing_codes == 0
    assert result.order_errors == 0
    assert result.passes(0.7)


def test_wide_code_and_missing_code():
    counts = np.full(1024, 16)
    counts[100] = 32
    counts[101] = 0
    result = linearity_from_codes(ramp(counts))
    assert result.dnl[99] == pytest.approx(1.0)
    assert result.dnl[100] == pytest.approx(-1.0)
    assert result.inl[100] == pytest.approx(1.0)     # transition into code 101
    assert result.inl[101] == pytest.approx(0.0)
    assert result.missing_codes == 1
    assert not result.passes(2.0)


def test_swapped_adjacent_codes_are_caught():
    codes = ramp(np.full(1024, 16))
    swapped = codes.copy()
    swapped[codes == 300] = 301
    swapped[codes == 301] = 300
    result = linearity_from_codes(swapped)
    assert result.dnl_max == 0.0
    assert result.order_errors == 1
    assert not result.passes(0.7)


def test_noisy_ramp_keeps_its_order():
    rng = np.random.default_rng(5)
    inputs = np.linspace(-3, 1027, 200_000)
    codes = np.clip(np.floor(inputs + rng.normal(0, 0.3, inputs.size)), 0, 1023).astype(int)
    result = linearity_from_codes(codes)
    assert result.order_errors == 0
    assert result.missing_codes == 0
    assert result.dnl_max < 0.2


def counts_with(changes):
    counts = np.full(1024, 16)
    counts[0] = counts[-1] = 40
    for code, count in changes.items():
        counts[code] = count
    return counts


@pytest.mark.parametrize("changes, narrow", [({300: 4, 600: 22, 601: 22}, 300),
                                             ({300: 22, 301: 22, 600: 4}, 600)])
def test_negative_worst_dnl_from_codes(changes, narrow):
    result = linearity_from_codes(ramp(counts_with(changes)))
    assert result.dnl[narrow - 1] == pytest.approx(-0.75)
    assert np.max(result.dnl) == pytest.approx(0.375)
    assert result.dnl_max == pytest.approx(0.75)
    assert not result.passes(0.7)


@pytest.mark.parametrize("changes", [{100: 8, 200: 24, 500: 20, 700: 12},
                                     {100: 20, 200: 12, 500: 8, 700: 24}])
def test_negative_worst_inl_from_codes(changes):
    result = linearity_from_codes(ramp(counts_with(changes)))
    assert np.min(result.inl) == pytest.approx(-0.5)
    assert np.max(result.inl) == pytest.approx(0.25)
    assert result.inl_max == pytest.approx(0.5)


def test_skewed_ramp_is_scaled_by_the_mean_count():
    counts = np.full(1024, 15)
    counts[601:1023] = 17
    counts[0] = counts[-1] = 40
    result = linearity_from_codes(ramp(counts))
    # mean of the inner codes: (600 x 15 + 422 x 17) / 1022 = 16174 / 1022
    narrow, wide = -844 / 16174, 1200 / 16174
    assert result.dnl[0] == pytest.approx(narrow)
    assert result.dnl[599] == pytest.approx(narrow)
    assert result.dnl[600] == pytest.approx(wide)
    assert result.dnl_max == pytest.approx(wide)                 # 0.0742
    assert result.inl[600] == pytest.approx(600 * narrow)        # transition into code 601
    assert result.inl[1022] == pytest.approx(0.0, abs=1e-9)
    assert result.inl_max == pytest.approx(600 * 844 / 16174)    # 31.3


def test_one_stray_sample_is_not_an_order_error():
    codes = ramp(counts_with({}))
    # one sample near code 900 reads code 300
    stray = np.searchsorted(codes, 900) + 8
    codes[stray] = 300
    result = linearity_from_codes(codes)
    assert result.order_errors == 0
    assert result.missing_codes == 0
    assert result.dnl[299] == pytest.approx(17 / 16 - 1)
    assert result.dnl[899] == pytest.approx(15 / 16 - 1)


def test_limit_is_inclusive():
    counts = counts_with({300: 24, 600: 8})
    result = linearity_from_codes(ramp(counts))
    assert result.dnl_max == 0.5
    assert result.passes(0.5)
    assert not result.passes(np.nextafter(0.5, 0.0))


def test_ramp_short_of_the_ends_fails():
    with pytest.raises(ValueError):
        linearity_from_codes(np.arange(1, 1024))
    with pytest.raises(ValueError):
        linearity_from_codes(np.arange(0, 1023))


def test_codes_out_of_range_fail():
    with pytest.raises(ValueError):
        linearity_from_codes(np.append(ramp(np.full(1024, 4)), 1024))
    with pytest.raises(ValueError):
        linearity_from_codes(np.array([0.0, 1.5, 1023.0]))


# line fit

def test_exact_line():
    inputs = np.linspace(0.1, 1.4, 8)
    fit = line_fit(inputs, 640.0 * inputs + 12.0)
    assert fit.slope == pytest.approx(640.0)
    assert fit.intercept == pytest.approx(12.0)
    assert fit.worst_lsb < 1e-9


def test_one_code_off_the_line():
    inputs = np.arange(8.0)
    codes = 2.0 * inputs + 10.0
    codes[3] += 4.0
    fit = line_fit(inputs, codes)
    # leverage of point 3 of eight equally spaced: 1/8 + 0.25/42
    assert fit.worst_lsb == pytest.approx(4.0 * (1.0 - 0.125 - 0.25 / 42.0))
    assert fit.worst_index == 3
    assert fit.residuals[3] > 0


def test_falling_line_and_negative_error():
    inputs = np.arange(8.0)
    codes = 900.0 - 100.0 * inputs
    codes[6] -= 2.0
    fit = line_fit(inputs, codes)
    assert fit.slope < 0
    assert fit.worst_index == 6
    assert fit.residuals[6] < 0


def test_worst_error_of_a_falling_line_is_a_magnitude():
    inputs = np.arange(8.0)
    codes = 900.0 - 100.0 * inputs
    codes[6] -= 4.0
    fit = line_fit(inputs, codes)
    # leverage of point 6 of eight equally spaced: 1/8 + 6.25/42
    assert fit.worst_lsb == pytest.approx(4.0 * (1.0 - 0.125 - 6.25 / 42.0))
    assert fit.residuals[6] == pytest.approx(-fit.worst_lsb)


def test_line_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        line_fit([1.0, 1.0, 1.0], [3.0, 4.0, 5.0])
    with pytest.raises(ValueError):
        line_fit([1.0, 2.0], [3.0])
    with pytest.raises(ValueError):
        line_fit([1.0, 2.0, 3.0], [3.0, np.nan, 5.0])


# worst pick

@pytest.mark.parametrize("values, index", [([0.2, -0.9, 0.5], 1), ([0.5, -0.9, 0.2], 1),
                                           ([-0.9, 0.5, 0.2], 0), ([0.2, 0.5, -0.9], 2)])
def test_worst_magnitude_keeps_sign(values, index):
    pick = pick_worst(values)
    assert pick.value == -0.9
    assert pick.index == index


def test_worst_of_unequal_values_in_both_orders():
    assert pick_worst([0.3, 0.7], mode="max").value == 0.7
    assert pick_worst([0.7, 0.3], mode="max").value == 0.7
    assert pick_worst([0.3, 0.7], mode="min").value == 0.3
    assert pick_worst([0.7, 0.3], mode="min").value == 0.3
    assert pick_worst([-0.3, 0.7], mode="min").value == -0.3


def test_worst_across_corners():
    corners = {"tt": 0.4, "ss_cold": -1.2, "ff_hot": 0.9}
    pick = pick_worst(corners)
    assert (pick.index, pick.value) == ("ss_cold", -1.2)
    assert pick_worst(corners, mode="max").index == "ff_hot"


def test_tie_goes_to_earliest():
    assert pick_worst([0.5, -0.5]).value == 0.5
    assert pick_worst([-0.5, 0.5]).value == -0.5
    assert pick_worst([-0.5, 0.5]).index == 0


def test_worst_rejects_empty_and_nan():
    with pytest.raises(ValueError):
        pick_worst([])
    with pytest.raises(ValueError):
        pick_worst([0.1, float("nan")])
    with pytest.raises(ValueError):
        pick_worst([0.1], mode="median")
