"""Run a plain deck as a command bench, with its device probes found in the drawn blocks.

usage: python3 benches/probes.py DECK

An extracted block keeps its nets' names but not its devices' names, and a device drawn as
fingers becomes several. Each probe of a schematic device, @m.PATH.xmN.MODEL[PARAM] or a noise
contribution onoise_total.m.PATH.xmN.MODEL, is therefore replaced by the same quantity of the
devices in the netlist that sit on the schematic device's nets.
"""

import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import ERROR, LEVELS, ROOT, BenchError, Corner, kit_cells, without_includes  # noqa: E402

SCHEMATICS = ROOT / "build/netlists"
PROBE = re.compile(r"@m\.([\w.]+)\.(xm\d+)\.m(\w+)\[(\w+)\]")
NOISE = re.compile(r"onoise_total\.m\.([\w.]+)\.(xm\d+)\.m(\w+)\b")
FIGURE = re.compile(r"^\s*(\w+)\s+=\s+([-+]?[\d.]+(?:e[-+]?\d+)?)(?:\s|$)", re.M | re.I)
# parameters that add up over parallel fingers, and those read against the source terminal. The model gives
# id in the frame where the drain is the higher side, so a finger drawn the other way round adds the same
EXTENSIVE = {"gm", "gds", "gmbs", "id", "cgg"}
ORIENTED = {"vds", "vgs", "vbs"}


class Device:
    def __init__(self, name, nets, model, width):
        self.name, self.nets, self.model, self.width = name, nets, model, width


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subcircuits(text):
    """Each .subckt's ports, device lines and instance lines, by name."""
    cells = {}
    for found in re.finditer(r"^\.subckt\s+(\S+)([^\n]*)\n(.*?)^\.ends\b", joined(text), re.I | re.M | re.S):
        ports = [token for token in found[2].split() if "=" not in token]
        cells[found[1].lower()] = (ports, [line.split() for line in found[3].split("\n")
                                           if line.strip() and line.strip()[0].lower() == "x"])
    return cells


def width_of(tokens):
    for token in tokens:
        key, _, value = token.partition("=")
        if key.lower() == "w":
            return float(value.rstrip("u").replace("'", ""))
    raise BenchError(f"no W on {' '.join(tokens)}")


def devices(cells, cell):
    """The kit transistors of one cell, with their drain, gate, source and bulk nets."""
    found = {}
    for tokens in cells[cell][1]:
        plain = [token for token in tokens if "=" not in token]
        if len(plain) == 6 and plain[5].startswith("sky130_fd_pr__") and "fet" in plain[5]:
            found[plain[0].lower()] = Device(plain[0].lower(), [net.lower() for net in plain[1:5]],
                                             plain[5].lower(), width_of(tokens))
    return found


def cell_at(cells, path):
    """The cell that an instance path such as xcomp.xpre names."""
    names = path.lower().split(".")
    cell = None
    for depth, instance in enumerate(names):
        lines = [tokens for tokens in cells[cell][1] if tokens[0].lower() == instance]
        if len(lines) != 1:
            raise BenchError(f"no single instance {'.'.join(names[:depth + 1])}")
        cell = [token for token in lines[0] if "=" not in token][-1].lower()
        if cell not in cells:
            raise BenchError(f"{'.'.join(names[:depth + 1])} is a {cell}, which no netlist defines")
    return cell


