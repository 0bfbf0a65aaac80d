import json
import math
from pathlib import Path

import numpy as np
import pytest

from analysis import mscdac, search
from analysis.linearity import dnl_max_from_weights, linearity_from_weights
from analysis.mscdac import (bit_layout, bit_weights, bridge_length_um, design_array,
                             drawn_units, mim_ff, mim_sigma, monte_carlo_weights,
                             nominal_bridges, sized_bridges)

GENERATED = Path(__file__).resolve().parents[1] / "analysis" / "cdac_arrangement.json"


# kit figures

def test_unit_capacitor():
    assert mim_ff(5.0, 5.0) == pytest.approx(53.045)
    assert mim_sigma(5.0, 5.0) == pytest.approx(0.0047 / 5.15)


def test_bridge_length_round_trip():
    length = bridge_length_um(4 / 3, 5.0)
    assert length == pytest.approx(4 / 3 * 5.15 - 0.15, abs=0.0025)
    assert drawn_units(length, 5.0) == pytest.approx(4 / 3, abs=0.0005)
    with pytest.raises(ValueError):
        bridge_length_um(0.1, 5.0)


# arrangement and weights

def test_layout_of_four_two_two_two():
    assert bit_layout((4, 2, 2, 2)) == [(0, 9, 8), (0, 8, 4), (0, 7, 2), (0, 6, 1),
                                        (1, 5, 2), (1, 4, 1), (2, 3, 2), (2, 2, 1),
                                        (3, 1, 2), (3, 0, 1)]
    with pytest.raises(ValueError):
        bit_layout((4, 0, 6))


def test_nominal_bridges():
    assert nominal_bridges((4, 1, 2, 3)) == pytest.approx([2.0, 4 / 3, 8 / 7])


def test_weights_in_volts():
    weights = bit_weights((2,), [1.0, 2.0], [], 1.0, [0.2], vref=1.6)
    assert weights == pytest.approx([1.6 / 4.2, 3.2 / 4.2])


@pytest.mark.parametrize("sections", [(10,), (5, 5), (4, 2, 2, 2), (4, 1, 1, 1, 1, 1, 1),
                                      (4, 3, 1, 2)])
def test_nominal_bridges_give_binary_weights(sections):
    units = np.zeros(10)
    for _, bit, weight in bit_layout(sections):
        units[bit] = weight
    weights = bit_weights(sections, units, nominal_bridges(sections), 1.0,
                          [0.0] * len(sections), vref=1.6)
    assert weights == pytest.approx(1.6 * 2.0 ** np.arange(10) / 1024, rel=1e-12)


def test_split_bridge_sized_for_parasitic():
    assert sized_bridges((4, 6), [0.0, 0.5]) == pytest.approx([64.5 / 63])


@pytest.mark.parametrize("count", [3, 5])
def test_one_parasitic_a_section_node(count):
    with pytest.raises(ValueError, match="one parasitic"):
        sized_bridges((4, 2, 2, 2), [0.1] * count)
    with pytest.raises(ValueError, match="one parasitic"):
        design_array((4, 2, 2, 2), parasitics=[0.1] * count)


@pytest.mark.parametrize("sections", [(5, 5), (4, 2, 2, 2), (4, 1, 1, 1, 1, 1, 1)])
def test_sized_bridges_cancel_parasitics(sections):
    rng = np.random.default_rng(3)
    parasitics = list(rng.uniform(0.05, 0.4, len(sections)))
    units = np.zeros(10)
    for _, bit, weight in bit_layout(sections):
        units[bit] = weight
    sized = bit_weights(sections, units, sized_bridges(sections, parasitics), 1.0, parasitics)
    assert linearity_from_weights(sized).dnl_max < 1e-9
    unsized = bit_weights(sections, units, nominal_bridges(sections), 1.0, parasitics)
    result = linearity_from_weights(unsized)
    # later sections are attenuated, so every carry into the first section's LSB is wide
    span = 2 ** (10 - sections[0])
    carries = np.arange(span - 1, 1023 - span, span)
    assert result.dnl_max > 0.05
    assert result.dnl[carries - 1] == pytest.approx(np.full(carries.size, result.dnl_max))
    assert (np.argmax(np.abs(result.dnl)) + 2) % span == 0


