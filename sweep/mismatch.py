"""The real-number model at tt with the bit weights of every mismatch sample of the extracted array.

usage: python3 sweep/mismatch.py [--samples 40] [--jobs 2] [--output sweep/mismatch.md] [--skip-bench]
"""

import argparse
import json
import math
import re
import shlex
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "sweep"))

import run  # noqa: E402
from analysis.cdac_dnl import SignError, check_signs  # noqa: E402
from analysis.linearity import linearity_from_weights, pick_worst  # noqa: E402
from analysis.model_parameters import BITS, ParameterError, weight_ratios  # noqa: E402
from analysis.records import RecordError, parse_record  # noqa: E402
from analysis.spectrum import coherent_frequency  # noqa: E402

CORNER = "tt"
SAMPLES = 40
DNL_BENCH = "cdac_dnl"
RUNS = ROOT / "build/mismatch"
LEVEL_DBFS = -1.0
PERCENTILES = (5, 50, 95)
PERCENTILE_METHOD = "linear"

# run folders under RUNS; the model bench's is named after its corner, as run.bench_folder expects
MODEL_RUN = CORNER
MISMATCH_RUN = "cdac_dnl"
MATCHED_RUN = "cdac_dnl_matched"

# the bench prints its full scale to six digits, which moves the sine made from it by up to 5 uV
SINE_TOLERANCE_V = 1e-5

WEIGHT_LINE = re.compile(r"^\s*w\d+\s*=")
SEED_LINE = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", re.IGNORECASE | re.MULTILINE)
PARAMETER_WEIGHT = re.compile(r"weight(\d+)")

# key, label, unit, digits, and whether the worst is the largest or the smallest
FIGURES = [
    ("weights_dnl", "\\|DNL\\|max of the bit weights", "LSB", 3, "max"),
    ("dnl_on", "\\|DNL\\|max, ramp, noise on", "LSB", 3, "max"),
    ("inl_on", "\\|INL\\|max, ramp, noise on", "LSB", 3, "max"),
    ("dnl_off", "\\|DNL\\|max, ramp, noise off", "LSB", 3, "max"),
    ("inl_off", "\\|INL\\|max, ramp, noise off", "LSB", 3, "max"),
    ("sndr", "SNDR", "dB", 2, "min"),
    ("sndr_loss", "SNDR loss against nominal", "dB", 2, "max"),
]


class MismatchError(RuntimeError):
    pass


def commands(samples):
    def out(name):
        return str((RUNS / name).relative_to(ROOT))

    dnl = ["signoff", "sim", run.CONFIG, DNL_BENCH, "--corner", CORNER]
    return {
        MISMATCH_RUN: dnl + ["--samples", str(samples), "-j", "2", "--out", out(MISMATCH_RUN)],
        MATCHED_RUN: dnl + ["--samples", "0", "-j", "1", "--out", out(MATCHED_RUN)],
        # one run, whose held-sample deck runs as two decks at once
        MODEL_RUN: ["signoff", "sim", run.CONFIG, run.BENCH, "--corner", CORNER, "-j", "1", "--out", out(MODEL_RUN)],
    }


def sample_folder(runs, sample):
    return runs / MISMATCH_RUN / "spec" / DNL_BENCH / f"{CORNER}_sample_{sample}"


def matched_folder(runs):
    return runs / MATCHED_RUN / "spec" / DNL_BENCH / CORNER


def bench_runs(runs, samples, skip_bench):
    records = []
    for name, command in commands(samples).items():
        try:
            if skip_bench:
                record = json.loads((runs / f"{name}.bench.json").read_text())
            else:
                record = run.run_signoff(command, runs, name=name)
        except (OSError, ValueError) as error:
            record = {"name": name, "command": shlex.join(command), "failed": f"no record of the run: {error}"}
        else:
            # exit 1 is a row that signoff judged failed, which is a figure here and not a broken run
            if record.get("exit") not in (0, 1):
                record["failed"] = record.get("error") or f"signoff exited with {record.get('exit')}"
        record["rows"] = run.signoff_rows(runs, name)
        record["netlists"] = run.netlists(runs, name)
        records.append(record)
    return records


# inputs

