import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LEAVES = ["bootstrap_switch", "cdac_array", "dac_driver", "preamp", "strongarm_latch", "bias_gen"]
PIN = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) dir=(\w+)", re.M)


def expanded(name):
    bus = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if not bus:
        return [name]
    high, low = int(bus[2]), int(bus[3])
    step = -1 if high >= low else 1
    return [f"{bus[1]}[{index}]" for index in range(high, low + step, step)]


def subckt_ports(text, cell):
    text = re.sub(r"\n\*?\+", " ", text.replace("**.subckt", ".subckt"))
    found = re.search(rf"^\.subckt\s+{cell}\s+([^\n]*)", text, re.M)
    assert found, f"no .subckt {cell}"
    return [token for token in found[1].split() if "=" not in token]


def symbol_pins(cell):
    return [(name, (float(x0) + float(x1)) / 2, (float(y0) + float(y1)) / 2, direction)
            for x0, y0, x1, y1, name, direction in PIN.findall((ROOT / f"xschem/{cell}.sym").read_text())]


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_symbol_follows_schematic(cell):
    # xschem writes a sheet's subckt in its symbol's pin order, so the two must agree
    netlist = ROOT / f"build/netlists/{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make netlists")
    pins = [port for name, _, _, _ in symbol_pins(cell) for port in expanded(name)]
    assert pins == subckt_ports(netlist.read_text(), cell)


def test_macro_symbol_netlists_in_a_user_schematic(tmp_path):
    if not shutil.which("xschem"):
        pytest.fail("xschem is not on PATH")
    symbol = ROOT / "xschem/sar_adc.sym"
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol}}} 0 0 0 0 {{name=xconverter}}"]
    # the user's own ports on every pin, so that xschem's net check sees each input driven
    kinds = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
    for index, (name, x, y, direction) in enumerate(symbol_pins("sar_adc")):
        lines.append(f"C {{{kinds[direction]}}} {x:g} {y:g} 0 {0 if x < 0 else 1} {{name=p{index} lab=user_{name}}}")
    case = tmp_path / "user.sch"
    case.write_text("\n".join(lines) + "\n")
    home = tmp_path / "home"
    (home / ".xschem").mkdir(parents=True)
    rc = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.tech/xschem/xschemrc"
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rc), "--tcl", "set undo_type memory",
                           "-o", str(tmp_path), str(case)], capture_output=True, text=True,
                          env={**os.environ, "HOME": str(home)}, timeout=120)
    netlist = tmp_path / "user.spice"
    assert done.returncode == 0 and netlist.is_file(), done.stdout + done.stderr
    instance = re.search(r"^xconverter\s+([^\n]*(?:\n\+[^\n]*)*)", netlist.read_text(), re.M | re.I)
    assert instance, netlist.read_text()
    tokens = re.sub(r"\n\+", " ", instance[1]).split()
    assert tokens[-1] == "sar_adc"
    ports = subckt_ports((ROOT / "spice/sar_adc.spice").read_text(), "sar_adc")
    assert tokens[:-1] == [f"user_{port}" for port in ports]


@pytest.mark.parametrize("cell", LEAVES)
def test_leaf_netlist_has_no_global_net(cell):
    # the converter feeds its leaves from vdda and vddd, so a supply made global by a sheet's symbol
    # would join them and float the block's own supply
    netlist = ROOT / f"build/netlists/{cell}.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make netlists")
    assert not re.search(r"^\.global\b", netlist.read_text(), re.I | re.M)
