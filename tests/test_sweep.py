import json
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sweep"))
sys.path.insert(0, str(ROOT / "doc/img"))
import plots  # noqa: E402
import run  # noqa: E402
from analysis.linearity import linearity_from_codes  # noqa: E402

FULL_SCALE_V = 1.52


def ideal_codes(inputs_v, full_scale_v=FULL_SCALE_V):
    return np.clip(np.floor(np.asarray(inputs_v) / (full_scale_v / 512)) + 512, 0, 1023).astype(int)


def bench_log(**changes):
    figures = {name: 1.0 for name in run.BENCH_FIGURES}
    figures.update(full_scale_v=FULL_SCALE_V, sndr_db=57.5)
    figures.update(changes)
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    # curve points come in the bench's shuffled order
    for index, (value, error) in enumerate([(0.5, 0.02), (-0.5, -0.01), (0.0, 0.03)]):
        lines += [f"curve{index}_input_v = {value}", f"curve{index}_error_lsb = {error}"]
    return "\n".join(lines) + "\n"


def bench_run(tmp_path, corner="tt", log=None, parameters=True, exit_code=0):
    folder = run.bench_folder(tmp_path, corner)
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(bench_log() if log is None else log)
    if parameters:
        shutil.copy(ROOT / "tests/cases/model_parameters_logic.txt", folder / "model_parameters.txt")
    record = {"corner": corner, "command": "signoff sim signoff/adc.toml model --corner tt --out build/sweep/tt",
              "started": "2026-12-25 09:00 UTC", "exit": exit_code, "minutes": 10.0}
    (tmp_path / f"{corner}.bench.json").write_text(json.dumps(record))
    return folder


# ramp

def test_ramp_gives_forty_samples_to_every_code_of_an_ideal_converter():
    inputs = run.ramp(FULL_SCALE_V)
    counts = np.bincount(ideal_codes(inputs), minlength=1024)
    assert np.all(counts[1:1023] == run.SAMPLES_PER_CODE)
    assert counts[0] == counts[1023] == (run.OVERRUN_LSB + 1) * run.SAMPLES_PER_CODE
    result = linearity_from_codes(ideal_codes(inputs))
    assert result.dnl_max < 1e-12 and result.missing_codes == 0 and result.order_errors == 0


def test_ramp_runs_past_both_ends_and_rises():
    inputs = run.ramp(FULL_SCALE_V)
    assert inputs[0] < -FULL_SCALE_V < FULL_SCALE_V < inputs[-1]
    assert np.all(np.diff(inputs) > 0)


def test_ramp_needs_a_positive_full_scale():
    with pytest.raises(run.SweepError):
        run.ramp(0.0)


def test_sine_level_in_dbfs():
    assert run.sine_amplitude_v(FULL_SCALE_V, -20 * math.log10(2)) == pytest.approx(FULL_SCALE_V / 2)
    assert run.sine_amplitude_v(FULL_SCALE_V, -40) == pytest.approx(FULL_SCALE_V / 100)
    with pytest.raises(run.SweepError):
        run.sine_amplitude_v(FULL_SCALE_V, 1.0)


# bench record

def test_bench_figures_and_curve_in_rising_input_order(tmp_path):
    bench_run(tmp_path)
    figures, parameters = run.read_bench(tmp_path, "tt")
    assert figures["sndr_db"] == 57.5 and parameters.name == "model_parameters.txt"
    inputs, errors = run.held_curve(figures)
    assert inputs == [-0.5, 0.0, 0.5]
    assert errors == [-0.01, 0.03, 0.02]


def test_bench_error_line_is_the_reason(tmp_path):
    bench_run(tmp_path, log="full_scale_v = 1.52\nmodel: held sample: a held sample lies beyond the array's range\n")
    with pytest.raises(run.SweepError, match="beyond the array's range"):
        run.read_bench(tmp_path, "tt")


@pytest.mark.parametrize("log", [
    bench_log().replace("sndr_db = 57.5", "sndr_db = 57.5 dB"),
    bench_log().replace("sndr_db = 57.5", "sndr_db = nan"),
    bench_log().replace("sndr_db = 57.5\n", ""),
    bench_log() + "sndr_db = 50\n",
    "",
])
def test_garbled_or_missing_bench_figure_fails(tmp_path, log):
    bench_run(tmp_path, log=log)
    with pytest.raises(run.SweepError):
        run.read_bench(tmp_path, "tt")


def test_missing_bench_log_or_parameters_fails(tmp_path):
    with pytest.raises(run.SweepError, match="no bench log"):
        run.read_bench(tmp_path, "tt")
    bench_run(tmp_path, parameters=False)
    with pytest.raises(run.SweepError, match="parameter file"):
        run.read_bench(tmp_path, "tt")


def test_curve_with_a_missing_point_fails():
    figures = {"curve0_input_v": 0.1, "curve0_error_lsb": 0.0, "curve1_input_v": 0.2, "curve1_error_lsb": 0.0,
               "curve2_input_v": 0.3}
    with pytest.raises(run.SweepError, match="curve2_error_lsb"):
        run.held_curve(figures)
    del figures["curve1_input_v"], figures["curve1_error_lsb"]
    with pytest.raises(run.SweepError):
        run.held_curve(figures)


