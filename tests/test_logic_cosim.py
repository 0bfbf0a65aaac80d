import json
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))

import logic_cosim  # noqa: E402
from sine import tracking_lag  # noqa: E402

CASE = ROOT / "tests/cases/logic_cosim_small.json"


def netlist():
    return logic_cosim.Netlist(json.loads(CASE.read_text())["modules"]["small"])


def test_cut_lies_at_the_analog_facing_flip_flops():
    transistors, fed, receivers, core = logic_cosim.split(netlist())
    # the analog-facing inverter and clock gate stay transistors, not the feedback inverter of sample
    assert transistors == {"invert_sample", "invert_state", "gate_clock"}
    assert fed == {"flop_sample", "flop_state"}
    assert receivers == {"receive"}
    # every flip-flop and the cells before them are co-simulated, the clock gate's inverter in both views
    assert core == {"flop_sample", "flop_state", "flop_data", "next_sample", "next_state", "invert_state"}


def test_core_ports_are_inputs_then_next_states_then_digital_outputs():
    cells = netlist()
    transistors, fed, receivers, core = logic_cosim.split(cells)
    text, inputs, outputs, feeds = logic_cosim.verilog(cells, core, fed, receivers, "small")
    assert inputs == ["clk", "rst_n", "decision", "echo_sample", "echo_state", "echo_data"]
    assert outputs == ["sample_next_state", "state_next_state", "data"]
    assert "assign sample_next_state = next;" in text
    assert "sky130_fd_sc_hd__clkinv_1" in text and "sky130_fd_sc_hd__nor2_1" not in text
    # every analog-facing flip-flop and digital port is checked against its echo from the circuit
    assert text.count("cosim lost edge:") == 3


def test_analog_facing_flip_flops_are_clocked_in_the_circuit():
    cells = netlist()
    transistors, fed, receivers, core = logic_cosim.split(cells)
    text, inputs, outputs, feeds = logic_cosim.verilog(cells, core, fed, receivers, "small")
    pins = {"sky130_fd_sc_hd__dfrtp_2": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
            "sky130_fd_sc_hd__dfrtp_1": ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"],
            "sky130_fd_sc_hd__clkinv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"],
            "sky130_fd_sc_hd__nor2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"],
            "sky130_fd_sc_hd__nor2b_1": ["A", "B_N", "VGND", "VNB", "VPB", "VPWR", "Y"]}
    wrapper = logic_cosim.spice(cells, pins, transistors, fed, receivers, inputs, outputs, feeds, "small", "x.vvp")
    assert "clk sample_next_state rst_n vss vss vdd vdd sample sky130_fd_sc_hd__dfrtp_2" in wrapper
    assert "a_in_echo_sample [sample_tap] [d_echo_sample] cosim_in" in wrapper
    assert "sample vss vss vdd vdd sample_tap sky130_fd_sc_hd__inv_1" in wrapper


def test_mixed_receiver_fails():
    module = json.loads(CASE.read_text())["modules"]["small"]
    module["cells"]["receive"]["connections"]["A"] = [12]
    with pytest.raises(SystemExit):
        logic_cosim.split(logic_cosim.Netlist(module))


@pytest.mark.parametrize("lag", [0.35e-9, 1.2e-9])
def test_tracking_lag_of_a_delayed_sine(lag):
    frequency, amplitude = 484.375e3, 1.35
    times = [index * 1e-6 + 0.3e-6 for index in range(16)]
    phases = [0.4 + index for index in range(16)]
    tracked = [amplitude * math.sin(2 * math.pi * frequency * (time - lag) + phase)
               for time, phase in zip(times, phases)]
    assert tracking_lag(frequency, amplitude, phases, times, tracked) == pytest.approx(lag, rel=0.02)
