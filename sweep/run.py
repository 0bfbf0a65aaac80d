"""The model bench at every corner, then the real-number model on ramps and sines with each corner's parameters.

usage: python3 sweep/run.py [--corners tt ss_cold ff_hot] [--jobs 2] [--output sweep/results.md] [--skip-bench]
"""

import argparse
import json
import math
import shlex
import subprocess
import sys
import time
import types
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from analysis.linearity import linearity_from_codes  # noqa: E402
from analysis.records import RecordError, parse_record  # noqa: E402
from analysis.spectrum import analyse_distortion, analyse_sine, coherent_frequency, enob  # noqa: E402

CONFIG = "signoff/adc.toml"
BENCH = "model"
CORNERS = ["tt", "ss_cold", "ff_hot"]
RUNS = ROOT / "build/sweep"
HALF_SCALE_CODES = 512
BITS = 10

# the bench's own figures that the sweep uses or quotes
BENCH_FIGURES = ["full_scale_v", "sndr_db", "enob", "sfdr_db", "thd_db", "sndr_noise_off_db",
                 "input_frequency_khz", "input_amplitude_v", "bend_lsb", "ktc_noise_mv",
                 "comparator_noise_mv", "comparator_offset_mv", "deck_minutes"]

# ramp and sines
SAMPLES_PER_CODE = 40
OVERRUN_LSB = 8
SAMPLES = 2048
RATE = 1e6
SEED = 1
FREQUENCY_FRACTIONS = [0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5]
FREQUENCY_LEVEL_DBFS = -1.0
LEVELS_DBFS = [-40.0, -20.0, -10.0, -6.0, -3.0, -1.0, -0.5]
LEVEL_FRACTION = 0.5


class SweepError(RuntimeError):
    pass


def bench_command(corner):
    return ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--out", str((RUNS / corner).relative_to(ROOT))]


def bench_folder(runs, corner):
    return runs / corner / "spec" / BENCH / corner


def ramp(full_scale_v, samples_per_code=SAMPLES_PER_CODE, overrun_lsb=OVERRUN_LSB):
    """Rising differential ramp over the full scale and overrun_lsb past either end."""
    if not full_scale_v > 0 or samples_per_code < 1 or overrun_lsb < 1:
        raise SweepError("ramp needs a positive full scale, samples per code and overrun")
    lsb_v = full_scale_v / HALF_SCALE_CODES
    span_lsb = 2 * (HALF_SCALE_CODES + overrun_lsb)
    count = span_lsb * samples_per_code
    return (-(HALF_SCALE_CODES + overrun_lsb) + (np.arange(count) + 0.5) / samples_per_code) * lsb_v


def sine_amplitude_v(full_scale_v, level_dbfs):
    if not full_scale_v > 0 or not level_dbfs <= 0:
        raise SweepError(f"a level of {level_dbfs} dBFS of {full_scale_v} V is not a sine within the full scale")
    return full_scale_v * 10 ** (level_dbfs / 20)


def sine(cycles, amplitude_v, count=SAMPLES):
    return amplitude_v * np.sin(2 * math.pi * cycles * np.arange(count) / count)


def read_bench(runs, corner):
    """Figures, parameter file and netlists of one corner's bench run, or a SweepError with the reason."""
    folder = bench_folder(runs, corner)
    log = folder / "command.log"
    try:
        text = log.read_text()
    except OSError:
        raise SweepError(f"no bench log at {log}") from None
    if not text.strip():
        raise SweepError(f"the bench printed nothing in {log}")
    figure_lines = [line for line in text.splitlines() if " = " in line and not line.startswith(f"{BENCH}:")]
    other_lines = [line.strip() for line in text.splitlines() if line.strip() and line not in figure_lines]
    if other_lines:
        raise SweepError(f"bench printed {other_lines[-1]!r}")
    try:
        figures = parse_record("\n".join(figure_lines), expected=BENCH_FIGURES, source=str(log))
    except RecordError as error:
        raise SweepError(str(error)) from None
    parameters = folder / "model_parameters.txt"
    if not parameters.is_file():
        raise SweepError(f"no parameter file at {parameters}")
    return figures, parameters


