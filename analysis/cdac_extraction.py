import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .linearity import linearity_from_weights
from .mscdac import GRID_UM, MIM_EDGE_UM, MIM_FF_PER_UM2, MIM_MIN_UM, bit_layout, mim_ff
from .records import RecordError, read_record

MIM = "sky130_fd_pr__cap_mim_m3_1"
SIDES = ("p", "n")
BITS = 10
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkgt])?$", re.IGNORECASE)
GROUNDS = ("0", "vss", "untied_substrate")


class ExtractionError(ValueError):
    pass


def parse_value(text, where):
    match = VALUE.match(text)
    if not match:
        raise ExtractionError(f"{where}: not a value: {text!r}")
    value = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if not math.isfinite(value):
        raise ExtractionError(f"{where}: non-finite value: {text!r}")
    return value


@dataclass
class Extraction:
    """Flat extracted array: MIMs as (name, top, bottom, w, l), wiring as {(net, net): farad}."""

    ports: list
    mims: list
    wiring: dict

    def nets(self):
        names = set(self.ports)
        for _, top, bottom, _, _ in self.mims:
            names.update((top, bottom))
        for pair in self.wiring:
            names.update(pair)
        return names

    def coupling(self, first, second):
        return self.wiring.get(tuple(sorted((first, second))), 0.0)