def read_weights(folder):
    """Bit weights in mV, w0 first, that a cdac_dnl run printed in its run.log."""
    log = folder / "run.log"
    try:
        text = log.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"no run log: {error}") from None
    names = [f"w{bit}" for bit in range(BITS)]
    lines = [line for line in text.splitlines() if WEIGHT_LINE.match(line)]
    try:
        values = parse_record("\n".join(lines), expected=names, source=str(log))
    except RecordError as error:
        raise MismatchError(str(error)) from None
    extra = sorted(set(values) - set(names))
    if extra:
        raise MismatchError(f"{log}: {extra[0]} is not a bit of a {BITS}-bit array")
    weights = np.array([values[name] for name in names])
    try:
        check_signs(weights)
    except SignError as error:
        raise MismatchError(f"{log}: {error}") from None
    return weights


def read_seed(folder):
    deck = folder / "run.sp"
    try:
        found = SEED_LINE.findall(deck.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"no deck: {error}") from None
    if len(found) != 1:
        raise MismatchError(f"{deck} sets its seed {len(found)} times, not once")
    return int(found[0])


def parameter_values(path):
    """Name and value of every line of a model parameter file."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"parameter file: {error}") from None
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            value = float(fields[1])
        except ValueError:
            raise MismatchError(f"{path}:{number}: not a 'name value' line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise MismatchError(f"{path}:{number}: non-finite value: {line.strip()!r}")
        if fields[0] in values:
            raise MismatchError(f"{path}:{number}: {fields[0]} given twice")
        values[fields[0]] = value
    if not values:
        raise MismatchError(f"{path}: empty parameter file")
    return values


def parameter_weights(path):
    """weight0 to weight9 of a model parameter file."""
    values = parameter_values(path)
    expected = {f"weight{bit}" for bit in range(BITS)}
    found = {name for name in values if PARAMETER_WEIGHT.fullmatch(name)}
    if found != expected:
        wrong = sorted(found ^ expected)
        raise MismatchError(f"{path}: weights {', '.join(wrong)} missing or out of range")
    return np.array([values[f"weight{bit}"] for bit in range(BITS)])


def write_with_weights(nominal, weights_mv, path):
    """The nominal parameter file with its weights replaced by these, scaled as the model bench scales its own."""
    try:
        ratios = weight_ratios(weights_mv)
    except ParameterError as error:
        raise MismatchError(str(error)) from None
    parameter_weights(nominal)
    lines = []
    for line in Path(nominal).read_text().splitlines():
        name = line.split()[0]
        found = PARAMETER_WEIGHT.fullmatch(name)
        lines.append(f"{name} {ratios[int(found[1])]:.10g}" if found else line)
    Path(path).write_text("\n".join(lines) + "\n")
    return ratios


def bench_sine(folder, figures):
    """The model bench's own sine and codes, which must be the near-Nyquist sine at -1 dBFS of its full scale."""
    try:
        inputs = np.loadtxt(folder / "sine_inputs.txt", ndmin=1)
        codes = np.loadtxt(folder / "sine_codes.txt", ndmin=1, dtype=int)
        _, cycles = coherent_frequency(run.SAMPLES, run.RATE, run.LEVEL_FRACTION)
        amplitude_v = run.sine_amplitude_v(figures["full_scale_v"], LEVEL_DBFS)
    except (OSError, ValueError, run.SweepError) as error:
        raise MismatchError(f"bench sine: {error}") from None
    expected = run.sine(cycles, amplitude_v)
    if inputs.shape != expected.shape or codes.shape != expected.shape:
        raise MismatchError(f"bench sine has {inputs.size} inputs and {codes.size} codes, not {expected.size}")
    off_v = float(np.max(np.abs(inputs - expected)))
    if not off_v <= SINE_TOLERANCE_V:
        raise MismatchError(f"bench sine is {off_v:.3g} V from the {LEVEL_DBFS:g} dBFS sine of "
                            f"{cycles} cycles at its full scale")
    return inputs, codes, cycles, amplitude_v


# statistics

