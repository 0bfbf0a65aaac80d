import io
import itertools
import json
from pathlib import Path

import numpy as np
import pytest

from analysis import cdac_extraction
from analysis.cdac_extraction import (ExtractionError, coupling_table, dnl_max, drawn_bridges_ff, drawn_lengths,
                                      lsb_per_ff, parse_extracted, read_extracted, resize_bridges,
                                      section_figures, weights)
from analysis.mscdac import mim_ff

CASES = Path(__file__).resolve().parent / "cases"
UNIT_FF = mim_ff(5.0, 5.0)
PORTS = ("top_p top_n " + " ".join(f"bot_p[{bit}]" for bit in range(9, -1, -1)) + " "
         + " ".join(f"bot_n[{bit}]" for bit in range(9, -1, -1)) + " vss")
SECTIONS = [(0, [(9, 8), (8, 4), (7, 2), (6, 1)]), (1, [(5, 2), (4, 1)]),
            (2, [(3, 2), (2, 1)]), (3, [(1, 2), (0, 1)])]


def arrangement(bridge_units=4 / 3, parasitics_ff=(0.0, 0.0, 0.0, 0.0)):
    return {
        "unit": {"w_um": 5.0, "l_um": 5.0, "c_ff": UNIT_FF},
        "sections": [{"section": index, "bits": [{"bit": bit, "units": units} for bit, units in bits]}
                     for index, bits in SECTIONS],
        "bridges": [{"between_sections": [index, index + 1], "sized_units": bridge_units,
                     "w_um": 5.0, "l_um": 6.715} for index in range(3)],
        "termination": {"section": 3, "units": 1.0, "to": "vss"},
        "parasitic_estimate": {"per_section_ff": list(parasitics_ff)},
    }


def ideal_netlist(extra=()):
    """An extracted array of exact units, with bridges of about 4/3 unit and extra lines."""
    lines = ["* cdac_array, written for the tests", f".subckt cdac_array {PORTS}"]
    count = 0
    for side in "pn":
        nodes = [f"top_{side}", f"{side}_section1", f"{side}_section2", f"{side}_section3"]
        for index, bits in SECTIONS:
            for bit, units in bits:
                for _ in range(units):
                    lines.append(f"X{count} {nodes[index]} bot_{side}[{bit}] sky130_fd_pr__cap_mim_m3_1 l=5 w=5")
                    count += 1
        for index in range(3):
            lines.append(f"X{count} {nodes[index + 1]} {nodes[index]} sky130_fd_pr__cap_mim_m3_1 l=5 w=6.715")
            count += 1
        lines.append(f"X{count} {nodes[3]} vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5")
        count += 1
    lines.append(f"X{count} vss vss sky130_fd_pr__cap_mim_m3_1 l=5 w=5")
    lines.extend(extra)
    lines += ["Rsubstrate untied_substrate 0 1m", ".ends cdac_array"]
    return "\n".join(lines) + "\n"


IDEAL_BRIDGES = [4 / 3 * UNIT_FF] * 3
SECTION1_LOADED = ["Cw0 p_section1 vss 5f", "Cw1 n_section1 vss 5f"]


def without(text, nets):
    return "\n".join(line for line in text.splitlines() if nets not in line) + "\n"


# conversion to LSB

def test_lsb_per_ff_of_an_ideal_array():
    conversion = lsb_per_ff(arrangement())
    # bit 9 is 8 units and 512 LSB on the top plate, bit 5 is 2 units and 32 LSB on section 1
    assert conversion == pytest.approx([64 / UNIT_FF, 16 / UNIT_FF, 4 / UNIT_FF, 1 / UNIT_FF], rel=1e-9)
    assert conversion[0] == pytest.approx(1.2065, abs=1e-3)


def test_lsb_per_ff_falls_with_a_section_parasitic():
    light = lsb_per_ff(arrangement())
    heavy = lsb_per_ff(arrangement(parasitics_ff=(0.0, 10.0, 0.0, 0.0)))
    assert heavy[1] < light[1]