def parse_extracted(text, source="extracted netlist"):
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise ExtractionError(f"{source}:{number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))

    ports = None
    ended = False
    mims = []
    wiring = {}
    for number, line in lines:
        where = f"{source}:{number}"
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if ended:
            raise ExtractionError(f"{where}: line after .ends: {line.strip()!r}")
        if head == ".subckt":
            if ports is not None or len(words) < 3:
                raise ExtractionError(f"{where}: bad or repeated .subckt line")
            ports = words[2:]
        elif head == ".ends":
            ended = True
        elif ports is None:
            raise ExtractionError(f"{where}: element before .subckt: {line.strip()!r}")
        elif head.startswith("x"):
            if len(words) != 6 or words[3] != MIM:
                raise ExtractionError(f"{where}: not a {MIM} instance: {line.strip()!r}")
            sizes = {}
            for word in words[4:]:
                key, _, value = word.partition("=")
                sizes[key.lower()] = parse_value(value, where)
            if set(sizes) != {"w", "l"}:
                raise ExtractionError(f"{where}: a MIM needs w and l: {line.strip()!r}")
            mims.append((words[0], words[1], words[2], sizes["w"], sizes["l"]))
        elif head.startswith("c"):
            if len(words) != 4:
                raise ExtractionError(f"{where}: bad capacitor line: {line.strip()!r}")
            value = parse_value(words[3], where)
            if value < 0:
                raise ExtractionError(f"{where}: negative capacitor: {line.strip()!r}")
            if words[1] != words[2]:
                pair = tuple(sorted(words[1:3]))
                wiring[pair] = wiring.get(pair, 0.0) + value
        elif head.startswith("r"):
            # the substrate tie and its float guard are all that a "c" extraction holds
            if len(words) != 4 or "untied_substrate" not in words[1:3]:
                raise ExtractionError(f"{where}: unexpected resistor: {line.strip()!r}")
            parse_value(words[3], where)
        else:
            raise ExtractionError(f"{where}: unexpected line: {line.strip()!r}")
    if ports is None or not ended:
        raise ExtractionError(f"{source}: no complete .subckt")
    if not mims:
        raise ExtractionError(f"{source}: no MIM capacitors")
    return Extraction(ports, mims, wiring)


def read_extracted(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ExtractionError(f"{path}: {error}") from error
    return parse_extracted(text, source=str(path))


def node_names(side, sections=4):
    return [f"top_{side}"] + [f"{side}_section{index}" for index in range(1, sections)]


def bottom_net(side, bit):
    return f"bot_{side}[{bit}]"


# conversion from coupling to LSB

def lsb_per_ff(arrangement):
    """LSB of one side's weights a fF of coupling onto each node, top plate first.

    The array is the arrangement's, with its sized bridges and its estimated
    section-node parasitics, so the figures hold for a first cut only.
    """
    sections = tuple(len(section["bits"]) for section in arrangement["sections"])
    unit_ff = arrangement["unit"]["c_ff"]
    count = len(sections)
    bridges = [bridge["sized_units"] for bridge in arrangement["bridges"]]
    parasitics = [value / unit_ff for value in arrangement["parasitic_estimate"]["per_section_ff"]]
    termination = arrangement["termination"]["units"]
    matrix = np.zeros((count, count))
    for section, _, units in bit_layout(sections):
        matrix[section, section] += units
    for index, bridge in enumerate(bridges):
        matrix[index, index] += bridge
        matrix[index + 1, index + 1] += bridge
        matrix[index, index + 1] -= bridge
        matrix[index + 1, index] -= bridge
    matrix[count - 1, count - 1] += termination
    matrix[np.arange(count), np.arange(count)] += parasitics
    response = np.linalg.inv(matrix)[0]
    lsb_node = bit_layout(sections)[-1][0]
    return [float(response[node] / (unit_ff * response[lsb_node])) for node in range(count)]


def coupling_table(extraction, conversion, bits=BITS):
    """(bottom net, node, fF, LSB) for every bottom-plate net against every node of both sides."""
    rows = []
    for side in SIDES:
        for bit in range(bits - 1, -1, -1):
            net = bottom_net(side, bit)
            for other in SIDES:
                for index, node in enumerate(node_names(other, len(conversion))):
                    farad = extraction.coupling(net, node)
                    rows.append((net, node, farad * 1e15, farad * 1e15 * conversion[index]))
    return rows


def own_node(arrangement, side, bit):
    for section in arrangement["sections"]:
        if any(entry["bit"] == bit for entry in section["bits"]):
            return node_names(side, len(arrangement["sections"]))[section["section"]]
    raise ExtractionError(f"bit {bit} is in no section")


# charge solve of the extracted array at nominal MIM

def bridge_pairs(sections=4):
    return [[(node_names(side, sections)[index], node_names(side, sections)[index + 1]) for side in SIDES]
            for index in range(sections - 1)]


def weights(extraction, bridges_ff=None, bits=BITS, sections=4):
    """Signed differential weight of each bit in volts per volt of bottom-plate swing.

    Bit k drives bot_p[k] up and bot_n[k] down by one, and its weight is the
    step of top_p - top_n. bridges_ff replaces the MIM of each bridge (both
    sides) by a value in fF; wiring stays as extracted.
    """
    floating = [node for side in SIDES for node in node_names(side, sections)]
    known = extraction.nets()
    missing = [node for node in floating if node not in known]
    missing += [bottom_net(side, bit) for side in SIDES for bit in range(bits) if bottom_net(side, bit) not in known]
    if missing:
        raise ExtractionError(f"nets missing from the extraction: {', '.join(missing)}")
    replaced = {}
    if bridges_ff is not None:
        for value, pairs in zip(bridges_ff, bridge_pairs(sections)):
            for pair in pairs:
                replaced[tuple(sorted(pair))] = value * 1e-15

    drives = {bottom_net(side, bit): (bit, 1.0 if side == "p" else -1.0)
              for side in SIDES for bit in range(bits)}
    index = {node: position for position, node in enumerate(floating)}
    matrix = np.zeros((len(floating), len(floating)))
    source = np.zeros((len(floating), bits))
    seen = set()

    def add(first, second, farad):
        for a, b in ((first, second), (second, first)):
            if a in index:
                matrix[index[a], index[a]] += farad
                if b in index:
                    matrix[index[a], index[b]] -= farad
                elif b in drives:
                    bit, sign = drives[b]
                    source[index[a], bit] += sign * farad

    for name, top, bottom, w, l in extraction.mims:
        pair = tuple(sorted((top, bottom)))
        if pair in replaced:
            if pair not in seen:
                add(top, bottom, replaced[pair])
            seen.add(pair)
            continue
        add(top, bottom, mim_ff(w, l) * 1e-15)
    if replaced and seen != set(replaced):
        raise ExtractionError("a bridge to replace is not in the extraction")
    for (first, second), farad in extraction.wiring.items():
        add(first, second, farad)

    voltages = np.linalg.solve(matrix, source)
    return voltages[index["top_p"]] - voltages[index["top_n"]]


def dnl_max(signed_weights):
    return linearity_from_weights(np.asarray(signed_weights)).dnl_max


def drawn_bridges_ff(extraction, sections=4):
    values = []
    for pairs in bridge_pairs(sections):
        found = [mim_ff(w, l) for _, top, bottom, w, l in extraction.mims
                 if tuple(sorted((top, bottom))) in {tuple(sorted(pair)) for pair in pairs}]
        if len(found) != len(SIDES):
            raise ExtractionError(f"expected one bridge a side between {pairs[0][0]} and {pairs[0][1]}")
        values.append(sum(found) / len(found))
    return values


def carry_error(signed_weights, bit):
    """Width of the code where bit turns on and the bits below turn off, less one LSB."""
    return signed_weights[bit] - np.sum(signed_weights[:bit]) - signed_weights[0]


def resize_bridges(extraction, arrangement, iterations=40):
    """Bridge values in fF that null the carry error at each section's lowest bit.

    The bridge behind a section sets only the ratio of that section and the
    ones after it to the section before, so the bridges are solved one at a
    time from the last, each by the secant method.
    """
    sections = arrangement["sections"]
    count = len(sections)
    bridges = drawn_bridges_ff(extraction, count)
    for index in range(count - 2, -1, -1):
        lowest = min(entry["bit"] for entry in sections[index]["bits"])

        def error(value):
            trial = list(bridges)
            trial[index] = value
            return carry_error(weights(extraction, trial, sections=count), lowest)

        previous, current = bridges[index], bridges[index] * 1.02
        error_previous, error_current = error(previous), error(current)
        for _ in range(iterations):
            if error_current == error_previous:
                break
            following = current - error_current * (current - previous) / (error_current - error_previous)
            previous, error_previous = current, error_current
            current, error_current = following, error(following)
            if abs(current - previous) < 1e-6:
                break
        else:
            raise ExtractionError(f"bridge {index + 1} did not converge")
        bridges[index] = current
    return bridges


def refine_bridges(extraction, bridges, sections=4, step_ff=0.5, iterations=300):
    """Nelder-Mead on |DNL|max from a starting set of bridge values in fF.

    The carry solve leaves the ratio errors inside a section (a unit beside a
    tab couples more to its node) to the codes around the carries, so the
    bridges are moved on the worst code itself.
    """
    def cost(values):
        return dnl_max(weights(extraction, list(values), sections=sections))

    start = np.asarray(bridges, dtype=float)
    simplex = [start] + [start + step_ff * np.eye(len(start))[index] for index in range(len(start))]
    costs = [cost(point) for point in simplex]
    for _ in range(iterations):
        order = np.argsort(costs)
        simplex = [simplex[index] for index in order]
        costs = [costs[index] for index in order]
        if np.max(np.abs(simplex[-1] - simplex[0])) < 1e-3:
            break
        centre = np.mean(simplex[:-1], axis=0)
        reflected = centre + (centre - simplex[-1])
        reflected_cost = cost(reflected)
        if reflected_cost < costs[0]:
            expanded = centre + 2.0 * (centre - simplex[-1])
            expanded_cost = cost(expanded)
            if expanded_cost < reflected_cost:
                simplex[-1], costs[-1] = expanded, expanded_cost
            else:
                simplex[-1], costs[-1] = reflected, reflected_cost
        elif reflected_cost < costs[-2]:
            simplex[-1], costs[-1] = reflected, reflected_cost
        else:
            contracted = centre + 0.5 * (simplex[-1] - centre)
            contracted_cost = cost(contracted)
            if contracted_cost < costs[-1]:
                simplex[-1], costs[-1] = contracted, contracted_cost
            else:
                simplex = [simplex[0]] + [simplex[0] + 0.5 * (point - simplex[0]) for point in simplex[1:]]
                costs = [costs[0]] + [cost(point) for point in simplex[1:]]
    best = int(np.argmin(costs))
    return [float(value) for value in simplex[best]]


def drawn_lengths(extraction, bridges, width, sections=4):
    """Lengths on the grid, the rounding of each bridge taken up or down for the lower |DNL|max."""
    best = None
    for choice in range(2 ** len(bridges)):
        lengths = []
        for index, value in enumerate(bridges):
            exact = value / (MIM_FF_PER_UM2 * (width + MIM_EDGE_UM)) - MIM_EDGE_UM
            step = math.floor(exact / GRID_UM) + ((choice >> index) & 1)
            lengths.append(round(step * GRID_UM, 3))
        if min(lengths) < MIM_MIN_UM:
            raise ExtractionError("a bridge is below the minimum length")
        figure = dnl_max(weights(extraction, [mim_ff(width, length) for length in lengths], sections=sections))
        if best is None or figure < best[0]:
            best = (figure, lengths)
    return best[1]


def section_figures(extraction, arrangement):
    """Wiring capacitance on each section node, in fF, sorted by what it couples to."""
    count = len(arrangement["sections"])
    figures = []
    for side in SIDES:
        nodes = node_names(side, count)
        for index in range(1, count):
            node = nodes[index]
            own = {bottom_net(side, entry["bit"]) for entry in arrangement["sections"][index]["bits"]}
            totals = {"ground": 0.0, "own_bits": 0.0, "other_bits": 0.0, "other_nodes": 0.0}
            for pair, farad in extraction.wiring.items():
                if node not in pair:
                    continue
                other = pair[1] if pair[0] == node else pair[0]
                if other in GROUNDS:
                    key = "ground"
                elif other in own:
                    key = "own_bits"
                elif other.startswith("bot_"):
                    key = "other_bits"
                else:
                    key = "other_nodes"
                totals[key] += farad * 1e15
            figures.append({"node": node, **{key: round(value, 4) for key, value in totals.items()},
                            "total_ff": round(sum(totals.values()), 4)})
    return figures


# command line

def print_coupling(extraction, arrangement, out=None):
    out = out or sys.stdout
    conversion = lsb_per_ff(arrangement)
    print("coupling from each bottom-plate net, fF and LSB of one side "
          f"({', '.join(f'{value:.3f} LSB/fF' for value in conversion)} on top plate and section nodes)", file=out)
    nodes = [node for side in SIDES for node in node_names(side, len(conversion))]
    print(f"{'net':10s}" + "".join(f"{node:>20s}" for node in nodes), file=out)
    rows = coupling_table(extraction, conversion)
    worst = None
    for start in range(0, len(rows), len(nodes)):
        chunk = rows[start:start + len(nodes)]
        net = chunk[0][0]
        side = net[4]
        bit = int(net[6:-1])
        own = own_node(arrangement, side, bit)
        cells = []
        for _, node, femto, lsb in chunk:
            mark = "*" if node == own else " "
            cells.append(f"{femto:9.3f} {lsb:8.4f}{mark} ")
            if node != own and (worst is None or lsb > worst[3]):
                worst = (net, node, femto, lsb)
        print(f"{net:10s}" + "".join(f"{cell:>20s}" for cell in cells), file=out)
    print("* a bit's own node, where the coupling only scales that bit", file=out)
    if worst:
        print(f"worst foreign coupling: {worst[0]} to {worst[1]}, {worst[2]:.3f} fF, {worst[3]:.4f} LSB", file=out)


def write_bridges(extraction, arrangement, output, extracted_name):
    count = len(arrangement["sections"])
    width = arrangement["unit"]["w_um"]
    drawn = drawn_bridges_ff(extraction, count)
    before = weights(extraction, sections=count)
    resized = [float(value) for value in resize_bridges(extraction, arrangement)]
    refined = refine_bridges(extraction, resized, count)

    # the refinement can stall on a flat run of missing codes, where the resized bridges may be
    # worse than the drawn ones, so each set is rounded to the grid and the lowest |DNL|max is written
    best = None
    failure = None
    for candidate in (refined, resized, drawn):
        try:
            lengths = drawn_lengths(extraction, candidate, width, count)
        except ExtractionError as error:
            failure = failure or error
            continue
        figure = dnl_max(weights(extraction, [mim_ff(width, length) for length in lengths], sections=count))
        if best is None or figure < best[0]:
            best = (figure, candidate, lengths)
    if best is None:
        raise failure
    after, chosen, lengths = best

    record = {
        "note": "generated by layout/cdac_bridges.py from the extracted array, do not edit",
        "extracted": extracted_name,
        "dnl_method": "nominal charge solve of the extracted capacitances (analysis/cdac_extraction.py), "
                      "MIM at the kit's nominal 2 fF/um2 on (w + 0.15)(l + 0.15)",
        "dnl_before_lsb": round(dnl_max(before), 4),
        "dnl_after_lsb": round(after, 4),
        "section_nodes": section_figures(extraction, arrangement),
        "bridges": [],
    }
    for index, bridge in enumerate(arrangement["bridges"]):
        record["bridges"].append({
            "between_sections": bridge["between_sections"],
            "drawn_ff": round(drawn[index], 4),
            "resized_ff": round(chosen[index], 4),
            "w_um": width,
            "l_um": lengths[index],
        })
    Path(output).write_text(json.dumps(record, indent=2) + "\n")
    return record


def print_dnl(path, bits=BITS, out=None):
    out = out or sys.stdout
    names = [f"w{bit}" for bit in range(bits)]
    values = read_record(path, expected=names)
    signed = np.array([values[name] for name in names])
    print(f"dnl_nominal_lsb = {dnl_max(signed):.6g}", file=out)
    print(f"negative_weights = {int(np.sum(signed <= 0))}", file=out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    usage = ("usage: python3 -m analysis.cdac_extraction coupling EXTRACTED ARRANGEMENT\n"
             "       python3 -m analysis.cdac_extraction bridges EXTRACTED ARRANGEMENT OUTPUT\n"
             "       python3 -m analysis.cdac_extraction dnl WEIGHTS")
    try:
        if len(argv) == 3 and argv[0] == "coupling":
            print_coupling(read_extracted(argv[1]), json.loads(Path(argv[2]).read_text()))
        elif len(argv) == 4 and argv[0] == "bridges":
            record = write_bridges(read_extracted(argv[1]), json.loads(Path(argv[2]).read_text()),
                                   argv[3], argv[1])
            print(json.dumps(record, indent=2))
        elif len(argv) == 2 and argv[0] == "dnl":
            print_dnl(argv[1])
        else:
            print(usage, file=sys.stderr)
            return 2
    except (ExtractionError, RecordError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"cdac_extraction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
