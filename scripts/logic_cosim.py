#!/usr/bin/env python3
"""Split the synthesised SAR logic for co-simulation in ngspice's d_cosim.

Writes the Verilog of the co-simulated part and a SPICE subcircuit with the
ports of the transistor netlist. The cut lies at the flip-flops' outputs: every
cell between a flip-flop output (or a module input) and a port that an analog
block sees stays a kit cell of transistors, each flip-flop that feeds such a
path is a kit cell of transistors too, clocked by the circuit's clock with its
next state bridged out of the co-simulation, and the cells that take the
comparator's outputs are transistors with their outputs bridged back in.
"""

import argparse
import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_netlist import SUPPLY, bit_names, kit_pins, port_list  # noqa: E402

CELL_OUTPUTS = {"Y", "X", "Q", "Q_N", "HI", "LO"}
# ports that only the SoC reads, and ports that an analog block drives
DIGITAL_OUTPUTS = {"data", "done"}
ECHO = "echo_"
NEXT = "_next_state"
RESET = "rst_n"
LOST = "cosim lost edge:"
ANALOG_INPUTS = {"cmp_p", "cmp_n"}


def is_flop(kind):
    return re.match(r"sky130_fd_sc_hd__df", kind) is not None


CLOCKS = {"CLK", "CLK_N"}


class Netlist:
    def __init__(self, module):
        self.module = module
        self.cells = module["cells"]
        self.names = bit_names(module)
        self.driver = {}
        for name, cell in self.cells.items():
            for pin, bits in cell["connections"].items():
                if pin in CELL_OUTPUTS:
                    for bit in bits:
                        self.driver[bit] = name
        self.inputs = {bit: name for name, port in module["ports"].items() if port["direction"] == "input"
                       for bit in port["bits"]}

    def net(self, bit):
        if bit in ("0", "1"):
            sys.exit(f"constant {bit} reached a cell pin; run hilomap before writing the netlist")
        return re.sub(r"[^\w\[\]]", "_", self.names[bit]).lstrip("_") or f"n{bit}"

    def cell_inputs(self, name):
        return [bit for pin, bits in self.cells[name]["connections"].items() if pin not in CELL_OUTPUTS
                for bit in bits]

    def cell_output(self, name):
        outputs = [bits[0] for pin, bits in self.cells[name]["connections"].items() if pin in CELL_OUTPUTS]
        if len(outputs) != 1:
            sys.exit(f"{name} has {len(outputs)} outputs")
        return outputs[0]

    def port_bits(self, names):
        return [bit for name, port in self.module["ports"].items() if name in names for bit in port["bits"]]


def split(netlist):
    """The transistor cells, the flip-flops that feed them, and the co-simulated cells."""
    analog_ports = [name for name, port in netlist.module["ports"].items()
                    if port["direction"] == "output" and name not in DIGITAL_OUTPUTS]
    analog_input_bits = set(netlist.port_bits(ANALOG_INPUTS))

    # cells that take the comparator's outputs
    receivers = {name for name, cell in netlist.cells.items()
                 if set(netlist.cell_inputs(name)) & analog_input_bits}
    for name in receivers:
        if is_flop(netlist.cells[name]["type"]) or set(netlist.cell_inputs(name)) - analog_input_bits:
            sys.exit(f"{name} mixes the comparator's outputs with other nets")

    # back from the analog-facing ports to flip-flops and module inputs
    transistors, fed = set(), set()
    pending = list(netlist.port_bits(analog_ports))
    while pending:
        bit = pending.pop()
        if bit in netlist.inputs:
            if bit in analog_input_bits:
                sys.exit("a comparator output reaches an analog-facing port")
            continue
        name = netlist.driver.get(bit)
        if name is None:
            sys.exit(f"net {netlist.net(bit)} has no driver")
        if is_flop(netlist.cells[name]["type"]):
            fed.add(name)
        elif name not in transistors:
            transistors.add(name)
            pending += netlist.cell_inputs(name)

    # the reset and set of those flip-flops come from module inputs through transistors as well
    pending = [bit for name in fed for pin, bits in netlist.cells[name]["connections"].items()
               if pin not in CELL_OUTPUTS | CLOCKS | {"D"} for bit in bits]
    while pending:
        bit = pending.pop()
        if bit in netlist.inputs:
            continue
        name = netlist.driver[bit]
        if is_flop(netlist.cells[name]["type"]):
            sys.exit(f"the reset of an analog-facing flip-flop comes from flip-flop {name}")
        if name not in transistors:
            transistors.add(name)
            pending += netlist.cell_inputs(name)

    # back from every flip-flop input and digital output to what the co-simulation must compute
    core = set()
    pending = [bit for name in netlist.cells if is_flop(netlist.cells[name]["type"])
               for bit in netlist.cell_inputs(name)] + netlist.port_bits(DIGITAL_OUTPUTS)
    core.update(name for name in netlist.cells if is_flop(netlist.cells[name]["type"]))
    while pending:
        bit = pending.pop()
        if bit in netlist.inputs:
            continue
        name = netlist.driver[bit]
        if name in receivers or name in core:
            continue
        core.add(name)
        pending += netlist.cell_inputs(name)
    return transistors, fed, receivers, core


