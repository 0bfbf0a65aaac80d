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


def test_cut_lies_at_the_flip_flop_outputs():
    transistors, fed, receivers, core = logic_cosim.split(netlist())
    # the analog-facing inverter and clock gate stay transistors, not the feedback inverter of sample
    assert transistors == {"invert_sample", "invert_state", "gate_clock"}
    assert fed == {"flop_sample", "flop_state"}
    assert receivers == {"receive"}
    # every flip-flop and the cells before them are co-simulated, the clock gate's inverter in both views
    assert core == {"flop_sample", "flop_state", "flop_data", "next_sample", "next_state", "invert_state"}


def test_stand_in_keeps_the_drive():
    assert logic_cosim.standin("sky130_fd_sc_hd__dfrtp_2") == "sky130_fd_sc_hd__buf_2"
    assert logic_cosim.standin("sky130_fd_sc_hd__dfstp_1") == "sky130_fd_sc_hd__buf_1"


def test_core_ports_are_inputs_then_flip_flops_then_digital_outputs():
    cells = netlist()
    transistors, fed, receivers, core = logic_cosim.split(cells)
    text, inputs, outputs, feeds = logic_cosim.verilog(cells, core, fed, receivers, "small")
    assert inputs == ["clk", "rst_n", "decision", "echo_sample_out", "echo_state_out", "echo_data"]
    assert outputs == ["sample_out", "state_out", "data"]
    assert "assign sample_out = sample;" in text
    assert "sky130_fd_sc_hd__clkinv_1" in text and "sky130_fd_sc_hd__nor2_1" not in text
    # every output is checked against its echo from the circuit
    assert text.count("cosim lost edge:") == len(outputs)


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