def fingers(cells, path, device, model):
    """The netlist's devices that stand for one schematic device, each with its orientation."""
    cell = cell_at(cells, path)
    schematic = subcircuits((SCHEMATICS / f"{cell}.spice").read_text().replace("**.subckt", ".subckt")
                            .replace("**.ends", ".ends"))
    wanted = devices(schematic, cell).get(device)
    if wanted is None or wanted.model != model:
        raise BenchError(f"{cell} has no {model} named {device} in its schematic")
    drain, gate, source, bulk = wanted.nets

    def same_nets(other):
        d, g, s, b = other.nets
        return other.model == model and g == gate and b == bulk and {d, s} == {drain, source}

    matches = [(candidate, 1 if candidate.nets[0] == drain else -1)
               for candidate in devices(cells, cell).values() if same_nets(candidate)]
    # schematic devices in parallel are drawn as one set of fingers, and each takes its share
    expected = sum(other.width for other in devices(schematic, cell).values() if same_nets(other))
    width = sum(candidate.width for candidate, _ in matches)
    if not matches or abs(width - expected) > 0.01 * expected:
        raise BenchError(f"{path}.{device}: the devices on its nets in {cell} add up to W = {width:g}, "
                         f"not {expected:g}")
    return matches, wanted.width / expected


def probe(cells, found, context):
    path, device, model, parameter = found.groups()
    matches, share = fingers(cells, path, device, model)
    vector = "@m.{}.{}.m{}[{}]"
    if context == "save":
        extra = ["vds"] if parameter.lower() in ORIENTED else []
        return " ".join(vector.format(path, candidate.name, model, name)
                        for candidate, _ in matches for name in [parameter] + extra)
    if parameter.lower() in EXTENSIVE:
        total = "(" + " + ".join(vector.format(path, candidate.name, model, parameter)
                                 for candidate, _ in matches) + ")"
        return total if share == 1 else f"({share:.6g} * {total})"
    candidate, side = max(matches, key=lambda match: match[1])
    name = parameter.lower()
    if side > 0 or name not in ORIENTED:
        return vector.format(path, candidate.name, model, parameter)
    # every finger has its drain on the schematic's source, so the voltages are read against the other side
    drain_source = vector.format(path, candidate.name, model, "vds")
    if name == "vds":
        return f"(-{drain_source})"
    return f"({vector.format(path, candidate.name, model, parameter)} - {drain_source})"


def noise(cells, found):
    path, device, model = found.groups()
    matches, share = fingers(cells, path, device, model)
    terms = [f"onoise_total.m.{path}.{candidate.name}.m{model}^2" for candidate, _ in matches]
    return "sqrt(" + ("" if share == 1 else f"{share:.6g} * ") + "(" + " + ".join(terms) + "))"


def resolve(body, netlist, levels):
    """The deck's body with its device probes on the devices that the netlist has."""
    cells = subcircuits(f"{netlist}\n{levels}")
    cells[None] = ([], [line.split() for line in joined(body).split("\n") if line.strip()[:1].lower() == "x"])
    lines = []
    for line in body.split("\n"):
        context = "save" if re.match(r"\s*\.?save\b", line, re.I) else "expression"
        line = PROBE.sub(lambda found: probe(cells, found, context), line)
        lines.append(NOISE.sub(lambda found: noise(cells, found), line))
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        corner = Corner()
        source = ROOT / argv[0]
        title, body = without_includes(source).split("\n", 1)
        included = {Path(name).name for name in re.findall(r"^\s*\.include\s+\S*spice/(\S+)\s*$", source.read_text(), re.M)}
        levels = "\n".join(without_includes(path) for path in LEVELS if path.name in included)
        body = resolve(body, corner.netlist.read_text(), levels)
        deck = corner.folder / source.name
        deck.write_text(f"{title}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n{levels}\n"
                        f"{kit_cells(corner, body)}\n{body}\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=corner.folder)
        output = done.stdout + done.stderr
        (corner.folder / "run.log").write_text(output)
        if done.returncode != 0 or (problem := ERROR.search(output)):
            raise BenchError(f"ngspice failed on {source.name} "
                             f"({problem[0] if done.returncode == 0 else done.returncode}); see {corner.folder}/run.log")
    except (BenchError, OSError) as error:
        print(f"probes.py: {error}", file=sys.stderr)
        return 1
    for name, value in FIGURE.findall(output):
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