def held_curve(figures):
    """curveK_input_v and curveK_error_lsb of the bench, in rising input order."""
    indices = sorted({int(name[5:].split("_")[0]) for name in figures
                      if name.startswith("curve") and name[5:].split("_")[0].isdigit()})
    if len(indices) < 3 or indices != list(range(len(indices))):
        raise SweepError(f"held-sample curve has points {indices}, not 0 to at least 2")
    try:
        points = [(figures[f"curve{index}_input_v"], figures[f"curve{index}_error_lsb"]) for index in indices]
    except KeyError as missing:
        raise SweepError(f"held-sample curve lacks {missing}") from None
    points.sort()
    return [point[0] for point in points], [point[1] for point in points]


def netlists(runs, corner):
    folder = runs / corner / "netlists"
    if not folder.is_dir():
        return "unknown"
    cells = []
    for path in sorted(folder.glob("*.spice")):
        if path.name.endswith(".schematic.spice"):
            cells.append(path.name.removesuffix(".schematic.spice"))
        else:
            cells.append(path.name.removesuffix(".spice") + " (extracted)")
    return ", ".join(cells)


def measure_place(runs, label):
    """An emptied folder for the conversions of one parameter file, as model_blocks.convert takes it."""
    folder = runs / "measure" / label
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    return types.SimpleNamespace(folder=folder, minutes={})


def run_bench(corner, runs):
    """Runs the model bench through signoff and keeps its output beside the run folder, which signoff empties."""
    return run_signoff(bench_command(corner), runs, corner=corner)


def run_signoff(command, runs, **label):
    """Runs one signoff command, keeps its output in runs under the label's value and records how it went."""
    (name,) = label.values()
    record = {**label, "command": shlex.join(command),
              "started": datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}
    began = time.monotonic()
    log = runs / f"{name}.signoff.log"
    with log.open("w") as handle:
        try:
            done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
            record["exit"] = done.returncode
        except OSError as error:
            record["exit"] = None
            record["error"] = str(error)
    record["minutes"] = (time.monotonic() - began) / 60
    (runs / f"{name}.bench.json").write_text(json.dumps(record, indent=1) + "\n")
    return record


def signoff_rows(runs, corner):
    """The rows that signoff judged in the bench run, as it printed them."""
    try:
        lines = (runs / f"{corner}.signoff.log").read_text().splitlines()
    except OSError:
        return []
    return [line.strip() for line in lines if line.startswith("row ")]


def linearity_record(codes):
    result = linearity_from_codes(codes, bits=BITS)
    return {"dnl_max": result.dnl_max, "inl_max": result.inl_max, "missing_codes": result.missing_codes,
            "order_errors": result.order_errors, "dnl": result.dnl.tolist(), "inl": result.inl.tolist()}


def sine_record(codes, cycles, amplitude_v, level_dbfs):
    spectrum = analyse_sine(codes, cycles)
    distortion = analyse_distortion(codes, cycles)
    return {"frequency_khz": cycles * RATE / SAMPLES / 1e3, "cycles": cycles, "level_dbfs": level_dbfs,
            "amplitude_v": amplitude_v, "sndr_db": spectrum.sndr_db, "enob": enob(spectrum.sndr_db),
            "sfdr_db": distortion.sfdr_db, "thd_db": distortion.thd_db}


