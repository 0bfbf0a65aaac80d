import math
import re
from pathlib import Path

NAME = r"[A-Za-z_][A-Za-z0-9_.]*"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice appends the trigger and target times to a trig/targ measure
LINE = re.compile(rf"^\s*({NAME})\s*=\s*({NUMBER})(?:\s+targ\s*=\s*{NUMBER}\s+trig\s*=\s*{NUMBER})?\s*$")
NON_FINITE = re.compile(r"^\s*" + NAME + r"\s*=\s*[-+]?(nan|inf|infinity)\b", re.IGNORECASE)


class RecordError(ValueError):
    pass


def parse_record(text, expected=(), source="record"):
    """Values of the "name = number" lines of a bench record.

    Blank lines are skipped. Any other line, a non-finite number, a repeated
    name or a missing expected name raises RecordError.
    """
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        where = f"{source}:{number}"
        if NON_FINITE.match(line):
            raise RecordError(f"{where}: non-finite value: {line.strip()!r}")
        match = LINE.match(line)
        if not match:
            raise RecordError(f"{where}: not a 'name = number' line: {line.strip()!r}")
        name, value = match.group(1), float(match.group(2))
        if not math.isfinite(value):
            raise RecordError(f"{where}: non-finite value: {line.strip()!r}")
        if name in values:
            raise RecordError(f"{where}: {name} given twice")
        values[name] = value
    if not values:
        raise RecordError(f"{source}: empty record")
    missing = [name for name in expected if name not in values]
    if missing:
        raise RecordError(f"{source}: missing {', '.join(missing)}")
    return values


def read_record(path, expected=()):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error}") from error
    return parse_record(text, expected, source=str(path))