# charge solve

def test_ideal_array_is_binary():
    extraction = parse_extracted(ideal_netlist())
    signed = weights(extraction, IDEAL_BRIDGES)
    assert signed / signed[0] == pytest.approx(2.0 ** np.arange(10), rel=1e-9)
    assert np.all(signed > 0)
    assert dnl_max(signed) < 1e-6


def test_coupling_onto_a_top_plate_adds_to_its_bit():
    own = parse_extracted(ideal_netlist(["Cw0 bot_p[3] top_p 1f"]))
    other = parse_extracted(ideal_netlist(["Cw0 bot_n[3] top_p 1f"]))
    base = weights(parse_extracted(ideal_netlist()), IDEAL_BRIDGES)
    gained = weights(own, IDEAL_BRIDGES)
    lost = weights(other, IDEAL_BRIDGES)
    # one side's LSB is 1.2 a fF on the top plate, half a differential LSB
    assert (gained[3] - base[3]) / base[0] == pytest.approx(64 / UNIT_FF / 2, rel=0.01)
    assert (lost[3] - base[3]) / base[0] == pytest.approx(-64 / UNIT_FF / 2, rel=0.01)


def test_section_parasitic_breaks_the_carry_and_resizing_mends_it():
    extraction = parse_extracted(ideal_netlist(["Cw0 p_section1 vss 5f", "Cw1 n_section1 vss 5f"]))
    assert dnl_max(weights(extraction, IDEAL_BRIDGES)) > 0.5
    resized = resize_bridges(extraction, arrangement())
    # the bridge behind section 1 must carry its 3 units, 5 fF and the unit that the tail looks like
    assert resized[0] == pytest.approx((4 + 5 / UNIT_FF) / 3 * UNIT_FF, rel=1e-4)
    assert resized[1:] == pytest.approx(IDEAL_BRIDGES[1:], rel=1e-4)
    assert dnl_max(weights(extraction, resized)) < 1e-3


def test_bridges_drawn_larger_than_needed_are_resized_down():
    extraction = parse_extracted(ideal_netlist(SECTION1_LOADED).replace("w=6.715", "w=8"))
    assert drawn_bridges_ff(extraction) == pytest.approx([mim_ff(5.0, 8.0)] * 3)
    resized = resize_bridges(extraction, arrangement())
    assert resized[0] == pytest.approx((4 + 5 / UNIT_FF) / 3 * UNIT_FF, rel=1e-4)
    assert resized[1:] == pytest.approx(IDEAL_BRIDGES[1:], rel=1e-4)


def test_rounding_of_the_bridges_keeps_the_lowest_dnl():
    extraction = parse_extracted(ideal_netlist())
    # 4/3 unit is 6.7167 um long, and the nearest rounding is not the best because the later
    # bridges offset part of the first bridge's error
    starts = [mim_ff(5.0, length) for length in (6.712, 6.717, 6.712)]
    lengths = drawn_lengths(extraction, starts, 5.0)
    assert lengths == [6.715, 6.72, 6.71]
    figures = {choice: dnl_max(weights(extraction, [mim_ff(5.0, length) for length in choice]))
               for choice in itertools.product((6.71, 6.715), (6.715, 6.72), (6.71, 6.715))}
    assert min(figures, key=figures.get) == tuple(lengths)


def test_missing_section_node_fails():
    text = ideal_netlist().replace("n_section2", "n_section9")
    with pytest.raises(ExtractionError):
        weights(parse_extracted(text), IDEAL_BRIDGES)


def test_netlist_without_a_bottom_plate_net_fails():
    text = ideal_netlist().replace("bot_p[3]", "bot_p_3")
    with pytest.raises(ExtractionError, match=r"bot_p\[3\]"):
        weights(parse_extracted(text), IDEAL_BRIDGES)


