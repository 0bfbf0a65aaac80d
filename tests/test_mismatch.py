import json
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "sweep"))
import mismatch  # noqa: E402
import run  # noqa: E402
from analysis.model_parameters import weight_ratios  # noqa: E402
from analysis.spectrum import coherent_frequency  # noqa: E402

NOMINAL = CASES / "model_parameters_logic.txt"
SAMPLE_MV = [3.05927, 5.90663, 12.0641, 24.0207, 48.2572, 96.1687, 192.664, 384.731, 770.2, 1538.99]


def sample_run(tmp_path, case="cdac_dnl_sample_run.txt", deck="cdac_dnl_sample_deck.sp"):
    folder = tmp_path / "tt_sample_2"
    folder.mkdir()
    shutil.copy(CASES / case, folder / "run.log")
    shutil.copy(CASES / deck, folder / "run.sp")
    return folder


# sample runs

def test_weights_and_seed_of_a_sample_run(tmp_path):
    folder = sample_run(tmp_path)
    assert mismatch.read_weights(folder).tolist() == SAMPLE_MV
    assert mismatch.read_seed(folder) == 2


@pytest.mark.parametrize("case, reason", [
    ("cdac_dnl_sample_run_no_w3.txt", "missing w3"),
    ("cdac_dnl_sample_run_w5_nan.txt", "non-finite"),
    ("cdac_dnl_sample_run_garbled.txt", "not a 'name = number' line"),
    ("cdac_dnl_sample_run_w1_negative.txt", "w1 = -5.90663"),
])
def test_sample_run_with_a_missing_or_garbled_weight_fails(tmp_path, case, reason):
    with pytest.raises(mismatch.MismatchError, match=reason):
        mismatch.read_weights(sample_run(tmp_path, case))


def test_sample_run_with_a_weight_twice_or_an_eleventh_bit_fails(tmp_path):
    folder = sample_run(tmp_path)
    text = (folder / "run.log").read_text()
    (folder / "run.log").write_text(text + "w4 = 48.2572\n")
    with pytest.raises(mismatch.MismatchError, match="w4 given twice"):
        mismatch.read_weights(folder)
    (folder / "run.log").write_text(text + "w10 = 3077.9\n")
    with pytest.raises(mismatch.MismatchError, match="w10"):
        mismatch.read_weights(folder)


def test_sample_without_a_log_or_a_seed_fails(tmp_path):
    folder = sample_run(tmp_path, deck="cdac_dnl_sample_deck_no_seed.sp")
    with pytest.raises(mismatch.MismatchError, match="seed"):
        mismatch.read_seed(folder)
    (folder / "run.log").unlink()
    with pytest.raises(mismatch.MismatchError, match="no run log"):
        mismatch.read_weights(folder)


# parameter file

def test_binary_weights_give_exact_ratios_and_leave_the_rest(tmp_path):
    path = tmp_path / "parameters.txt"
    ratios = mismatch.write_with_weights(NOMINAL, [3.0 * 2 ** bit for bit in range(10)], path)
    assert ratios.tolist() == [2.0 ** bit for bit in range(10)]
    assert mismatch.parameter_weights(path).tolist() == [2.0 ** bit for bit in range(10)]
    kept = [line for line in NOMINAL.read_text().splitlines() if not line.startswith("weight")]
    assert [line for line in path.read_text().splitlines() if not line.startswith("weight")] == kept


def test_sample_weights_are_scaled_as_the_bench_scales_its_own(tmp_path):
    path = tmp_path / "parameters.txt"
    mismatch.write_with_weights(NOMINAL, SAMPLE_MV, path)
    assert mismatch.parameter_weights(path) == pytest.approx(weight_ratios(SAMPLE_MV), rel=1e-9)
    assert mismatch.parameter_weights(path).sum() == pytest.approx(1023, rel=1e-9)


@pytest.mark.parametrize("weights", [SAMPLE_MV[:9], SAMPLE_MV[:9] + [float("nan")], SAMPLE_MV[:9] + [0.0]])
def test_wrong_count_or_non_finite_weight_writes_nothing(tmp_path, weights):
    path = tmp_path / "parameters.txt"
    with pytest.raises(mismatch.MismatchError):
        mismatch.write_with_weights(NOMINAL, weights, path)
    assert not path.exists()


@pytest.mark.parametrize("change", [
    lambda text: text.replace("weight4 16.1\n", ""),
    lambda text: text.replace("weight4 16.1", "weight4 16.1 LSB"),
    lambda text: text.replace("weight4 16.1", "weight4 inf"),
    lambda text: text + "weight10 1023\n",
    lambda text: text + "weight4 16.1\n",
])
def test_garbled_nominal_file_fails(tmp_path, change):
    nominal = tmp_path / "nominal.txt"
    nominal.write_text(change(NOMINAL.read_text()))
    with pytest.raises(mismatch.MismatchError):
        mismatch.write_with_weights(nominal, SAMPLE_MV, tmp_path / "parameters.txt")