def spread(values):
    """5th percentile, median and 95th percentile."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MismatchError("a spread needs a non-empty list of finite figures")
    low, median, high = np.percentile(values, PERCENTILES, method=PERCENTILE_METHOD)
    return {"p5": float(low), "median": float(median), "p95": float(high)}


def worst(values, mode):
    """Worst figure of a mapping of sample to figure, and its sample."""
    try:
        pick = pick_worst(values, mode=mode)
    except ValueError as error:
        raise MismatchError(f"worst: {error}") from None
    return pick.value, pick.index


def statistics(results, samples, nominal_sndr_db):
    measured = {sample: results[sample] for sample in samples if sample in results}
    for result in measured.values():
        result["sndr_loss"] = nominal_sndr_db - result["sndr"]
    table = {}
    if not measured:
        return table
    for key, _, _, _, mode in FIGURES:
        values = {sample: result[key] for sample, result in measured.items()}
        table[key] = spread(list(values.values()))
        table[key]["worst"], table[key]["sample"] = worst(values, mode)
    return table


# model runs

def convert_set(label, parameters, ramp_v, sine, runs):
    """Ramp, noise on and off, and the bench's sine through sar_logic and the model with one parameter file."""
    from converter import BenchError
    from model_blocks import convert

    sine_inputs, _, cycles, amplitude_v = sine
    place = run.measure_place(runs, label)
    folder = place.folder
    try:
        noisy = run.linearity_record(convert(place, "ramp_noise_on", parameters, ramp_v, True, run.SEED))
        quiet = run.linearity_record(convert(place, "ramp_noise_off", parameters, ramp_v, False))
        codes = convert(place, "sine", parameters, sine_inputs, True, run.SEED)
        tone = run.sine_record(codes, cycles, amplitude_v, LEVEL_DBFS)
    except (BenchError, OSError, ValueError) as error:
        raise MismatchError(f"model run: {error}") from None
    (folder / "figures.json").write_text(json.dumps({"ramp_noise_on": noisy, "ramp_noise_off": quiet,
                                                     "sine": tone}, indent=1) + "\n")
    result = {"dnl_on": noisy["dnl_max"], "inl_on": noisy["inl_max"], "missing_on": noisy["missing_codes"],
              "order_on": noisy["order_errors"], "dnl_off": quiet["dnl_max"], "inl_off": quiet["inl_max"],
              "missing_off": quiet["missing_codes"], "order_off": quiet["order_errors"],
              "sndr": tone["sndr_db"], "enob": tone["enob"], "sfdr": tone["sfdr_db"], "thd": tone["thd_db"],
              "minutes": sum(place.minutes.values())}
    return result, codes


def weights_figures(ratios):
    static = linearity_from_weights(ratios)
    return {"weights_dnl": static.dnl_max, "weights_missing": static.missing_codes, "ratios": ratios.tolist()}


def measure_sample(label, folder, nominal, ramp_v, sine, runs):
    weights_mv = read_weights(folder)
    seed = read_seed(folder)
    parameters = runs / "parameters" / f"{label}.txt"
    ratios = write_with_weights(nominal, weights_mv, parameters)
    result, _ = convert_set(label, parameters, ramp_v, sine, runs)
    result.update(weights_figures(ratios), seed=seed, weights_mv=weights_mv.tolist())
    return result