def test_bridge_given_as_a_capacitor_line_fails():
    extraction = parse_extracted(without(ideal_netlist(["Cb0 p_section1 top_p 70.7f"]), "p_section1 top_p sky130"))
    assert extraction.coupling("top_p", "p_section1") * 1e15 == pytest.approx(70.7)
    with pytest.raises(ExtractionError, match="bridge"):
        weights(extraction, IDEAL_BRIDGES)


@pytest.mark.parametrize("side", ["p", "n"])
def test_one_side_without_its_bridge_fails(side):
    extraction = parse_extracted(without(ideal_netlist(), f"{side}_section2 {side}_section1"))
    with pytest.raises(ExtractionError, match="bridge"):
        drawn_bridges_ff(extraction)
    with pytest.raises(ExtractionError, match="bridge"):
        weights(extraction, IDEAL_BRIDGES)


# coupling table

def test_coupling_table_in_lsb():
    extraction = parse_extracted(ideal_netlist(["Cw0 bot_p[3] top_p 0.5f", "Cw1 bot_p[4] p_section2 2f"]))
    rows = {(net, node): (femto, lsb) for net, node, femto, lsb in coupling_table(extraction, lsb_per_ff(arrangement()))}
    assert rows["bot_p[3]", "top_p"] == pytest.approx((0.5, 0.5 * 64 / UNIT_FF))
    assert rows["bot_p[4]", "p_section2"] == pytest.approx((2.0, 2.0 * 4 / UNIT_FF))
    assert rows["bot_n[0]", "top_n"] == (0.0, 0.0)
    assert len(rows) == 20 * 8


@pytest.mark.parametrize("order", [("0.1f", "0.2f"), ("0.2f", "0.1f")])
def test_worst_foreign_coupling_in_both_orders(order):
    lines = [f"Cw0 bot_p[4] top_p {order[0]}", f"Cw1 bot_p[2] top_p {order[1]}"]
    out = io.StringIO()
    cdac_extraction.print_coupling(parse_extracted(ideal_netlist(lines)), arrangement(), out=out)
    worst = "bot_p[4]" if order[0] == "0.2f" else "bot_p[2]"
    assert f"worst foreign coupling: {worst} to top_p, 0.200 fF" in out.getvalue()


@pytest.mark.parametrize("own, foreign", [(("bot_p[9]", "top_p", 1.0), ("bot_p[4]", "top_p", 0.2)),
                                         (("bot_p[4]", "p_section1", 5.0), ("bot_p[9]", "p_section1", 0.5))])
def test_own_node_is_not_the_worst_foreign_coupling(own, foreign):
    lines = [f"Cw{index} {net} {node} {femto}f" for index, (net, node, femto) in enumerate((own, foreign))]
    out = io.StringIO()
    cdac_extraction.print_coupling(parse_extracted(ideal_netlist(lines)), arrangement(), out=out)
    net, node, femto = foreign
    assert f"worst foreign coupling: {net} to {node}, {femto:.3f} fF" in out.getvalue()


@pytest.mark.parametrize("order", [0, 1])
def test_worst_foreign_coupling_is_ranked_in_lsb(order):
    # 1 fF into section 3 is 1 / UNIT_FF = 0.019 LSB, 0.3 fF into the top plate 0.3 x 64 / UNIT_FF = 0.362 LSB
    lines = ["Cw0 bot_p[9] p_section3 1f", "Cw1 bot_p[4] top_p 0.3f"]
    if order:
        lines.reverse()
    out = io.StringIO()
    cdac_extraction.print_coupling(parse_extracted(ideal_netlist(lines)), arrangement(), out=out)
    assert f"worst foreign coupling: bot_p[4] to top_p, 0.300 fF, {0.3 * 64 / UNIT_FF:.4f} LSB" in out.getvalue()


