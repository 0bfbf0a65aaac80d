import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from analysis import cdac_dnl
from analysis.linearity import linearity_from_weights
from analysis.records import RecordError, parse_record, read_record

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
WEIGHTS = [f"w{bit}" for bit in range(10)]


def test_record_as_ngspice_prints_it():
    text = "w9 = 4.012345e-01\n\n  w8   =  -2.5e-3 \nfull_scale_v = 1.58\n"
    values = parse_record(text, expected=["w9", "w8"])
    assert values == {"w9": 0.4012345, "w8": -0.0025, "full_scale_v": 1.58}


def test_trig_targ_suffix():
    values = parse_record("tdelay = 1.25e-08 targ= 3.125e-08 trig= 1.875e-08\n")
    assert values == {"tdelay": 1.25e-08}


def test_missing_name_fails():
    with pytest.raises(RecordError, match="w0"):
        read_record(CASES / "cdac_weights_truncated.txt", expected=WEIGHTS)


@pytest.mark.parametrize("text", [
    "w9 = 4.012345e\n",
    "w9 = \n",
    "w9 4.0e-01\n",
    "w9 = 4.0e-01 V\n",
    "Error: no such vector w9\n",
    "w9 = 1_000\n",
    "w9 = 0x10\n",
    "= 4.0\n",
])
def test_garbled_line_fails(text):
    with pytest.raises(RecordError):
        parse_record(text)


@pytest.mark.parametrize("line", ["Warning: vector w9 truncated", "w7 = 2.0e-01 mV",
                                  "noise_mv = 0.2.1", "* w6 = 0.1"])
def test_garbled_line_beside_valid_ones_fails(line):
    text = f"w9 = 0.8\nw8 = 0.4\n{line}\nw5 = 0.05\n"
    with pytest.raises(RecordError, match=":3:"):
        parse_record(text, expected=["w9", "w8", "w5"])


@pytest.mark.parametrize("value", ["nan", "-nan", "inf", "-Inf", "NaN", "1e999"])
def test_non_finite_value_fails(value):
    with pytest.raises(RecordError, match="non-finite"):
        parse_record(f"w9 = {value}\n")


def test_duplicate_name_fails():
    with pytest.raises(RecordError, match="twice"):
        parse_record("w9 = 0.4\nw9 = 0.4\n")


def test_empty_record_fails():
    with pytest.raises(RecordError):
        parse_record("")
    with pytest.raises(RecordError):
        parse_record("\n  \n")


def test_unreadable_file_fails(tmp_path):
    with pytest.raises(RecordError):
        read_record(tmp_path / "absent.txt")


# the cdac_dnl post step

def run(path):
    return subprocess.run([sys.executable, "-m", "analysis.cdac_dnl", str(path)], cwd=ROOT,
                          capture_output=True, text=True)


def figures(stdout):
    return parse_record(stdout, expected=["dnl_max_lsb", "missing_codes", "dnl_pass"])


def test_ideal_weights_pass():
    done = run(CASES / "cdac_weights_ideal.txt")
    assert done.returncode == 0
    assert done.stdout.splitlines()[1:] == ["missing_codes = 0", "dnl_pass = 1"]
    assert figures(done.stdout)["dnl_max_lsb"] < 1e-6


@pytest.mark.parametrize("case, dnl, passed", [("cdac_weights_lsb_0p6.txt", 0.6, 1),
                                               ("cdac_weights_lsb_0p8.txt", 0.8, 0)])
def test_dnl_limit(case, dnl, passed, capsys):
    assert cdac_dnl.main([str(CASES / case)]) == 0
    values = figures(capsys.readouterr().out)
    assert values["dnl_max_lsb"] == pytest.approx(dnl, abs=1e-5)
    assert values["missing_codes"] == 0
    assert values["dnl_pass"] == passed


def test_dnl_exactly_at_the_limit_passes(monkeypatch, capsys):
    case = str(CASES / "cdac_weights_lsb_0p6.txt")
    result = linearity_from_weights(cdac_dnl.weights_from_record(case))
    monkeypatch.setattr(cdac_dnl, "DNL_LIMIT_LSB", result.dnl_max)
    assert cdac_dnl.main([case]) == 0
    assert figures(capsys.readouterr().out)["dnl_pass"] == 1
    monkeypatch.setattr(cdac_dnl, "DNL_LIMIT_LSB", np.nextafter(result.dnl_max, 0.0))
    assert cdac_dnl.main([case]) == 0
    assert figures(capsys.readouterr().out)["dnl_pass"] == 0


def test_reversed_weights_fail(capsys):
    assert cdac_dnl.main([str(CASES / "cdac_weights_reversed.txt")]) == 0
    values = figures(capsys.readouterr().out)
    assert values["missing_codes"] > 0
    assert values["dnl_pass"] == 0


@pytest.mark.parametrize("case", ["cdac_weights_truncated.txt", "cdac_weights_garbled.txt",
                                  "cdac_weights_nan.txt", "cdac_weights_duplicate.txt",
                                  "cdac_weights_error_line.txt", "absent.txt"])
def test_bad_record_exits_non_zero(case):
    done = run(CASES / case)
    assert done.returncode != 0
    assert "dnl_pass" not in done.stdout


def test_falling_weights_exit_non_zero(tmp_path):
    path = tmp_path / "falling.txt"
    path.write_text("".join(f"w{bit} = {-1.5625e-3 * 2 ** bit:.6e}\n" for bit in range(10)))
    assert run(path).returncode != 0


def test_step_against_driven_pattern_fails():
    done = run(CASES / "cdac_weights_bit0_negative.txt")
    assert done.returncode != 0
    assert "driven pattern" in done.stderr
    assert "w0 = -0.0015625" in done.stderr
    assert "dnl_pass" not in done.stdout


def test_same_record_with_magnitudes_passes(tmp_path):
    text = (CASES / "cdac_weights_bit0_negative.txt").read_text().replace("= -", "= ")
    path = tmp_path / "magnitudes.txt"
    path.write_text(text)
    done = run(path)
    assert done.returncode == 0
    assert figures(done.stdout)["dnl_pass"] == 1


@pytest.mark.parametrize("bit, value", [(9, -0.8), (5, 0.0), (3, -1e-9)])
def test_msb_or_zero_step_fails(bit, value, tmp_path):
    weights = {f"w{index}": 1.5625e-3 * 2 ** index for index in range(10)}
    weights[f"w{bit}"] = value
    path = tmp_path / "weights.txt"
    path.write_text("".join(f"{name} = {number:.6e}\n" for name, number in weights.items()))
    done = run(path)
    assert done.returncode != 0
    assert f"w{bit} = " in done.stderr
