"""Table of the block benches at the crossing corners, from the runs of make crossings."""

import argparse
import csv
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
JUDGED = re.compile(r"row (\w+), (met|missed)( on the [\w ]+)?: (\S+)(?: (\S+))? \((at (?:least|most) [^)]*)\) at (\S+)((?: \w+=\S+)*)")
UNMEASURED = re.compile(r"row (\w+), not measured: (.*)")


class CollectError(Exception):
    pass


def number(text, where):
    if not NUMBER.fullmatch(text.strip()):
        raise CollectError(f"{where}: {text!r} is not a number")
    return float(text)


def load_config(path, seen=None):
    """Rows and corners of a configuration and of every file that it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return [], []
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CollectError(f"{path}: {error}") from error
    rows = list(data.get("spec", []))
    corners = list(data.get("corner", []))
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        more_rows, more_corners = load_config(included, seen)
        rows += more_rows
        corners += more_corners
    return rows, corners


def bench_rows(rows, bench):
    # rows with mismatch samples are not judged in a nominal run
    return [row for row in rows if row["figure"].split(".")[0] == bench and not row.get("samples")]


def held_at(row):
    where = ", ".join(row["corners"]) + " only" if "corners" in row else "every corner"
    return f"{where} (stretch)" if row.get("stretch") else where


def read_run(folder, bench, corner, rows):
    """One result per row of the bench, or a CollectError naming what is missing or garbled."""
    try:
        log = (folder / "sim.log").read_text()
        status = (folder / "status").read_text().strip()
    except OSError as error:
        raise CollectError(f"{bench} at {corner}: {error}") from error
    if status not in ("0", "1"):
        raise CollectError(f"{bench} at {corner}: signoff sim exited with {status!r}")

    judged = {}
    unmeasured = {}
    for line in log.splitlines():
        if not line.startswith("row "):
            continue
        if match := JUDGED.fullmatch(line):
            name, verdict, netlist, value, unit, limit, where, conditions = match.groups()
            if where != corner:
                raise CollectError(f"{bench} at {corner}: row {name} was judged at {where}")
            judged[name] = (verdict + (netlist or ""), number(value, f"{bench} at {corner}, row {name}"), limit)
        elif match := UNMEASURED.fullmatch(line):
            unmeasured[match.group(1)] = match.group(2)
        else:
            raise CollectError(f"{bench} at {corner}: unread line {line!r}")

    try:
        with open(folder / "values.csv", newline="") as handle:
            table = list(csv.DictReader(handle))
    except OSError as error:
        raise CollectError(f"{bench} at {corner}: {error}") from error
    values = {}
    for entry in table:
        if None in entry.values() or None in entry or (entry.get("where") or "").split(" ")[0] != corner:
            raise CollectError(f"{bench} at {corner}: garbled values.csv line {entry}")
        values[entry["row"]] = (number(entry["value"], f"{bench} at {corner}, values.csv"), entry["unit"])

    results = []
    problems = []
    # the reasons name signoff's run folder, which the next corner empties, so they
    # are pointed at the copy that make crossings keeps
    reasons = {}
    for row in rows:
        if row["name"] in unmeasured:
            reason = unmeasured[row["name"]].replace(f"build/signoff/crossings.sim.{bench}/spec/{bench}/{corner}", str(folder / "deck"))
            reasons.setdefault(reason, []).append(row["name"])
    for reason, names in reasons.items():
        problems.append(f"{bench} at {corner}: {', '.join(names)} not measured: {reason}")
    for row in rows:
        name = row["name"]
        if name in unmeasured:
            results.append((name, "", row.get("unit", ""), "", "not measured"))
            continue
        if name not in judged or name not in values:
            problems.append(f"{bench} at {corner}: row {name} has no figure")
            results.append((name, "", row.get("unit", ""), "", "missing"))
            continue
        verdict, printed, limit = judged[name]
        value, unit = values[name]
        if abs(value - printed) > 1e-3 * max(abs(value), abs(printed)):
            problems.append(f"{bench} at {corner}: row {name} reads {printed} in the log and {value} in values.csv")
        results.append((name, f"{value:.4g}", unit, limit, verdict))
    return results, problems


def netlists(folder):
    try:
        names = (folder / "netlists.txt").read_text().split()
    except OSError:
        return "unknown"
    cells = []
    for name in sorted(names):
        if name.endswith(".schematic.spice"):
            cells.append(name.removesuffix(".schematic.spice"))
        elif name.endswith(".spice"):
            cells.append(name.removesuffix(".spice") + " (extracted)")
    return ", ".join(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("runs", type=Path)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv)

    try:
        rows, corners = load_config(args.config)
    except CollectError as error:
        print(f"collect: {error}", file=sys.stderr)
        return 1
    known = {corner["name"]: corner for corner in corners}

    problems = []
    corner_lines = []
    for name in args.corners:
        if name not in known:
            problems.append(f"corner {name} is not in {args.config}")
            continue
        corner = known[name]
        passives = f"{corner['res']} and {corner['cap']}" if "res" in corner else "typical"
        corner_lines.append(f"| {name} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {passives} |")

    run_lines = []
    result_lines = []
    for bench in args.benches:
        expected = bench_rows(rows, bench)
        if not expected:
            problems.append(f"bench {bench} has no row in {args.config}")
        for corner in args.corners:
            folder = args.runs / bench / corner
            try:
                results, found = read_run(folder, bench, corner, expected)
            except CollectError as error:
                problems.append(str(error))
                results = [(row["name"], "", row.get("unit", ""), "", "not run") for row in expected]
            else:
                problems += found
            seconds = (folder / "seconds").read_text().strip() if (folder / "seconds").exists() else ""
            run_lines.append(f"| {bench} | {corner} | {seconds} | {netlists(folder)} |")
            held = {row["name"]: held_at(row) for row in expected}
            for name, value, unit, limit, verdict in results:
                result_lines.append(f"| {bench} | {corner} | {name} | {value} | {unit} | {limit} | {verdict} | {held[name]} |")

    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    text = [
        "# Block benches at the crossing corners",
        "",
        f"This file is generated by `make crossings` ({stamp}). Every bench was run once at every corner by "
        f"`signoff sim {args.config} BENCH --corner CORNER --samples 0`. signoff judges every row of a bench at "
        "whatever corner it is run, so a row that the sign-off holds at fewer corners is marked so in the last column.",
        "",
        "| Corner | Process | Supply | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
        *corner_lines,
        "",
        "| Bench | Corner | Run time (s) | Netlists |",
        "|---|---|---|---|",
        *run_lines,
        "",
        "| Bench | Corner | Row | Figure | Unit | Limit | Status | Held at |",
        "|---|---|---|---|---|---|---|---|",
        *result_lines,
        "",
    ]
    if problems:
        text += ["Figures that are missing or could not be read:", "", *[f"- {problem}" for problem in problems], ""]
    args.output.write_text("\n".join(text))

    for problem in problems:
        print(f"collect: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