@pytest.mark.parametrize("bridge, low, high", [(4.0, 1 / 3, -1 / 3), (1.0, -1 / 3, 1 / 3)])
def test_c2c_bridge_off_by_two(bridge, low, high):
    # one C-2C bit after nine binary ones: the bit weighs 2/3 (or 1/3) of the next, not 1/2
    units = 2.0 ** np.arange(-1, 9)
    units[0] = 1.0
    weights = bit_weights((9, 1), units, [bridge], 1.0, [0.0, 0.0])
    result = linearity_from_weights(weights)
    assert result.dnl[::2] == pytest.approx(np.full(511, high))     # odd codes
    assert result.dnl[1::2] == pytest.approx(np.full(511, low))     # even codes
    assert result.dnl_max == pytest.approx(1 / 3)
    assert result.inl_max == pytest.approx(1 / 3)
    assert result.missing_codes == 0


def test_default_design_is_linear_at_nominal():
    design = design_array((4, 2, 2, 2))
    assert design.unit_ff == pytest.approx(53.045)
    assert all(sized > nominal for sized, nominal in zip(design.bridges, nominal_bridges((4, 2, 2, 2))))
    assert design.top_plate_units == pytest.approx(16.0, abs=0.2)
    assert linearity_from_weights(design.weights()).dnl_max < 0.01


def test_extracted_parasitic_is_taken():
    design = design_array((4, 6), parasitics=[0.0, 3.0])
    assert design.bridges[0] == pytest.approx(67 / 63, abs=0.001)


# Monte Carlo

@pytest.mark.parametrize("sides", [1, 2])
def test_midscale_dnl_spread_of_single_section(sides):
    # mid-scale width is C9 minus C8..C0: 1023 unit draws, so sigma is sqrt(1023) sigma_unit
    design = design_array((10,), 1.0, parasitics=[0.0])
    coefficient = 0.005 * 1.15
    weights = monte_carlo_weights(design, 4000, 17, sides=sides, mismatch=coefficient)
    dnl = linearity_from_weights(weights[0]).dnl
    assert dnl.shape == (1022,)
    widths = weights[:, 9] - weights[:, :9].sum(axis=1)
    lsb = (weights.sum(axis=1) - weights[:, 0]) / 1022
    spread = np.std(widths / lsb - 1.0)
    assert spread == pytest.approx(math.sqrt(1023) * 0.005 / math.sqrt(sides), rel=0.05)


def test_monte_carlo_is_repeatable():
    design = design_array((4, 2, 2, 2))
    first = monte_carlo_weights(design, 50, 5)
    assert np.array_equal(first, monte_carlo_weights(design, 50, 5))
    assert not np.array_equal(first, monte_carlo_weights(design, 50, 6))


def test_no_mismatch_gives_no_dnl():
    design = design_array((4, 1, 2, 3))
    dnl_max, missing = dnl_max_from_weights(monte_carlo_weights(design, 20, 1, mismatch=0.0))
    assert np.all(dnl_max < 0.01)
    assert np.all(missing == 0)


@pytest.mark.parametrize("seed", [1, 2])
def test_percentile_of_a_known_set(monkeypatch, seed):
    # 1000 samples: the 95th percentile is the 951st smallest, never an interpolation
    known = np.random.default_rng(seed).permutation(np.arange(1, 1001) / 1000)
    monkeypatch.setattr(search, "monte_carlo_weights", lambda *args, **kwargs: None)
    monkeypatch.setattr(search, "dnl_max_from_weights",
                        lambda weights: (known, np.zeros(known.size, dtype=int)))
    assert search.p95_dnl(design_array((4, 2, 2, 2)), samples=1000) == 0.951


def test_bridge_sigma_follows_its_length():
    design = design_array((4, 2, 2, 2))
    for length, sigma in zip(design.bridge_lengths, design.bridge_sigmas()):
        assert sigma == pytest.approx(0.0047 / math.sqrt(5.15 * (length + 0.15)))
    assert design.bridge_sigmas()[0] < design.unit_sigma