# bench sine

def bench_sine_folder(tmp_path, full_scale_v=1.52, shift_v=0.0):
    _, cycles = coherent_frequency(run.SAMPLES, run.RATE)
    inputs = run.sine(cycles, run.sine_amplitude_v(full_scale_v, -1.0)) + shift_v
    (tmp_path / "sine_inputs.txt").write_text("".join(f"{value:.12g}\n" for value in inputs))
    (tmp_path / "sine_codes.txt").write_text("512\n" * len(inputs))
    return cycles


def test_bench_sine_at_minus_one_dbfs(tmp_path):
    cycles = bench_sine_folder(tmp_path)
    inputs, codes, found, amplitude_v = mismatch.bench_sine(tmp_path, {"full_scale_v": 1.52})
    assert found == cycles == 1023
    assert amplitude_v == pytest.approx(1.52 * 10 ** (-1 / 20))
    assert len(inputs) == len(codes) == run.SAMPLES


def test_bench_sine_at_another_level_or_missing_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="bench sine"):
        mismatch.bench_sine(tmp_path, {"full_scale_v": 1.52})
    bench_sine_folder(tmp_path, shift_v=1e-3)
    with pytest.raises(mismatch.MismatchError, match="from the -1 dBFS sine"):
        mismatch.bench_sine(tmp_path, {"full_scale_v": 1.52})


# spread

def test_percentiles_of_forty_figures_in_any_order():
    rising = np.arange(1.0, 41.0)
    for values in (rising, rising[::-1], np.roll(rising, 17)):
        found = mismatch.spread(values)
        assert found["p5"] == pytest.approx(2.95)
        assert found["median"] == pytest.approx(20.5)
        assert found["p95"] == pytest.approx(38.05)


@pytest.mark.parametrize("values", [[], [0.2, float("nan")], [0.2, float("inf")]])
def test_spread_of_nothing_or_non_finite_fails(values):
    with pytest.raises(mismatch.MismatchError):
        mismatch.spread(values)


def test_worst_in_either_order():
    assert mismatch.worst({1: 0.21, 2: 0.38}, "max") == (0.38, 2)
    assert mismatch.worst({1: 0.38, 2: 0.21}, "max") == (0.38, 1)
    assert mismatch.worst({1: 60.4, 2: 59.6}, "min") == (59.6, 2)
    assert mismatch.worst({1: 59.6, 2: 60.4}, "min") == (59.6, 1)
    with pytest.raises(mismatch.MismatchError):
        mismatch.worst({1: float("nan")}, "max")


def result(dnl, sndr):
    figures = {key: dnl for key, *_ in mismatch.FIGURES}
    figures["sndr"] = sndr
    return figures


@pytest.mark.parametrize("order", [(1, 2, 3), (3, 2, 1)])
def test_worst_sample_and_loss_against_nominal(order):
    values = dict(zip(order, [(0.12, 60.5), (0.41, 59.9), (0.25, 60.2)]))
    results = {sample: result(*pair) for sample, pair in values.items()}
    table = mismatch.statistics(results, [1, 2, 3], nominal_sndr_db=60.52)
    assert table["dnl_on"]["worst"] == 0.41 and table["dnl_on"]["sample"] == order[1]
    assert table["sndr"]["worst"] == 59.9 and table["sndr"]["sample"] == order[1]
    assert table["sndr_loss"]["worst"] == pytest.approx(0.62) and table["sndr_loss"]["sample"] == order[1]
    assert table["sndr_loss"]["median"] == pytest.approx(0.32)


# failures are recorded

def test_run_without_bench_runs_is_recorded_as_failed(tmp_path):
    outcome = mismatch.mismatch(tmp_path, 2, 1, skip_bench=True)
    assert [failure.split(":")[0] for failure in outcome["failures"]] == [
        mismatch.MISMATCH_RUN, mismatch.MATCHED_RUN, mismatch.MODEL_RUN, "nominal"]
    text = mismatch.report(outcome, "python3 sweep/mismatch.py --skip-bench", "2026-12-25 09:00 UTC", 6.0, True)
    assert text.splitlines()[0].startswith("Generated by `sweep/mismatch.py`")
    assert "## Failures" in text and "- nominal: no bench log" in text


def test_failed_signoff_run_is_recorded(tmp_path):
    for name in (mismatch.MISMATCH_RUN, mismatch.MATCHED_RUN, mismatch.MODEL_RUN):
        record = {"name": name, "command": "signoff sim", "started": "2026-12-25 09:00 UTC", "exit": 0,
                  "minutes": 1.0}
        if name == mismatch.MISMATCH_RUN:
            record["exit"] = 2
        (tmp_path / f"{name}.bench.json").write_text(json.dumps(record))
    records = mismatch.bench_runs(tmp_path, 40, skip_bench=True)
    assert [record.get("failed") for record in records] == ["signoff exited with 2", None, None]
