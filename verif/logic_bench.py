"""logic_bench: sar_logic around the real-number model in Icarus, every code against the expected one."""

import json
import os
import sys
from pathlib import Path
from xml.etree import ElementTree

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from verif.expected import read_parameters  # noqa: E402

PARAMETERS = ROOT / "tests" / "cases" / "model_parameters_logic.txt"
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "model" / "sar_adc_model.sv", ROOT / "verif" / "logic_bench_top.sv"]
TOP = "logic_bench_top"
TESTS = ("random_conversions", "code_ramp", "back_to_back", "start_while_busy", "power_down", "reset_mid_conversion")


class BenchError(Exception):
    pass


def simulate(build):
    from cocotb_tools.runner import get_results, get_runner

    read_parameters(PARAMETERS)
    record = build / "records.jsonl"
    record.unlink(missing_ok=True)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel=TOP, parameters={"PARAMETERS": f'"{PARAMETERS}"'},
                     build_dir=build, build_args=["-g2012"], timescale=("1ns", "1ps"), always=True,
                     log_file=build / "build.log")
        results = runner.test(test_module="verif.test_sar_logic", hdl_toplevel=TOP, build_dir=build,
                              test_dir=build, log_file=build / "sim.log", seed=1,
                              extra_env={"LOGIC_BENCH_PARAMETERS": str(PARAMETERS),
                                         "LOGIC_BENCH_RECORD": str(record)})
        tests, failed = get_results(results)
    except (Exception, SystemExit) as error:
        raise BenchError(f"runner stopped ({error!r}), see {build}/build.log and {build}/sim.log") from None
    return results, record, tests, failed


def collect(results, record, tests, failed):
    outcome = {}
    for case in ElementTree.parse(results).getroot().iter("testcase"):
        outcome[case.get("name")] = case.find("failure") is None and case.find("error") is None
    if tests != len(TESTS) or sorted(outcome) != sorted(TESTS):
        raise BenchError(f"{results} holds tests {sorted(outcome)}, expected {sorted(TESTS)}")
    if failed != sum(not passed for passed in outcome.values()):
        raise BenchError(f"{results}: {failed} failed tests against {list(outcome.values())}")

    counts = {}
    try:
        for line in record.read_text().splitlines():
            entry = json.loads(line)
            counts[entry["test"]] = (int(entry["checked"]), int(entry["failures"]))
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{record}: {error}") from None

    # a test that failed without counting its failure (a crash or a time-out) counts once
    figures = {}
    for name in TESTS:
        if name not in counts:
            if outcome[name]:
                raise BenchError(f"{name} passed but left no counts in {record}")
            counts[name] = (0, 1)
        checked, failures = counts[name]
        if not outcome[name] and failures == 0:
            failures = 1
        figures[name] = (checked, failures)
    return figures


def main():
    build = Path(os.environ["SIGNOFF_DIR"]) / "cocotb" if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic_bench"
    build.mkdir(parents=True, exist_ok=True)
    figures = collect(*simulate(build))

    print(f"failures = {sum(failures for _, failures in figures.values())}")
    print(f"checked = {sum(checked for checked, _ in figures.values())}")
    for name, (checked, failures) in figures.items():
        print(f"{name}_checked = {checked}")
        print(f"{name}_failures = {failures}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ImportError, OSError, ValueError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        sys.exit(1)
