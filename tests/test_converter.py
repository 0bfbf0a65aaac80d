import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

from converter import (BenchError, EDGE, PERIOD, clock, codes_from_levels, conversion_edges, pwl,  # noqa: E402
                       read_time)


def levels_for(codes, vdd=1.8):
    return {f"r{index}b{bit}": vdd * ((code >> bit) & 1) for index, code in enumerate(codes) for bit in range(10)}


def test_codes_round_trip_with_msb_and_lsb_apart():
    assert codes_from_levels(levels_for([512, 1, 1023, 0]), 4, 1.8) == [512, 1, 1023, 0]


def test_code_bit_order_is_not_swapped():
    levels = levels_for([1])
    assert codes_from_levels(levels, 1, 1.8) == [1]
    levels["r0b0"], levels["r0b9"] = 0.0, 1.8
    assert codes_from_levels(levels, 1, 1.8) == [512]


def test_undecided_bit_fails():
    levels = levels_for([5])
    levels["r0b3"] = 0.9
    with pytest.raises(BenchError):
        codes_from_levels(levels, 1, 1.8)


def test_missing_bit_fails():
    levels = levels_for([5])
    del levels["r0b7"]
    with pytest.raises(KeyError):
        codes_from_levels(levels, 1, 1.8)


def test_pwl_steps_take_one_edge():
    assert pwl([(0.0, 0), (1e-6, 1)], 1.8) == f"pwl(0 0 1e-06 0 {1e-6 + EDGE:.6g} 1.8)"


def test_clock_has_no_edge_inside_a_stop():
    points = clock(20 * PERIOD, [(5 * PERIOD, 10 * PERIOD)])
    rises = [time for time, level in points if level == 1]
    assert rises == [cycle * PERIOD for cycle in range(1, 20) if not 5 <= cycle < 10]
    assert all(abs(fall - rise - PERIOD / 2) < 1e-15 for (rise, _), (fall, _) in zip(points[1::2], points[2::2]))


def test_conversions_are_sixteen_cycles_apart_and_read_after_done():
    edges = conversion_edges(8, 3)
    assert edges == [8 * PERIOD, 24 * PERIOD, 40 * PERIOD]
    assert read_time(edges[0]) == pytest.approx(23.5 * PERIOD)