def mismatch(runs, samples, jobs, skip_bench):
    outcome = {"samples": samples, "failures": [], "results": {}}
    runs.mkdir(parents=True, exist_ok=True)
    (runs / "parameters").mkdir(exist_ok=True)
    outcome["runs"] = bench_runs(runs, samples, skip_bench)
    outcome["failures"] += [f"{record['name']}: {record['failed']}" for record in outcome["runs"]
                            if "failed" in record]

    expected = {f"{CORNER}_sample_{sample}" for sample in range(1, samples + 1)}
    parent = runs / MISMATCH_RUN / "spec" / DNL_BENCH
    extra = sorted(path.name for path in parent.glob(f"{CORNER}_sample_*") if path.name not in expected)
    if extra:
        outcome["failures"].append(f"{MISMATCH_RUN}: {parent} holds runs beyond samples 1 to {samples}: "
                                   + ", ".join(extra))

    # nominal, which must give the bench's own codes for the bench's own sine
    began = time.monotonic()
    try:
        figures, nominal = run.read_bench(runs, MODEL_RUN)
        sine = bench_sine(run.bench_folder(runs, MODEL_RUN), figures)
        ramp_v = run.ramp(figures["full_scale_v"])
        result, codes = convert_set("nominal", nominal, ramp_v, sine, runs)
        if not np.array_equal(codes, sine[1]):
            raise MismatchError("the bench's sine converts to other codes here than in the model bench")
        result.update(weights_figures(parameter_weights(nominal)))
    except (run.SweepError, MismatchError) as error:
        outcome["failures"].append(f"nominal: {error}")
        outcome["minutes"] = (time.monotonic() - began) / 60
        return outcome
    outcome["figures"] = figures
    outcome["sine"] = {"cycles": sine[2], "amplitude_v": sine[3]}
    outcome["ramp_samples"] = len(ramp_v)
    outcome["results"]["nominal"] = result

    # the matched cdac_dnl run and every mismatch sample
    sets = [("matched", matched_folder(runs))]
    sets += [(sample, sample_folder(runs, sample)) for sample in range(1, samples + 1)]

    def measure_one(entry):
        label, folder = entry
        name = label if label == "matched" else f"sample_{label}"
        try:
            return label, measure_sample(name, folder, nominal, ramp_v, sine, runs), None
        except MismatchError as error:
            return label, None, str(error)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for label, result, failure in pool.map(measure_one, sets):
            if failure:
                outcome["failures"].append(f"{label if label == 'matched' else f'sample {label}'}: {failure}")
            else:
                outcome["results"][label] = result
    outcome["minutes"] = (time.monotonic() - began) / 60

    sndr = outcome["results"]["nominal"]["sndr"]
    if "matched" in outcome["results"]:
        outcome["results"]["matched"]["sndr_loss"] = sndr - outcome["results"]["matched"]["sndr"]
    try:
        outcome["statistics"] = statistics(outcome["results"], range(1, samples + 1), sndr)
    except MismatchError as error:
        outcome["failures"].append(f"statistics: {error}")
    (runs / "figures.json").write_text(json.dumps(outcome, indent=1, default=str) + "\n")
    return outcome


# report

def fixed(value, digits):
    return f"{value:.{digits}f}"


