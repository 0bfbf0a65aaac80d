import math
import random
from pathlib import Path

import pytest

from verif.expected import expected_code, held_lsb, read_parameters

BENCH_PARAMETERS = Path(__file__).parent / "cases" / "model_parameters_logic.txt"
FULL_SCALE = 1.52
LSB = FULL_SCALE / 512


def bench_values():
    values = {}
    for line in BENCH_PARAMETERS.read_text().splitlines():
        name, value = line.split()
        values[name] = value
    return values


def ideal_values():
    values = bench_values()
    for name in values:
        if name.startswith(("switch_error_v", "rejoin_error_lsb")):
            values[name] = "0"
    for i in range(10):
        values[f"weight{i}"] = str(2 ** i)
    values.update(full_scale_v=str(FULL_SCALE), switch_offset_v="0", comparator_offset_v="0")
    return values


def write(tmp_path, values, name="parameters.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{key} {value}\n" for key, value in values.items()))
    return path


def code_of(tmp_path, values, held):
    return expected_code(read_parameters(write(tmp_path, values)), held * LSB)


# ideal array
def test_ideal_weights_give_floor_plus_mid_code(tmp_path):
    parameters = read_parameters(write(tmp_path, ideal_values()))
    draw = random.Random(3)
    for _ in range(3000):
        held = draw.randrange(-700, 700) + draw.uniform(0.05, 0.95)
        assert expected_code(parameters, held * LSB) == min(1023, max(0, math.floor(held) + 512)), held


def test_ideal_weights_at_the_ends(tmp_path):
    parameters = read_parameters(write(tmp_path, ideal_values()))
    assert expected_code(parameters, -2 * FULL_SCALE) == 0
    assert expected_code(parameters, -511.5 * LSB) == 0
    assert expected_code(parameters, -510.5 * LSB) == 1
    assert expected_code(parameters, 510.5 * LSB) == 1022
    assert expected_code(parameters, 511.5 * LSB) == 1023
    assert expected_code(parameters, 2 * FULL_SCALE) == 1023


# weights
def test_heavy_bit_8_moves_its_transition_down(tmp_path):
    # bit 8 four tenths heavy is kept from 255.6 LSB on instead of 256
    values = ideal_values()
    assert code_of(tmp_path, values, 255.8) == 767
    values["weight8"] = "256.4"
    assert code_of(tmp_path, values, 255.8) == 768
    assert code_of(tmp_path, values, 255.5) == 767


def test_swapped_weights_change_the_code(tmp_path):
    values = ideal_values()
    values["weight8"] = "256.4"
    values["weight1"] = "2.3"
    assert code_of(tmp_path, values, 255.8) == 768
    values["weight8"], values["weight1"] = values["weight1"], values["weight8"]
    assert code_of(tmp_path, values, 255.8) != 768


def test_reversed_weight_order_changes_the_code(tmp_path):
    values = ideal_values()
    reversed_values = dict(values)
    for i in range(10):
        reversed_values[f"weight{i}"] = values[f"weight{9 - i}"]
    assert code_of(tmp_path, values, 100.5) == 612
    assert code_of(tmp_path, reversed_values, 100.5) != 612


def test_line_order_does_not_matter(tmp_path):
    values = bench_values()
    shuffled = list(values.items())
    random.Random(5).shuffle(shuffled)
    straight = read_parameters(write(tmp_path, values, "straight.txt"))
    mixed = read_parameters(write(tmp_path, dict(shuffled), "mixed.txt"))
    for held in (-600.3, -255.7, -0.4, 0.6, 130.2, 511.1):
        assert expected_code(straight, held * LSB) == expected_code(mixed, held * LSB)


# offsets and curves, each checked for its sign
def test_comparator_offset_raises_every_transition(tmp_path):
    values = ideal_values()
    values["top_plate_lsb_v"] = "2e-3"
    values["comparator_offset_v"] = "1e-3"
    assert code_of(tmp_path, values, 10.3) == 521
    assert code_of(tmp_path, values, 10.7) == 522
    values["comparator_offset_v"] = "-1e-3"
    assert code_of(tmp_path, values, 10.3) == 522


def test_switch_offset_adds_to_the_input(tmp_path):
    values = ideal_values()
    values["switch_offset_v"] = str(0.4 * LSB)
    assert code_of(tmp_path, values, 10.3) == 522
    assert code_of(tmp_path, values, 10.5) == 522
    values["switch_offset_v"] = str(-0.4 * LSB)
    assert code_of(tmp_path, values, 10.3) == 521


def test_rejoin_error_adds_in_lsb(tmp_path):
    values = ideal_values()
    for i in range(5):
        values[f"rejoin_error_lsb{i}"] = "0.5"
    assert code_of(tmp_path, values, 10.3) == 522
    assert code_of(tmp_path, values, 10.6) == 523
    assert code_of(tmp_path, values, -10.3) == 502


def test_switch_error_curve_is_interpolated_and_held_at_its_ends(tmp_path):
    values = ideal_values()
    values["switch_error_v3"] = "1e-3"
    parameters = read_parameters(write(tmp_path, values))
    # the curve inputs are at -1.5, -0.75, 0, 0.75 and 1.5 V
    assert held_lsb(parameters, 0.375) == pytest.approx((0.375 + 0.5e-3) * 512 / FULL_SCALE)
    assert held_lsb(parameters, 0.75) == pytest.approx((0.75 + 1e-3) * 512 / FULL_SCALE)
    assert held_lsb(parameters, -0.375) == pytest.approx(-0.375 * 512 / FULL_SCALE)
    values["switch_error_v4"] = "2e-3"
    parameters = read_parameters(write(tmp_path, values))
    assert held_lsb(parameters, 1.8) == pytest.approx((1.8 + 2e-3) * 512 / FULL_SCALE)


def test_bench_parameters_are_not_ideal():
    parameters = read_parameters(BENCH_PARAMETERS)
    assert any(weight != 2 ** i for i, weight in enumerate(parameters.weight))
    assert all(weight > 0 for weight in parameters.weight)
    draw = random.Random(7)
    inputs = [draw.uniform(-1, 1) * FULL_SCALE for _ in range(2000)]
    differ = sum(expected_code(parameters, vin) != math.floor(vin / LSB) + 512 for vin in inputs)
    assert differ > 200


# unreadable files
@pytest.mark.parametrize("change", [
    lambda values: values.update(weight3="8.o5"),
    lambda values: values.update(weight3="8 1"),
    lambda values: values.update(weight3=""),
    lambda values: values.update(weight3="nan"),
    lambda values: values.update(weight11="1"),
    lambda values: values.pop("rejoin_error_lsb4"),
    lambda values: values.pop("weight0"),
    lambda values: values.update(curve_points="6"),
    lambda values: values.update(curve_points="4.5"),
    lambda values: values.update(curve_points="2"),
    lambda values: values.update(curve_input_v2="-0.75"),
    lambda values: values.update(full_scale_v="0"),
    lambda values: values.update(top_plate_lsb_v="-2.9e-3"),
])
def test_garbled_parameters_fail(tmp_path, change):
    values = bench_values()
    change(values)
    with pytest.raises(ValueError):
        read_parameters(write(tmp_path, values))


def test_truncated_or_doubled_file_fails(tmp_path):
    text = BENCH_PARAMETERS.read_text()
    lines = text.splitlines(keepends=True)
    for broken in ("".join(lines[:-1]), "".join(lines[:20]), "", text + lines[9]):
        path = tmp_path / "broken.txt"
        path.write_text(broken)
        with pytest.raises(ValueError):
            read_parameters(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_parameters(tmp_path / "absent.txt")