def test_section_figures_sort_own_and_other_bits():
    lines = ["Cw0 p_section1 bot_p[5] 0.3f", "Cw1 bot_p[9] p_section1 0.7f", "Cw2 p_section1 p_section2 0.2f",
             "Cw3 p_section1 vss 0.1f", "Cw4 n_section1 bot_n[4] 0.7f", "Cw5 bot_n[0] n_section1 0.3f"]
    figures = {row["node"]: row for row in section_figures(parse_extracted(ideal_netlist(lines)), arrangement())}
    assert figures["p_section1"] == {"node": "p_section1", "ground": 0.1, "own_bits": 0.3, "other_bits": 0.7,
                                     "other_nodes": 0.2, "total_ff": 1.3}
    assert figures["n_section1"] == {"node": "n_section1", "ground": 0.0, "own_bits": 0.7, "other_bits": 0.3,
                                     "other_nodes": 0.0, "total_ff": 1.0}
    assert figures["p_section2"]["other_nodes"] == 0.2


# garbled and missing input

def test_garbled_line_fails():
    with pytest.raises(ExtractionError):
        read_extracted(CASES / "cdac_extracted_garbled.spice")


def test_truncated_netlist_fails():
    with pytest.raises(ExtractionError):
        read_extracted(CASES / "cdac_extracted_truncated.spice")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ExtractionError):
        read_extracted(tmp_path / "none.spice")


@pytest.mark.parametrize("line", ["Cw0 bot_p[3] top_p -1f", "Cw0 bot_p[3] top_p 1x", "Cw0 bot_p[3] top_p",
                                  "R1 top_p vss 1k", "L1 top_p vss 1n",
                                  "X99 top_p vss sky130_fd_pr__cap_mim_m3_1 l=5"])
def test_bad_element_fails(line):
    with pytest.raises(ExtractionError):
        parse_extracted(ideal_netlist([line]))


def test_overflowing_value_fails():
    with pytest.raises(ExtractionError, match="non-finite"):
        parse_extracted(ideal_netlist(["Cw0 bot_p[3] top_p 1e999f"]))
    with pytest.raises(ExtractionError, match="non-finite"):
        parse_extracted(ideal_netlist(["X99 top_p bot_p[3] sky130_fd_pr__cap_mim_m3_1 l=5 w=1e999"]))


def test_element_after_ends_fails():
    with pytest.raises(ExtractionError, match="after .ends"):
        parse_extracted(ideal_netlist() + "Cw0 bot_p[3] top_p 1f\n")


@pytest.mark.parametrize("device", ["sky130_fd_pr__cap_mim_m3_2", "sky130_fd_pr__res_high_po"])
def test_foreign_device_fails(device):
    with pytest.raises(ExtractionError, match="instance"):
        parse_extracted(ideal_netlist([f"X99 top_p bot_p[3] {device} l=5 w=5"]))


@pytest.mark.parametrize("first, second", [("0.5f", "0.25f"), ("0.25f", "0.5f")])
def test_parallel_capacitors_add(first, second):
    extraction = parse_extracted(ideal_netlist([f"Cw0 bot_p[3] top_p {first}", f"Cw1 top_p bot_p[3] {second}"]))
    assert extraction.coupling("top_p", "bot_p[3]") * 1e15 == pytest.approx(0.75)


def test_continuation_without_a_space_is_joined():
    text = ideal_netlist().replace(" bot_n[9]", "\n+bot_n[9]", 1)
    assert parse_extracted(text).ports == PORTS.split()


def test_continuation_lines_are_joined():
    text = ideal_netlist().replace(" bot_n[9]", "\n+ bot_n[9]", 1)
    assert parse_extracted(text).ports == PORTS.split()


# deck figures

def test_dnl_of_signed_weights(tmp_path, capsys):
    record = tmp_path / "weights.txt"
    record.write_text("".join(f"w{bit} = {2.9 * 2 ** bit}\n" for bit in range(10)))
    assert cdac_extraction.main(["dnl", str(record)]) == 0
    out = capsys.readouterr().out
    assert "negative_weights = 0" in out
    assert float(out.split("dnl_nominal_lsb = ")[1].split()[0]) < 1e-6


