import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import probes  # noqa: E402
from converter import BenchError  # noqa: E402

CASES = ROOT / "tests/cases/probes"
NETLIST = (CASES / "pair_extracted.spice").read_text()
LEVEL = ".subckt stage a b c d t vss\nxcore a b c d t vss pair\n.ends stage\n"


@pytest.fixture(autouse=True)
def schematics(monkeypatch):
    monkeypatch.setattr(probes, "SCHEMATICS", CASES)


def resolved(line):
    return probes.resolve(f"xdut in1 in2 o1 o2 t 0 stage\n{line}", NETLIST, LEVEL).split("\n")[1]


def test_extensive_parameter_adds_the_fingers():
    line = resolved("let g = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]")
    assert line == ("let g = (@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[gm] + "
                    "@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt[gm])")


def test_intensive_parameter_takes_a_finger_drawn_the_same_way():
    line = resolved("let v = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]")
    assert line == "let v = @m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[vds]"


def test_device_drawn_the_other_way_round_reads_against_its_other_side():
    assert resolved("let v = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vds]") == \
        "let v = (-@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[vds])"
    assert resolved("let v = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vgs]") == \
        "let v = (@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[vgs] - @m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[vds])"
    assert resolved("let v = @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vth]") == \
        "let v = @m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[vth]"


def test_save_lists_every_finger_and_the_drain_voltage_an_oriented_read_needs():
    line = resolved(".save v(o1) @m.xdut.xcore.xm3.msky130_fd_pr__nfet_01v8[vbs]")
    assert line == (".save v(o1) @m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[vbs] "
                    "@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[vds]")


def test_noise_contribution_adds_in_power():
    line = resolved("let n = onoise_total.m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt^2")
    assert line == "let n = sqrt((onoise_total.m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8_lvt^2))^2"


def test_schematic_netlist_resolves_to_itself():
    schematic = (CASES / "pair.spice").read_text().replace("**.subckt", ".subckt").replace("**.ends", ".ends")
    line = probes.resolve("xdut in1 in2 o1 o2 t 0 stage\nlet g = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]",
                          schematic, LEVEL).split("\n")[1]
    assert line == "let g = (@m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8_lvt[gm])"


def test_fingers_that_do_not_add_up_fail():
    short = NETLIST.replace("X1 tail inp outn vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18\n", "")
    with pytest.raises(BenchError, match="add up to W = 2"):
        probes.resolve("xdut in1 in2 o1 o2 t 0 stage\nlet g = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]",
                       short, LEVEL)


def test_unknown_device_or_instance_fails():
    with pytest.raises(BenchError, match="no sky130_fd_pr__nfet_01v8_lvt named xm9"):
        resolved("let g = @m.xdut.xcore.xm9.msky130_fd_pr__nfet_01v8_lvt[gm]")
    with pytest.raises(BenchError, match="no single instance xdut.xother"):
        resolved("let g = @m.xdut.xother.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]")


def test_parallel_schematic_devices_share_their_fingers(tmp_path, monkeypatch):
    schematic = (CASES / "pair.spice").read_text().replace(
        "XM3 tail inp vss vss sky130_fd_pr__nfet_01v8 L=1 W=2", "XM4 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.18 W=2")
    (tmp_path / "pair.spice").write_text(schematic)
    monkeypatch.setattr(probes, "SCHEMATICS", tmp_path)
    netlist = NETLIST.replace("X3 vss inp tail vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1",
                              "X3 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.18")
    line = probes.resolve("xdut in1 in2 o1 o2 t 0 stage\nlet g = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]",
                          netlist, LEVEL).split("\n")[1]
    assert line == ("let g = (0.666667 * (@m.xdut.xcore.x0.msky130_fd_pr__nfet_01v8_lvt[gm] + "
                    "@m.xdut.xcore.x1.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8_lvt[gm]))")