# failures are recorded

def test_failed_corner_is_reported_with_its_reason(tmp_path):
    bench_run(tmp_path, corner="ss_cold", log="model: ngspice failed in held_sample (timestep too small)\n",
              exit_code=1)
    (tmp_path / "ss_cold.signoff.log").write_text("row sampling_linearity, not measured: the bench failed\n")
    outcome = run.sweep_corner("ss_cold", tmp_path, skip_bench=True)
    assert "timestep too small" in outcome["failed"]
    text = run.report([outcome], "python3 sweep/run.py", "2026-12-25 09:00 UTC", 60.0, skip_bench=True)
    assert text.splitlines()[0].startswith("Generated by `sweep/run.py`")
    assert "- ss_cold: bench printed" in text and "timestep too small" in text
    assert "not measured: the bench failed" in text


def test_signoff_error_exit_fails_the_corner(tmp_path):
    bench_run(tmp_path, exit_code=2)
    assert run.sweep_corner("tt", tmp_path, skip_bench=True)["failed"] == "signoff exited with 2"


def test_corner_without_a_bench_record_fails(tmp_path):
    assert "no record" in run.sweep_corner("ff_hot", tmp_path, skip_bench=True)["failed"]


def test_bench_sine_that_converts_otherwise_fails(tmp_path):
    folder = bench_run(tmp_path)
    inputs = np.linspace(-1.0, 1.0, 20)
    (folder / "sine_inputs.txt").write_text("".join(f"{value:.12g}\n" for value in inputs))
    # the codes of an ideal converter, which the model's weights and offsets do not give
    (folder / "sine_codes.txt").write_text("".join(f"{code}\n" for code in ideal_codes(inputs)))
    figures, parameters = run.read_bench(tmp_path, "tt")
    with pytest.raises(run.SweepError, match="other codes"):
        run.measure("tt", tmp_path, figures, parameters)


# worst corner

def test_worst_corner_is_the_lowest_sndr_in_either_order():
    assert plots.worst_corner({"tt": 57.9, "ss_cold": 56.2, "ff_hot": 57.1}) == "ss_cold"
    assert plots.worst_corner({"tt": 56.2, "ss_cold": 57.9, "ff_hot": 57.1}) == "tt"
    assert plots.worst_corner({"tt": 57.9, "ss_cold": 57.1, "ff_hot": 56.2}) == "ff_hot"


@pytest.mark.parametrize("values", [{}, {"tt": 57.0, "ss_cold": float("nan")}, {"tt": "57 dB"}])
def test_worst_corner_of_missing_or_garbled_figures_fails(values):
    with pytest.raises(plots.PlotError):
        plots.worst_corner(values)


# spectrum

def test_spectrum_reads_a_full_scale_and_a_half_scale_sine():
    count, cycles = 2048, 101
    phase = 2 * np.pi * cycles * np.arange(count) / count
    for amplitude, expected in ((512.0, 0.0), (256.0, -20 * math.log10(2))):
        dbfs = plots.spectrum_dbfs(512 + amplitude * np.sin(phase))
        assert int(np.argmax(dbfs)) == cycles
        assert dbfs[cycles] == pytest.approx(expected, abs=0.01)
        assert np.max(np.delete(dbfs, cycles)) < -200


def test_codes_file_garbled_or_out_of_range_fails(tmp_path):
    path = tmp_path / "sine_codes.txt"
    with pytest.raises(plots.PlotError):
        plots.read_codes(path)
    path.write_text("512\n" * 10 + "51x\n")
    with pytest.raises(plots.PlotError):
        plots.read_codes(path)
    path.write_text("512\n" * 10 + "1024\n")
    with pytest.raises(plots.PlotError):
        plots.read_codes(path)


# ramp figures for the plot

def linearity_file(tmp_path, dnl_count=1022, inl_count=1023, value=0.0):
    ramp = {"dnl": [value] * dnl_count, "inl": [0.0] * inl_count}
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({"ramp_noise_on": ramp, "ramp_noise_off": ramp}))
    return path


def test_linearity_file_of_wrong_length_or_not_finite_fails(tmp_path):
    assert set(plots.read_linearity(linearity_file(tmp_path))) == {"ramp_noise_on", "ramp_noise_off"}
    for path in (linearity_file(tmp_path, dnl_count=1023), linearity_file(tmp_path, inl_count=1022),
                 linearity_file(tmp_path, value=float("nan"))):
        with pytest.raises(plots.PlotError):
            plots.read_linearity(path)
    path = tmp_path / "figures.json"
    path.write_text(json.dumps({"ramp_noise_on": {"dnl": [0.0] * 1022}}))
    with pytest.raises(plots.PlotError):
        plots.read_linearity(path)


def test_netlist_source_names_the_extracted_cells(tmp_path):
    folder = tmp_path / "tt" / "netlists"
    folder.mkdir(parents=True)
    for name in ("bias_gen.schematic.spice", "cdac_array.spice", "preamp.schematic.spice"):
        (folder / name).write_text("")
    assert plots.netlist_source(run.netlists(tmp_path, "tt")) == "schematics, cdac_array extracted"
    with pytest.raises(plots.PlotError):
        plots.netlist_source(run.netlists(tmp_path, "ss_cold"))