def report(outcome, command, started, seconds, skip_bench=False):
    samples = outcome["samples"]
    results = outcome["results"]
    lines = [
        f"Generated by `sweep/mismatch.py` (`{command}`, run by `make mismatch`); edit the script, not this file.",
        "",
        "# Mismatch spread of the model",
        "",
        "The real-number model (`model/sar_adc_model.sv`) converts through `rtl/sar_logic.sv` with the parameter "
        f"file that the `model` bench writes at {CORNER}, whose bit weights come from the extracted array without "
        f"mismatch (nominal below). For each of the {samples} fixed-seed mismatch samples that the `{DNL_BENCH}` "
        f"bench draws at {CORNER} on the extracted array, the file is written again with that sample's bit weights "
        "in place of weight0 to weight9, scaled to 1023 LSB as the bench scales its own (`weight_ratios` in "
        "`analysis/model_parameters.py`), and every other parameter is kept. The `cdac_dnl` bench drives the "
        "array through `dac_driver`, while the `model` bench switches it from ideal sources "
        "(`benches/cdac_weights.sp`), so the `cdac_dnl` run without mismatch is converted the same way to show "
        "what the difference of the two benches alone moves.",
        "",
        f"Every parameter file converts a ramp of {run.SAMPLES_PER_CODE} samples a code that runs "
        f"{run.OVERRUN_LSB} LSB past either end of the bench's full scale, with the model's noise on and off, "
        f"and the `model` bench's own sine ({run.SAMPLES} samples at {run.RATE / 1e6:g} MS/s, "
        f"{LEVEL_DBFS:g} dBFS of the full scale that the bench measured, near Nyquist) with the noise on. The "
        f"noise of the sampling capacitors and the comparator is drawn from seed {run.SEED} for every file, so "
        "the files differ in their weights alone. DNL and end-point INL come from the histogram of the ramp's "
        "codes (`analysis/linearity.py`) and SNDR from the sine's spectrum (`analysis/spectrum.py`). The "
        "\\|DNL\\|max of the bit weights is the figure that the `dnl_yield` row judges, from the weights alone.",
        "",
        f"The run was started on {started} and took {seconds / 60:.1f} minutes of wall time, with at most two "
        "simulations at once" + (", converting with bench runs made before it." if skip_bench else "."),
        "",
        "## Runs",
        "",
        "| Run | Command | Started | signoff exit | Minutes | Status |",
        "|---|---|---|---|---|---|",
    ]
    names = {MISMATCH_RUN: f"`{DNL_BENCH}`, {samples} samples", MATCHED_RUN: f"`{DNL_BENCH}`, no mismatch",
             MODEL_RUN: f"`{run.BENCH}`"}
    for record in outcome["runs"]:
        minutes = run.number(record["minutes"], 3) if "minutes" in record else ""
        status = f"failed: {record['failed']}" if "failed" in record else "ran"
        lines.append(f"| {names.get(record['name'], record['name'])} | `{record.get('command', '')}` | "
                     f"{record.get('started', '')} | {record.get('exit', '')} | {minutes} | "
                     f"{status.replace('|', '/')} |")
    if "minutes" in outcome:
        lines.append(f"| model conversions | `{command}` | | | {run.number(outcome['minutes'], 3)} | "
                     + ("measured" if "figures" in outcome else "failed") + " |")
    lines.append("")
    for record in outcome["runs"]:
        name = names.get(record["name"], record["name"])
        lines += [f"Netlists of {name}: {record.get('netlists', 'unknown')}.", ""]
        if record.get("rows"):
            lines += [f"- signoff in {name}: {row}" for row in record["rows"]] + [""]

    if "nominal" in results:
        figures = outcome["figures"]
        sine = outcome["sine"]
        lines += [
            "## Nominal",
            "",
            f"The `model` bench measured a full scale of {run.number(figures['full_scale_v'], 6)} V and printed "
            f"sndr_db = {run.number(figures['sndr_db'])} dB. Its sine has {sine['cycles']} cycles "
            f"({sine['cycles'] * run.RATE / run.SAMPLES / 1e3:.2f} kHz) and an amplitude of "
            f"{sine['amplitude_v'] * 1e3:.2f} mV, and converts here to exactly the bench's codes with the nominal "
            f"file. The ramp has {outcome['ramp_samples']} samples.",
            "",
            "| Weights | \\|DNL\\|max of the weights (LSB) | \\|DNL\\|max, noise on / off (LSB) | "
            "\\|INL\\|max, noise on / off (LSB) | Missing codes, noise on / off | SNDR (dB) | ENOB (bits) | "
            "SFDR (dBc) | THD (dBc) |",
            "|---|---|---|---|---|---|---|---|---|",
        ]
        for label, name in (("nominal", "`model` bench, nominal"), ("matched", "`cdac_dnl` without mismatch")):
            if label not in results:
                continue
            result = results[label]
            lines.append(f"| {name} | {fixed(result['weights_dnl'], 3)} | {fixed(result['dnl_on'], 3)} / "
                         f"{fixed(result['dnl_off'], 3)} | {fixed(result['inl_on'], 3)} / "
                         f"{fixed(result['inl_off'], 3)} | {result['missing_on']} / {result['missing_off']} | "
                         f"{fixed(result['sndr'], 2)} | {fixed(result['enob'], 2)} | {fixed(result['sfdr'], 2)} | "
                         f"{fixed(result['thd'], 2)} |")
        lines.append("")

        sampled = [results[sample] for sample in range(1, samples + 1) if sample in results]
        lines += [
            "Bit weights scaled to 1023 LSB:",
            "",
            "| Bit | Nominal (LSB) | `cdac_dnl` without mismatch (LSB) | Standard deviation over the samples (LSB) |",
            "|---|---|---|---|",
        ]
        for bit in range(BITS - 1, -1, -1):
            matched = fixed(results["matched"]["ratios"][bit], 4) if "matched" in results else ""
            deviation = (fixed(float(np.std([result["ratios"][bit] for result in sampled], ddof=1)), 4)
                         if len(sampled) > 1 else "")
            lines.append(f"| {bit} | {fixed(results['nominal']['ratios'][bit], 4)} | {matched} | {deviation} |")
        lines.append("")

    table = outcome.get("statistics")
    if table:
        measured = sum(1 for sample in range(1, samples + 1) if sample in results)
        lines += [
            "## Spread over the mismatch samples",
            "",
            f"{measured} of {samples} samples were measured. Percentiles interpolate linearly between the sorted "
            f"figures of the samples (NumPy's `{PERCENTILE_METHOD}` method, type 7 of Hyndman and Fan), so the "
            f"5th percentile of {measured} figures lies at rank {1 + 0.05 * (measured - 1):.4g} in rising order, "
            "between two neighbouring figures. The worst is the "
            "largest \\|DNL\\|max, \\|INL\\|max and loss and the lowest SNDR. The loss of a sample is the nominal "
            "SNDR less its own.",
            "",
            "| Figure | Unit | Nominal | Median | 5th percentile | 95th percentile | Worst | Worst sample |",
            "|---|---|---|---|---|---|---|---|",
        ]
        nominal = dict(results["nominal"], sndr_loss=0.0)
        for key, label, unit, digits, _ in FIGURES:
            entry = table[key]
            lines.append(f"| {label} | {unit} | {fixed(nominal[key], digits)} | {fixed(entry['median'], digits)} | "
                         f"{fixed(entry['p5'], digits)} | {fixed(entry['p95'], digits)} | "
                         f"{fixed(entry['worst'], digits)} | {entry['sample']} |")
        missing = sum(1 for sample in range(1, samples + 1) if sample in results
                      and (results[sample]["missing_on"] or results[sample]["missing_off"]
                           or results[sample]["weights_missing"]))
        disordered = sum(1 for sample in range(1, samples + 1) if sample in results
                         and (results[sample]["order_on"] or results[sample]["order_off"]))
        lines += ["", f"Samples with a missing code: {missing}. Samples with a code out of order: {disordered}.", ""]

    if any(sample in results for sample in range(1, samples + 1)):
        lines += [
            "## Samples",
            "",
            "| Sample | Seed | \\|DNL\\|max of the weights (LSB) | \\|DNL\\|max, noise on / off (LSB) | "
            "\\|INL\\|max, noise on / off (LSB) | Missing codes, noise on / off | SNDR (dB) | Loss (dB) |",
            "|---|---|---|---|---|---|---|---|",
        ]
        for sample in range(1, samples + 1):
            if sample not in results:
                lines.append(f"| {sample} | | failed | | | | | |")
                continue
            result = results[sample]
            lines.append(f"| {sample} | {result['seed']} | {fixed(result['weights_dnl'], 3)} | "
                         f"{fixed(result['dnl_on'], 3)} / {fixed(result['dnl_off'], 3)} | "
                         f"{fixed(result['inl_on'], 3)} / {fixed(result['inl_off'], 3)} | "
                         f"{result['missing_on']} / {result['missing_off']} | {fixed(result['sndr'], 2)} | "
                         f"{fixed(result['sndr_loss'], 2)} |")
        lines.append("")

    if outcome["failures"]:
        lines += ["## Failures", ""]
        lines += [f"- {failure}" for failure in outcome["failures"]]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--output", type=Path, default=ROOT / "sweep/mismatch.md")
    parser.add_argument("--skip-bench", action="store_true",
                        help="convert with the bench runs already in build/mismatch")
    args = parser.parse_args(argv)
    if args.samples < 1:
        parser.error("at least one sample is needed")

    command = shlex.join(["python3", "sweep/mismatch.py", *(argv if argv is not None else sys.argv[1:])])
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    began = time.monotonic()
    outcome = mismatch(RUNS, args.samples, args.jobs, args.skip_bench)
    seconds = time.monotonic() - began

    args.output.write_text(report(outcome, command, started, seconds, args.skip_bench) + "\n")
    for failure in outcome["failures"]:
        print(f"mismatch: failed: {failure}", file=sys.stderr)
    table = outcome.get("statistics")
    if table:
        print(f"mismatch: 95th-percentile |DNL|max {table['dnl_on']['p95']:.3f} LSB, "
              f"median SNDR {table['sndr']['median']:.2f} dB, worst {table['sndr']['worst']:.2f} dB")
    print(f"mismatch: {seconds / 60:.1f} minutes, results in {args.output}")
    return 1 if outcome["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
