import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossings"))
import collect  # noqa: E402

CONFIG = """
include = "limits.toml"

[[corner]]
name = "ff_hot_low_vdd"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "ron"
figure = "switch.ron_ohm"
max = 500
unit = "ohm"
"""

LIMITS = """
[[spec]]
name = "leak"
figure = "switch.leak_ua"
max = 0.05
unit = "uA"
corners = ["ff_hot"]

[[spec]]
name = "yield"
figure = "switch.pass"
min = 0.95
samples = 40
"""

LOG = """switch ff_hot_low_vdd: ron_ohm=686.81, leak_ua=0.0072
row ron, missed on the schematic: 686.8117 ohm (at most 500) at ff_hot_low_vdd
row leak, met on the schematic: 0.0071687 uA (at most 0.05) at ff_hot_low_vdd
Not a sign-off. Schematic of switch; runs in build/signoff/crossings.sim.switch/spec
"""

VALUES = """row,where,value,unit,netlist
ron,ff_hot_low_vdd,686.8117,ohm,schematic
leak,ff_hot_low_vdd,0.00716865,uA,schematic
"""


def project(tmp_path, log=LOG, values=VALUES, status="1"):
    (tmp_path / "crossings.toml").write_text(CONFIG)
    (tmp_path / "limits.toml").write_text(LIMITS)
    run = tmp_path / "runs" / "switch" / "ff_hot_low_vdd"
    run.mkdir(parents=True)
    (run / "sim.log").write_text(log)
    (run / "status").write_text(status + "\n")
    (run / "netlists.txt").write_text("switch.schematic.spice\narray.spice\n")
    if values is not None:
        (run / "values.csv").write_text(values)
    return tmp_path


def run_collect(root, monkeypatch):
    monkeypatch.chdir(root)
    code = collect.main(["crossings.toml", "runs", "--benches", "switch",
                         "--corners", "ff_hot_low_vdd", "--output", "results.md"])
    return code, (root / "results.md").read_text()


def test_met_and_missed_rows(tmp_path, monkeypatch):
    code, text = run_collect(project(tmp_path), monkeypatch)
    assert code == 0
    assert "| switch | ff_hot_low_vdd | ron | 686.8 | ohm | at most 500 | missed on the schematic | every corner |" in text
    assert "| switch | ff_hot_low_vdd | leak | 0.007169 | uA | at most 0.05 | met on the schematic | ff_hot only |" in text
    assert "| ff_hot_low_vdd | ff | 1.62 V | 85 C | low and low |" in text
    assert "array (extracted), switch" in text
    assert "yield" not in text


@pytest.mark.parametrize("log, values, status, message", [
    (LOG, None, "1", "values.csv"),
    (LOG, VALUES.replace("686.8117", "686.8.1"), "1", "not a number"),
    (LOG, VALUES.replace("686.8117", "1_000"), "1", "not a number"),
    (LOG, VALUES.replace("686.8117", "nan"), "1", "not a number"),
    (LOG, VALUES.replace("ron,ff_hot_low_vdd", "ron,ss_cold"), "1", "garbled"),
    (LOG, VALUES.replace("686.8117", "343.4"), "1", "in values.csv"),
    (LOG, "\n".join(VALUES.splitlines()[:2]) + "\n", "1", "leak has no figure"),
    (LOG.replace("row leak, met", "row leak, passed"), VALUES, "1", "unread line"),
    (LOG.replace("at ff_hot_low_vdd\n", "at tt\n", 1), VALUES, "1", "judged at tt"),
    (LOG.replace("row leak, met on the schematic: 0.0071687 uA (at most 0.05)", "row leak, not measured: 1 of 1 runs gave no value:"),
     VALUES, "1", "not measured"),
    (LOG, VALUES, "2", "exited"),
])
def test_missing_or_garbled_input_fails(tmp_path, monkeypatch, capsys, log, values, status, message):
    code, text = run_collect(project(tmp_path, log, values, status), monkeypatch)
    assert code == 1
    assert message in capsys.readouterr().err
    assert "could not be read" in text


def test_missing_run_fails(tmp_path, monkeypatch):
    root = project(tmp_path)
    (root / "runs" / "switch" / "ff_hot_low_vdd" / "sim.log").unlink()
    code, text = run_collect(root, monkeypatch)
    assert code == 1
    assert "| switch | ff_hot_low_vdd | ron |  | ohm |  | not run | every corner |" in text


def test_unknown_corner_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(project(tmp_path))
    code = collect.main(["crossings.toml", "runs", "--benches", "switch",
                         "--corners", "no_such_corner", "--output", "results.md"])
    assert code == 1