def verilog(netlist, core, fed, receivers, top):
    """The co-simulated part: module inputs, bridged receiver outputs and echoes in, the next state of the
    analog-facing flip-flops and the digital ports out, each a scalar in declaration order."""
    used = {bit for name in core for bits in netlist.cells[name]["connections"].values() for bit in bits}
    inputs = [name for name, port in netlist.module["ports"].items()
              if port["direction"] == "input" and name not in ANALOG_INPUTS and set(port["bits"]) & used]
    inputs += [netlist.net(netlist.cell_output(name)) for name in sorted(receivers)]
    feeds = [netlist.net(netlist.cell_output(name)) for name in sorted(fed)]
    digital = [label for name in netlist.module["ports"] if name in DIGITAL_OUTPUTS
               for label in port_labels(netlist.module["ports"][name], name)]
    outputs = [f"{net}{NEXT}" for net in feeds] + digital

    def ident(text):
        name = re.sub(r"[^\w]", "_", text)
        return f"n{name}" if name[0].isdigit() else name

    # the flip-flops in the circuit and the digital ports come back through bridges of their own
    checked = feeds + digital
    inputs += [f"{ECHO}{ident(name)}" for name in checked]

    lines = [f"// {top}_core: generated by scripts/logic_cosim.py from the Yosys netlist, not hand-written",
             "`timescale 1ns / 1ps", "",
             f"module {top}_core (" + ", ".join(ident(name) for name in inputs + outputs) + ");"]
    lines += [f"  input {ident(name)};" for name in inputs]
    lines += [f"  output {ident(name)};" for name in outputs]
    wires = sorted({netlist.net(bit) for bit in used} - set(inputs) - set(digital))
    lines += [f"  wire {ident(name)};" for name in wires]
    for label in digital:
        bit = port_bit(netlist.module, label)
        lines.append(f"  assign {ident(label)} = {ident(netlist.net(bit))};" if netlist.net(bit) != label else "")
    flops = {netlist.net(netlist.cell_output(name)): name for name in fed}
    for net in feeds:
        lines.append(f"  assign {ident(net)}{NEXT} = {ident(netlist.net(netlist.cells[flops[net]]['connections']['D'][0]))};")
    for index, name in enumerate(sorted(core)):
        cell = netlist.cells[name]
        pins = ", ".join(f".{pin}({ident(netlist.net(bits[0]))})" for pin, bits in sorted(cell["connections"].items()))
        lines.append(f"  {cell['type']} cell{index} ({pins});")

    # ngspice can drop an output edge of d_cosim when it rejects a time step, and the circuit then keeps the
    # old level with no message. Every flip-flop and port that has been steady for 2 ns must agree with its
    # echo from the circuit
    # the check waits for rst_n, since the circuit's flip-flops hold nothing while its supply ramps up
    lines.append("  // state against its echoes")
    lines.append("  realtime released = 0.0;")
    lines.append(f"  always @({RESET}) released = $realtime;")
    for index, name in enumerate(checked):
        lines.append(f"  realtime changed{index} = 0.0;")
        lines.append(f"  always @({ident(name)}) changed{index} = $realtime;")
    lines.append("  always #0.5 begin")
    # a flip-flop's echo is read through an inverter in the circuit, so it is the inverse of the state
    for index, name in enumerate(checked):
        expected = f"~{ident(name)}" if name in feeds else ident(name)
        lines.append(f"    if ({RESET} === 1'b1 && $realtime - released > 2.0 && $realtime - changed{index} > 2.0 && "
                     f"{ECHO}{ident(name)} !== {expected})")
        lines.append(f"      $display(\"{LOST} {name} is %b in the logic and %b in the circuit at %0.3f ns\", "
                     f"{ident(name)}, {ECHO}{ident(name)}, $realtime);")
    lines.append("  end")
    lines.append("endmodule")
    return "\n".join(line for line in lines if line != "") + "\n", inputs, outputs, feeds


def port_labels(port, name):
    width = len(port["bits"])
    return [name] if width == 1 else [f"{name}[{index}]" for index in reversed(range(width))]


def port_bit(module, label):
    found = re.match(r"(\w+)(?:\[(\d+)\])?$", label)
    port = module["ports"][found[1]]
    return port["bits"][int(found[2]) if found[2] else 0]