def test_share_of_mismatch_of_each_capacitor(monkeypatch):
    # each bit, bridge and the termination gets its own draw, scaled by its own area
    captured = {}

    def capture(sections, bit_caps, bridges, termination, parasitics, vref):
        captured.update(bits=bit_caps, bridges=bridges, termination=termination)
        return np.zeros(bit_caps.shape)

    monkeypatch.setattr(mscdac, "bit_weights", capture)
    design = design_array((4, 2, 2, 2))
    monte_carlo_weights(design, 20000, 9)
    units = design.bit_units()
    spread = np.std(captured["bits"] / units - 1.0, axis=(0, 1))
    assert spread == pytest.approx(design.unit_sigma / np.sqrt(units), rel=0.03)
    bridge_spread = np.std(captured["bridges"] / np.array(design.bridges) - 1.0, axis=(0, 1))
    assert bridge_spread == pytest.approx(design.bridge_sigmas(), rel=0.03)
    assert np.std(captured["termination"] / design.termination - 1.0) == pytest.approx(
        design.unit_sigma, rel=0.03)
    draws = np.concatenate([captured["bits"].reshape(-1, 10),
                            captured["bridges"].reshape(-1, 3)], axis=1)
    correlation = np.corrcoef(draws, rowvar=False)
    assert np.max(np.abs(correlation - np.eye(13))) < 0.05


def test_arrangements():
    tails = search.compositions(6)
    assert len(tails) == 32
    assert len(set(tails)) == 32
    assert all(sum(tail) == 6 for tail in tails)


def test_scaled_unit_follows_eq_5():
    # twice the target needs four times the capacitance
    side = search.scaled_side(5.0, 1.0, 0.5)
    assert mim_ff(side, side) == pytest.approx(4 * mim_ff(5.0, 5.0), rel=0.02)
    assert search.scaled_side(5.0, 0.3, 0.5) == 5.0


def test_tight_target_scales_the_unit():
    candidate = search.evaluate((4, 2, 2, 2), target=0.25, samples=300, one_side=False)
    assert candidate.p95 > 0.25
    assert candidate.needed_p95 <= 0.25
    side = candidate.needed.unit_w
    assert side > 5.0
    smaller = design_array((4, 2, 2, 2), side - search.SCALE_STEP_UM)
    assert search.p95_dnl(smaller, 300, search.SEED) > 0.25


def test_small_search_picks_smallest_passing():
    start, candidates, chosen = search.search(target=2.0, samples=100, one_side=False)
    assert start.sections == (4, 1, 1, 1, 1, 1, 1)
    totals = [candidate.design.total_units for candidate in candidates]
    assert totals == sorted(totals)
    assert chosen is candidates[0]
    assert chosen.sections == (4, 2, 2, 2)


# the generated file

@pytest.fixture(scope="module")
def full_search():
    start, candidates, chosen = search.search()
    return chosen, search.comparisons()


def test_full_search_meets_target(full_search):
    chosen, compared = full_search
    assert chosen.needed_p95 <= search.TARGET_LSB
    assert compared["single_section"]["total_units"] == pytest.approx(1024.0)
    assert compared["split"]["total_units"] == pytest.approx(64.0, abs=0.1)
    assert chosen.needed.total_units < compared["c2c"]["total_units"]


def test_generated_file_is_current(full_search):
    chosen, compared = full_search
    fresh = json.loads(json.dumps(search.arrangement_record(chosen, compared)))
    stored = json.loads(GENERATED.read_text())
    assert stored == fresh
    assert "generated by analysis/search.py" in stored["note"]
    units = sum(entry["units"] for section in stored["sections"] for entry in section["bits"])
    bridges = sum(bridge["sized_units"] for bridge in stored["bridges"])
    assert units + bridges + stored["termination"]["units"] == pytest.approx(
        stored["total_units"], abs=1e-3)
    assert [entry["bit"] for section in stored["sections"] for entry in section["bits"]] == \
        list(range(9, -1, -1))
