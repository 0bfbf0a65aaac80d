"""C-2C-first arrangement search for the multisection array.

Follows "Analysis and Optimization of Multisection Capacitive DACs for
Mixed-Signal Processing", section IV: the first section is fixed, the C-2C tail
is the starting point, and the arrangements of the remaining bits are tried in
order of total capacitance over a fixed-seed Monte Carlo of the MIM mismatch.
Arrangements are written first section first (the reference writes them the
other way round).
"""

import argparse
import json
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .linearity import dnl_max_from_weights
from .mscdac import (BOTTOM_PER_UNIT, MIM_EDGE_UM, MIM_MISMATCH, TOP_PER_UNIT, WIRING_FF,
                     bit_layout, design_array, mim_ff, monte_carlo_weights, nominal_bridges)

BITS = 10
FIRST_SECTION_BITS = 4
# kT/C sets the floor: about 16 units sit on each top plate
UNIT_SIDE_UM = 5.0
TARGET_LSB = 0.5
SAMPLES = 1000
SEED = 7321
SIDES = 2
SCALE_STEP_UM = 0.05
MAX_SIDE_UM = 30.0
OUTPUT = Path(__file__).with_name("cdac_arrangement.json")


def compositions(bits):
    if bits == 0:
        return [()]
    return [(first,) + rest for first in range(1, bits + 1) for rest in compositions(bits - first)]


def name(sections):
    return "-".join(str(count) for count in sections)


def p95_dnl(design, samples=SAMPLES, seed=SEED, sides=SIDES):
    weights = monte_carlo_weights(design, samples, seed, sides=sides)
    dnl_max, _ = dnl_max_from_weights(weights)
    return float(np.quantile(dnl_max, 0.95, method="higher"))


@dataclass
class Candidate:
    design: object
    p95: float
    p95_one_side: float
    needed: object
    needed_p95: float

    @property
    def sections(self):
        return self.design.sections

    @property
    def total_ff(self):
        return self.design.total_units * self.design.unit_ff

    @property
    def needed_total_ff(self):
        return self.needed.total_units * self.needed.unit_ff

    @property
    def msb_ff(self):
        return self.design.msb_units * self.design.unit_ff


def scaled_side(unit_side, p95, target):
    """Square unit side that eq. (5) of the reference expects to meet the target."""
    needed_ff = mim_ff(unit_side, unit_side) * (p95 / target) ** 2
    side = math.sqrt(needed_ff / mim_ff(1.0, 1.0)) * (1.0 + MIM_EDGE_UM) - MIM_EDGE_UM
    return max(unit_side, math.ceil(side / SCALE_STEP_UM - 1e-9) * SCALE_STEP_UM)


def _at_side(sections, side, samples, seed):
    design = design_array(sections, round(side, 3))
    return design, p95_dnl(design, samples, seed)


def evaluate(sections, unit_side=UNIT_SIDE_UM, target=TARGET_LSB, samples=SAMPLES,
             seed=SEED, one_side=True):
    design = design_array(sections, unit_side)
    p95 = p95_dnl(design, samples, seed)
    p95_one_side = p95_dnl(design, samples, seed, sides=1) if one_side else float("nan")
    needed, needed_p95 = design, p95
    if p95 > target:
        # the scaling law is only an estimate, so the unit is then walked on its grid
        side = scaled_side(unit_side, p95, target)
        needed, needed_p95 = _at_side(sections, side, samples, seed)
        while needed_p95 > target:
            side += SCALE_STEP_UM
            if side > MAX_SIDE_UM:
                raise RuntimeError(f"{name(sections)} misses {target} LSB below {MAX_SIDE_UM} um")
            needed, needed_p95 = _at_side(sections, side, samples, seed)
        while side - SCALE_STEP_UM > unit_side + 1e-9:
            smaller, smaller_p95 = _at_side(sections, side - SCALE_STEP_UM, samples, seed)
            if smaller_p95 > target:
                break
            side, needed, needed_p95 = side - SCALE_STEP_UM, smaller, smaller_p95
    return Candidate(design, p95, p95_one_side, needed, needed_p95)


def search(unit_side=UNIT_SIDE_UM, target=TARGET_LSB, samples=SAMPLES, seed=SEED,
           first=FIRST_SECTION_BITS, bits=BITS, one_side=True):
    """The C-2C start, every candidate in order of total capacitance, and the pick."""
    tails = compositions(bits - first)
    c2c = (first,) + (1,) * (bits - first)
    start = evaluate(c2c, unit_side, target, samples, seed, one_side)
    order = sorted(tails, key=lambda tail: design_array((first,) + tail, unit_side).total_units)
    candidates = []
    for tail in order:
        sections = (first,) + tail
        candidates.append(start if sections == c2c
                          else evaluate(sections, unit_side, target, samples, seed, one_side))
    chosen = min(candidates, key=lambda candidate: (round(candidate.needed_total_ff, 6),
                                                    candidate.needed_p95))
    return start, candidates, chosen