def spice(netlist, pins, transistors, fed, receivers, inputs, outputs, feeds, top, vvp):
    """The wrapper with the transistor netlist's ports, in order. Its own node names carry no brackets,
    since XSPICE reads a bracket in a node name as a vector."""
    def node(name):
        return re.sub(r"[^0-9A-Za-z_]", "_", name)

    def cell_line(prefix, name, replaced=None):
        cell = netlist.cells[name]
        nodes = []
        for pin in pins[cell["type"]]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
            elif replaced and pin in replaced:
                nodes.append(replaced[pin])
            elif pin in cell["connections"]:
                nodes.append(node(netlist.net(cell["connections"][pin][0])))
            else:
                sys.exit(f"pin {pin} of {name} ({cell['type']}) is not connected")
        return f"x{prefix} " + " ".join(nodes) + f" {cell['type']}"

    def digital(name):
        return f"d_{node(name)}"

    lines = [f"* {top}_cosim: generated by scripts/logic_cosim.py from the Yosys netlist, not hand-written",
             f"* the gate netlist co-simulated in Icarus ({Path(vvp).name}) with its analog-facing cells as "
             "transistors",
             f".subckt {top}_cosim " + " ".join(node(name) for name in port_list(netlist.module))]

    # each echo is read at the flip-flop's output or the port in the circuit
    # read through an inverter for the flip-flops, because their outputs are nets of the level above, whose
    # names may hold brackets
    drives = {f"{ECHO}{node(name)}": f"{node(name)}_tap" for name in feeds}
    drives.update({f"{ECHO}{node(name)}": node(name) for name in outputs[len(feeds):]})

    lines.append("* into the co-simulation")
    for name in inputs:
        lines.append(f"a_in_{node(name)} [{drives.get(name, node(name))}] [{digital(name)}] cosim_in")

    lines.append("* the gate netlist")
    lines.append(f"a_core [{' '.join(digital(name) for name in inputs)}] "
                 f"[{' '.join(digital(name) for name in outputs)}] cosim_core")

    lines.append("* analog-facing flip-flops, their next state from the co-simulation")
    flops = {netlist.net(netlist.cell_output(name)): name for name in fed}
    for index, net in enumerate(feeds):
        lines.append(f"a_out_{node(net)}{NEXT} [{digital(net + NEXT)}] [{node(net)}{NEXT}] cosim_out")
        lines.append(cell_line(f"flop{index}", flops[net], {"D": f"{node(net)}{NEXT}"}))
        lines.append(f"xtap{index} {node(net)} vss vss vdd vdd {node(net)}_tap sky130_fd_sc_hd__inv_1")

    lines.append("* digital outputs")
    for name in outputs[len(feeds):]:
        lines.append(f"a_out_{node(name)} [{digital(name)}] [{node(name)}] cosim_out")

    lines.append("* analog-facing cells and the comparator's receivers, as transistors")
    for index, name in enumerate(sorted(transistors)):
        lines.append(cell_line(f"path{index}", name))
    for index, name in enumerate(sorted(receivers)):
        lines.append(cell_line(f"receiver{index}", name))

    # one threshold at half the supply, because a band between two is an unknown state that Verilog
    # counts as two edges
    lines += [
        ".model cosim_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12",
        ".model cosim_out dac_bridge out_low=0 out_high={vdd} t_rise=0.1n t_fall=0.1n",
        # the next states change 0.5 ns after the clock, well past the flip-flops' hold. At 1 ps the output
        # delay left ngspice breakpoints too close to set, and Icarus ran ahead of steps that ngspice rejected
        f".model cosim_core d_cosim simulation=\"ivlng\" sim_args=[\"{vvp}\"] delay=0.5n",
        f".ends {top}_cosim",
    ]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("json")
    parser.add_argument("kit_spice")
    parser.add_argument("top")
    parser.add_argument("verilog_output")
    parser.add_argument("spice_output")
    parser.add_argument("vvp", help="the compiled co-simulation that the subcircuit loads")
    args = parser.parse_args()

    module = json.loads(Path(args.json).read_text())["modules"][args.top]
    netlist = Netlist(module)
    pins = kit_pins(args.kit_spice)
    transistors, fed, receivers, core = split(netlist)
    text, inputs, outputs, feeds = verilog(netlist, core, fed, receivers, args.top)
    Path(args.verilog_output).write_text(text)
    Path(args.spice_output).write_text(spice(netlist, pins, transistors, fed, receivers, inputs, outputs, feeds,
                                             args.top, str(Path(args.vvp).resolve())))
    print(f"{args.top}: {len(core)} cells co-simulated, {len(transistors)} on analog paths, {len(fed)} "
          f"flip-flops and {len(receivers)} receivers as transistors")


if __name__ == "__main__":
    main()