def test_negative_weight_is_counted_and_breaks_the_dnl(capsys):
    assert cdac_extraction.main(["dnl", str(CASES / "cdac_extracted_weights_bit4_negative.txt")]) == 0
    out = capsys.readouterr().out
    assert "negative_weights = 1" in out
    assert float(out.split("dnl_nominal_lsb = ")[1].split()[0]) > 10


def test_garbled_weights_fail(tmp_path):
    record = tmp_path / "weights.txt"
    record.write_text("w9 = 1476.3\nw8 = seven\n")
    assert cdac_extraction.main(["dnl", str(record)]) == 1
    assert cdac_extraction.main(["dnl", str(tmp_path / "none.txt")]) == 1


# bridge file

def test_bridge_file_round_trip(tmp_path):
    extraction = parse_extracted(ideal_netlist(SECTION1_LOADED))
    output = tmp_path / "bridges.json"
    record = cdac_extraction.write_bridges(extraction, arrangement(), output, "test")
    assert json.loads(output.read_text()) == record
    assert "generated by" in record["note"]
    assert record["dnl_before_lsb"] > 0.5
    assert record["dnl_after_lsb"] < 0.05
    assert record["bridges"][0]["l_um"] > record["bridges"][1]["l_um"]
    assert record["section_nodes"][0] == {"node": "p_section1", "ground": 5.0, "own_bits": 0.0,
                                          "other_bits": 0.0, "other_nodes": 0.0, "total_ff": 5.0}
    assert [bridge["drawn_ff"] for bridge in record["bridges"]] == [round(mim_ff(5.0, 6.715), 4)] * 3
    assert record["bridges"][0]["resized_ff"] == pytest.approx((4 + 5 / UNIT_FF) / 3 * UNIT_FF, rel=1e-4)


def written_dnl(extraction, record):
    return dnl_max(weights(extraction, [mim_ff(bridge["w_um"], bridge["l_um"]) for bridge in record["bridges"]]))


def test_bridge_file_keeps_the_drawn_bridges_when_resizing_loses(tmp_path):
    # 3 fF from bit 4 onto its own node beside the section 1 load: the resized bridges leave
    # 16 missing codes (1.0 LSB) that the refinement cannot climb out of, and the drawn ones give 0.905 LSB
    lines = SECTION1_LOADED + ["Cw2 bot_p[4] p_section1 3f", "Cw3 bot_n[4] n_section1 3f"]
    extraction = parse_extracted(ideal_netlist(lines))
    resized = resize_bridges(extraction, arrangement())
    assert dnl_max(weights(extraction, resized)) == pytest.approx(1.0)
    record = cdac_extraction.write_bridges(extraction, arrangement(), tmp_path / "bridges.json", "test")
    assert record["dnl_before_lsb"] == pytest.approx(0.905, abs=1e-3)
    assert record["dnl_after_lsb"] <= record["dnl_before_lsb"]
    assert written_dnl(extraction, record) == pytest.approx(record["dnl_after_lsb"], abs=1e-4)


def test_bridge_file_keeps_the_resized_bridges_when_refining_loses(tmp_path, monkeypatch):
    extraction = parse_extracted(ideal_netlist(SECTION1_LOADED))
    # a refinement that lands 3 fF off on every bridge
    monkeypatch.setattr(cdac_extraction, "refine_bridges",
                        lambda extraction, bridges, sections: [value + 3.0 for value in bridges])
    record = cdac_extraction.write_bridges(extraction, arrangement(), tmp_path / "bridges.json", "test")
    assert record["bridges"][0]["resized_ff"] == pytest.approx((4 + 5 / UNIT_FF) / 3 * UNIT_FF, rel=1e-4)
    assert [bridge["resized_ff"] for bridge in record["bridges"][1:]] == pytest.approx(IDEAL_BRIDGES[1:], rel=1e-4)
    assert record["dnl_after_lsb"] < 0.05
    assert written_dnl(extraction, record) == pytest.approx(record["dnl_after_lsb"], abs=1e-4)