def comparisons(unit_side=UNIT_SIDE_UM, samples=SAMPLES, seed=SEED, bits=BITS):
    half = bits // 2
    arrays = {
        "single_section": (bits,),
        "split": (bits - half, half),
        "c2c": (FIRST_SECTION_BITS,) + (1,) * (bits - FIRST_SECTION_BITS),
    }
    result = {}
    for label, sections in arrays.items():
        design = design_array(sections, unit_side)
        result[label] = {
            "arrangement": name(sections),
            "total_units": round(design.total_units, 4),
            "total_ff": round(design.total_units * design.unit_ff, 2),
            "msb_ff": round(design.msb_units * design.unit_ff, 2),
            "dnl_p95_lsb": round(p95_dnl(design, samples, seed), 4),
        }
    return result


def table(start, candidates, chosen, compared, target=TARGET_LSB):
    lines = [f"start: C-2C tail {name(start.sections)}, p95 |DNL|max {start.p95:.3f} LSB",
             "",
             f"{'arrangement':<16}{'total u':>9}{'total fF':>10}{'MSB fF':>9}"
             f"{'p95 LSB':>9}{'one side':>10}{'unit um':>9}{'at unit fF':>12}"]
    for candidate in candidates:
        mark = "  <- chosen" if candidate is chosen else ""
        verdict = "" if candidate.p95 <= target else " scaled"
        lines.append(
            f"{name(candidate.sections):<16}{candidate.design.total_units:>9.2f}"
            f"{candidate.total_ff:>10.1f}{candidate.msb_ff:>9.1f}{candidate.p95:>9.3f}"
            f"{candidate.p95_one_side:>10.3f}{candidate.needed.unit_w:>9.2f}"
            f"{candidate.needed_total_ff:>12.1f}{verdict}{mark}")
    lines += ["", f"{'compared at the same unit':<28}{'total u':>9}{'total fF':>10}"
              f"{'MSB fF':>9}{'p95 LSB':>9}"]
    for label, row in compared.items():
        lines.append(f"{label + ' ' + row['arrangement']:<28}{row['total_units']:>9.2f}"
                     f"{row['total_ff']:>10.1f}{row['msb_ff']:>9.1f}{row['dnl_p95_lsb']:>9.3f}")
    return "\n".join(lines)


def arrangement_record(chosen, compared, samples=SAMPLES, seed=SEED, target=TARGET_LSB):
    design = chosen.needed
    unit_ff = design.unit_ff
    sections = []
    for index in range(len(design.sections)):
        sections.append({
            "section": index,
            "bits": [{"bit": bit, "units": units}
                     for section, bit, units in bit_layout(design.sections) if section == index],
        })
    bridges = []
    for index, (nominal, sized, length) in enumerate(zip(nominal_bridges(design.sections),
                                                         design.bridges, design.bridge_lengths)):
        bridges.append({
            "between_sections": [index, index + 1],
            "nominal_units": round(nominal, 6),
            "sized_units": round(sized, 6),
            "w_um": design.unit_w,
            "l_um": length,
            "c_ff": round(sized * unit_ff, 4),
            "top_electrode": f"section {index + 1}",
            "bottom_electrode": f"section {index}",
        })
    return {
        "generated_by": "analysis/search.py",
        "note": "generated by analysis/search.py (python3 -m analysis.search), do not edit",
        "device": "sky130_fd_pr__cap_mim_m3_1",
        "bits": design.bits,
        "arrangement": name(design.sections),
        "unit": {
            "w_um": design.unit_w,
            "l_um": design.unit_l,
            "c_ff": round(unit_ff, 4),
            "sigma_rel": round(design.unit_sigma, 7),
        },
        "sections": sections,
        "bit_top_electrode": "section node, bottom electrode on the bit's own bottom-plate net",
        "bridges": bridges,
        "termination": {"section": len(design.sections) - 1, "units": design.termination,
                        "to": "vss"},
        "parasitic_estimate": {
            "rule": (f"{TOP_PER_UNIT} unit per unit of top electrode on the node, "
                     f"{BOTTOM_PER_UNIT} unit per unit of bridge bottom plate, "
                     f"plus {WIRING_FF} fF of wiring"),
            "per_section_ff": [round(value * unit_ff, 4) for value in design.parasitics],
        },
        "total_units": round(design.total_units, 4),
        "total_ff": round(design.total_units * unit_ff, 2),
        "msb_ff": round(design.msb_units * unit_ff, 2),
        "top_plate_ff": round(design.top_plate_units * unit_ff, 2),
        "dnl_p95_lsb": round(chosen.needed_p95, 4),
        "dnl_p95_one_side_lsb": round(chosen.p95_one_side, 4)
        if design is chosen.design else None,
        "monte_carlo": {
            "samples": samples,
            "seed": seed,
            "sides": SIDES,
            "mismatch_coefficient_um": MIM_MISMATCH,
            "target_lsb": target,
            "statistic": "95th percentile (higher sample) of |DNL|max over the samples",
        },
        "compared": compared,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m analysis.search")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    options = parser.parse_args(argv)

    start, candidates, chosen = search(samples=options.samples)
    compared = comparisons(samples=options.samples)
    print(table(start, candidates, chosen, compared))
    record = arrangement_record(chosen, compared, samples=options.samples)
    options.output.write_text(json.dumps(record, indent=2) + "\n")
    print(f"\nchosen {record['arrangement']} at {record['unit']['w_um']} x "
          f"{record['unit']['l_um']} um, {record['total_ff']} fF, "
          f"p95 |DNL|max {record['dnl_p95_lsb']} LSB, written to {options.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