def measure(corner, runs, figures, parameters):
    """Ramps and sines through sar_logic and the model with this corner's parameters."""
    from converter import BenchError
    from model_blocks import convert

    place = measure_place(runs, corner)
    folder = place.folder
    full_scale_v = figures["full_scale_v"]
    began = time.monotonic()
    result = {"corner": corner, "full_scale_v": full_scale_v, "seed": SEED}

    try:
        # the bench's own sine must give the bench's own codes, or this is not the bench's model
        own = bench_folder(runs, corner)
        inputs = np.loadtxt(own / "sine_inputs.txt", ndmin=1)
        expected = np.loadtxt(own / "sine_codes.txt", ndmin=1, dtype=int)
        if not np.array_equal(convert(place, "bench_sine", parameters, inputs, True, SEED), expected):
            raise SweepError(f"the bench's sine converts to other codes here than in {own}")

        stimulus = ramp(full_scale_v)
        result["ramp_samples"] = len(stimulus)
        result["ramp_noise_on"] = linearity_record(convert(place, "ramp_noise_on", parameters, stimulus, True, SEED))
        result["ramp_noise_off"] = linearity_record(convert(place, "ramp_noise_off", parameters, stimulus, False))

        result["frequency"] = []
        for fraction in FREQUENCY_FRACTIONS:
            _, cycles = coherent_frequency(SAMPLES, RATE, fraction)
            amplitude = sine_amplitude_v(full_scale_v, FREQUENCY_LEVEL_DBFS)
            codes = convert(place, f"sine_{cycles}", parameters, sine(cycles, amplitude), True, SEED)
            result["frequency"].append(sine_record(codes, cycles, amplitude, FREQUENCY_LEVEL_DBFS))

        result["level"] = []
        _, cycles = coherent_frequency(SAMPLES, RATE, LEVEL_FRACTION)
        for level in LEVELS_DBFS:
            amplitude = sine_amplitude_v(full_scale_v, level)
            codes = convert(place, f"sine_{cycles}_{-level:g}dbfs", parameters, sine(cycles, amplitude), True, SEED)
            result["level"].append(sine_record(codes, cycles, amplitude, level))
    except (BenchError, OSError, ValueError) as error:
        raise SweepError(f"model run: {error}") from None

    result["minutes"] = (time.monotonic() - began) / 60
    (folder / "figures.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def sweep_corner(corner, runs, skip_bench):
    outcome = {"corner": corner}
    try:
        if skip_bench:
            outcome["bench"] = json.loads((runs / f"{corner}.bench.json").read_text())
        else:
            outcome["bench"] = run_bench(corner, runs)
    except (OSError, ValueError) as error:
        outcome["failed"] = f"no record of the bench run: {error}"
        return outcome
    bench = outcome["bench"]
    outcome["rows"] = signoff_rows(runs, corner)
    outcome["netlists"] = netlists(runs, corner)
    try:
        if bench.get("exit") not in (0, 1):
            raise SweepError(bench.get("error") or f"signoff exited with {bench.get('exit')}")
        outcome["figures"], parameters = read_bench(runs, corner)
        outcome["measured"] = measure(corner, runs, outcome["figures"], parameters)
    except SweepError as error:
        outcome["failed"] = str(error)
        unmeasured = [row.split("not measured: ", 1)[1] for row in outcome["rows"] if "not measured: " in row]
        if unmeasured:
            outcome["failed"] += f" (signoff: {unmeasured[0]})"
    return outcome


def number(value, digits=4):
    return f"{value:.{digits}g}"


def run_line(outcome):
    bench = outcome.get("bench", {})
    figures = outcome.get("figures")
    text = (f"Run: {outcome['corner']}, bench started {bench.get('started', 'unknown')}, "
            f"`{bench.get('command', shlex.join(bench_command(outcome['corner'])))}`")
    if figures:
        text += (f", bench figures full_scale_v = {number(figures['full_scale_v'], 6)} V and "
                 f"sndr_db = {number(figures['sndr_db'])} dB")
    return text + "."


def report(outcomes, command, started, seconds, skip_bench=False):
    lines = [
        f"Generated by `sweep/run.py` (`{command}`, run by `make sweep`); edit the script, not this file.",
        "",
        "# Model sweep",
        "",
        "The real-number model (`model/sar_adc_model.sv`) converts through `rtl/sar_logic.sv` with the "
        "parameters that the `model` bench draws from block simulations at each corner. Those simulations use "
        "the schematics of every block but the array, which is the extracted netlist of its drawing. Each corner's "
        "parameter file then drives the model on a fine ramp and on coherent sines of "
        f"{SAMPLES} samples at {RATE / 1e6:g} MS/s, with the noise of the sampling capacitors and the comparator "
        f"drawn from seed {SEED}. Before either, the bench's own sine is converted again and must give exactly "
        "the bench's codes.",
        "",
        f"The sweep was started on {started} and took {seconds / 60:.1f} minutes of wall time, with at most two "
        "corners at once" + (", converting with bench runs made before it." if skip_bench else "."),
        "",
        "## Bench runs",
        "",
        "| Corner | Command | Started | signoff exit | Bench minutes | Model minutes | Status | sndr_db | enob | "
        "sfdr_db | thd_db | full_scale_v (V) |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for outcome in outcomes:
        bench = outcome.get("bench", {})
        figures = outcome.get("figures")
        status = f"failed: {outcome['failed']}" if "failed" in outcome else "measured"
        minutes = number(bench["minutes"], 3) if "minutes" in bench else ""
        model_minutes = number(outcome["measured"]["minutes"], 3) if "measured" in outcome else ""
        values = ([number(figures[name]) for name in ("sndr_db", "enob", "sfdr_db", "thd_db")]
                  + [number(figures["full_scale_v"], 6)]) if figures else [""] * 5
        lines.append(f"| {outcome['corner']} | `{bench.get('command', '')}` | {bench.get('started', '')} | "
                     f"{bench.get('exit', '')} | {minutes} | {model_minutes} | {status.replace('|', '/')} | "
                     + " | ".join(values) + " |")
    lines.append("")
    for outcome in outcomes:
        lines += [f"Netlists at {outcome['corner']}: {outcome.get('netlists', 'unknown')}.", ""]
        lines += [f"- signoff at {outcome['corner']}: {row}" for row in outcome.get("rows", [])]
        lines.append("")

    measured = [outcome for outcome in outcomes if "measured" in outcome]
    lines += [
        "## Summary",
        "",
        "| Corner | Bench SNDR (dB) | Least SNDR over frequency (dB) | max abs DNL, noise off / on (LSB) | "
        "max abs INL, noise off / on (LSB) | Missing codes, noise off / on |",
        "|---|---|---|---|---|---|",
    ]
    for outcome in measured:
        result = outcome["measured"]
        quiet, noisy = result["ramp_noise_off"], result["ramp_noise_on"]
        least = min(entry["sndr_db"] for entry in result["frequency"])
        lines.append(f"| {outcome['corner']} | {outcome['figures']['sndr_db']:.2f} | {least:.2f} | "
                     f"{quiet['dnl_max']:.3f} / {noisy['dnl_max']:.3f} | {quiet['inl_max']:.3f} / "
                     f"{noisy['inl_max']:.3f} | {quiet['missing_codes']} / {noisy['missing_codes']} |")
    for outcome in outcomes:
        if "failed" in outcome:
            lines.append(f"| {outcome['corner']} | failed | | | | |")
    lines += [
        "",
        "## Linearity",
        "",
        f"A ramp of {SAMPLES_PER_CODE} samples a code runs {OVERRUN_LSB} LSB past either end of the full scale "
        "that the bench measured. DNL and end-point INL come from the histogram of its codes, and a code that "
        "comes out of order counts as an order error. The histogram resolves 1/"
        f"{SAMPLES_PER_CODE} LSB, and with noise on its DNL also holds the scatter of each code's count.",
        "",
    ]
    for outcome in measured:
        result = outcome["measured"]
        lines += [run_line(outcome), "",
                  "| Noise | Samples | max abs DNL (LSB) | max abs INL (LSB) | Missing codes | Order errors |",
                  "|---|---|---|---|---|---|"]
        for key, label in (("ramp_noise_on", "on"), ("ramp_noise_off", "off")):
            entry = result[key]
            lines.append(f"| {label} | {result['ramp_samples']} | {number(entry['dnl_max'], 3)} | "
                         f"{number(entry['inl_max'], 3)} | {entry['missing_codes']} | {entry['order_errors']} |")
        lines.append("")

    lines += [
        "## Input frequency",
        "",
        f"Sines at {FREQUENCY_LEVEL_DBFS:g} dBFS of the bench's full scale, noise on. The model holds the input "
        "as it stands when tracking begins and has no bandwidth of its own, so frequency moves these figures only "
        "through the codes that the record visits.",
        "",
    ]
    for outcome in measured:
        lines += [run_line(outcome), "",
                  "| Frequency (kHz) | Cycles | SNDR (dB) | ENOB (bits) | SFDR (dBc) | THD (dBc) |",
                  "|---|---|---|---|---|---|"]
        for entry in outcome["measured"]["frequency"]:
            lines.append(f"| {entry['frequency_khz']:.2f} | {entry['cycles']} | {entry['sndr_db']:.2f} | "
                         f"{entry['enob']:.2f} | {entry['sfdr_db']:.2f} | {entry['thd_db']:.2f} |")
        lines.append("")

    lines += [
        "## Input level",
        "",
        "Sines near Nyquist, noise on, at levels in dBFS of the bench's full scale. Outside the inputs of the "
        "held-sample curve that the bench measured, the model holds the curve at its end values, so a sine whose "
        "peaks reach past either end is marked in the last column.",
        "",
    ]
    for outcome in measured:
        inputs, _ = held_curve(outcome["figures"])
        lines += [run_line(outcome) + f" Held-sample curve from {inputs[0]:g} V to {inputs[-1]:g} V.", "",
                  "| Level (dBFS) | Amplitude (mV) | SNDR (dB) | ENOB (bits) | SFDR (dBc) | THD (dBc) | "
                  "Peaks on the curve |",
                  "|---|---|---|---|---|---|---|"]
        for entry in outcome["measured"]["level"]:
            inside = "yes" if inputs[0] <= -entry["amplitude_v"] and entry["amplitude_v"] <= inputs[-1] else "no"
            lines.append(f"| {entry['level_dbfs']:g} | {entry['amplitude_v'] * 1e3:.2f} | {entry['sndr_db']:.2f} | "
                         f"{entry['enob']:.2f} | {entry['sfdr_db']:.2f} | {entry['thd_db']:.2f} | {inside} |")
        lines.append("")

    failed = [outcome for outcome in outcomes if "failed" in outcome]
    if failed:
        lines += ["## Failed corners", ""]
        lines += [f"- {outcome['corner']}: {outcome['failed']}" for outcome in failed]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    parser.add_argument("--jobs", type=int, default=2, choices=[1, 2])
    parser.add_argument("--output", type=Path, default=ROOT / "sweep/results.md")
    parser.add_argument("--skip-bench", action="store_true",
                        help="convert with the bench runs already in build/sweep")
    args = parser.parse_args(argv)

    command = shlex.join(["python3", "sweep/run.py", *(argv if argv is not None else sys.argv[1:])])
    started = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    began = time.monotonic()
    RUNS.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        outcomes = list(pool.map(lambda corner: sweep_corner(corner, RUNS, args.skip_bench), args.corners))
    seconds = time.monotonic() - began

    args.output.write_text(report(outcomes, command, started, seconds, args.skip_bench) + "\n")
    for outcome in outcomes:
        if "failed" in outcome:
            print(f"sweep: {outcome['corner']} failed: {outcome['failed']}", file=sys.stderr)
        else:
            print(f"sweep: {outcome['corner']}: bench sndr_db {outcome['figures']['sndr_db']:.4g} dB")
    print(f"sweep: {seconds / 60:.1f} minutes, results in {args.output}")
    return 1 if any("failed" in outcome for outcome in outcomes) else 0


if __name__ == "__main__":
    sys.exit(main())
