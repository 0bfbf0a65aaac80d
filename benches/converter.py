"""Whole-converter transients for the command benches dc and wake.

Each run writes an ngspice deck in $SIGNOFF_DIR from the corner's header, the
cells' netlist and the hand-written levels, and reads the figures back through
the strict record reader. Any ngspice error or failed measure stops the bench.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.records import RecordError, parse_record  # noqa: E402

PERIOD = 62.5e-9
EDGE = 1e-9
BITS = 10
CYCLES_PER_CONVERSION = 16
LEVELS = [ROOT / "spice/sampling_switch.spice", ROOT / "spice/comparator.spice", ROOT / "spice/sar_adc.spice"]
COSIM_LOGIC = ROOT / "build/netlists/sar_logic_cosim.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# the logic's views: the synthesised netlist of kit cells, or the same gate netlist co-simulated in Icarus
TRANSISTORS = "transistors"
COSIM = "cosim"
ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"no such vector|unable to open|too (few|many) parameters|failed!", re.I | re.M)


# Icarus cannot step back when ngspice rejects a time step, so an input that arrives inside a rejected step
# reaches the logic late, and the shim says so. Up to LATE_INPUT_S of lateness is accepted
REVERSAL = re.compile(r"^Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$", re.M)
LATE_INPUT_S = 0.1e-9
# the co-simulation's output delays, the first as the wrapper has it, and its message for an output that did
# not reach the circuit
COSIM_DELAYS = ("0.5n", "0.45n", "0.55n")
LOST = re.compile(r"^cosim lost edge:.*$", re.M)


class BenchError(RuntimeError):
    pass


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vref = float(os.environ["SIGNOFF_VREF"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.minutes = {}
            self.late_input_s = {}
            self.reruns = {}
        except KeyError as missing:
            raise BenchError(f"{missing} is not set: run this bench through signoff") from None


def without_includes(path):
    """A deck or level with its .include lines taken out, since the netlist brings the cells."""
    return "\n".join(line for line in path.read_text().split("\n")
                     if not re.match(r"\s*\.include\b", line, re.I) and line.strip().lower() != ".end")


def kit_cells(corner, body):
    """The kit's standard cells that a deck instantiates and the netlist does not define."""
    defined = set(re.findall(r"^\.subckt\s+(\S+)", corner.netlist.read_text(), re.I | re.M))
    wanted = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)\s*$", body, re.M)) - defined)
    if not wanted:
        return ""
    try:
        library = KIT_CELLS.read_text()
    except OSError as error:
        raise BenchError(f"kit cells: {error}") from None
    texts = []
    for cell in wanted:
        found = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends\b.*?$", library, re.M | re.S)
        if not found:
            raise BenchError(f"kit cells: {cell} is not in {KIT_CELLS}")
        texts.append(found[0])
    return "\n".join(texts)


def with_logic(corner, text, logic):
    """The deck's text with every instance of sar_logic in the chosen view."""
    if logic == TRANSISTORS:
        return text
    if logic != COSIM:
        raise BenchError(f"unknown view of the logic: {logic}")
    try:
        wrapper = COSIM_LOGIC.read_text()
    except OSError as error:
        raise BenchError(f"co-simulated logic: {error}; run make netlists") from None
    text, count = re.subn(r"^([^.*].*\s)sar_logic\s*$", r"\1sar_logic_cosim", text, flags=re.M)
    if count == 0:
        raise BenchError("no instance of sar_logic to co-simulate")
    return f"{wrapper}\n{kit_cells(corner, wrapper)}\n{text}"


def simulate(corner, name, body, names, logic=TRANSISTORS):
    deck = corner.folder / f"{name}.sp"
    log = corner.folder / f"{name}.log"
    # device probes go to the devices that the netlist has, since a drawn block's devices lose their names
    from probes import resolve
    levels = "\n".join(without_includes(path) for path in LEVELS)
    body = resolve(body, corner.netlist.read_text(), levels)
    circuit = with_logic(corner, f"{levels}\n{body}", logic)
    if logic == COSIM and f"delay={COSIM_DELAYS[0]}" not in circuit:
        raise BenchError(f"the co-simulated logic's wrapper has no output delay of {COSIM_DELAYS[0]}")
    began = time.monotonic()
    corner.reruns[name] = 0
    # a deck whose logic lost an output edge on its way into the circuit is run again with the next output
    # delay of the co-simulation, and fails once every delay has lost one
    for delay in COSIM_DELAYS if logic == COSIM else (None,):
        text = circuit if delay is None else circuit.replace(f"delay={COSIM_DELAYS[0]}", f"delay={delay}")
        deck.write_text(f"* {name} at {corner.name}\n.include \"{corner.header}\"\n.include \"{corner.netlist}\"\n"
                        f"{text}\n.end\n")
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=corner.folder)
        output = done.stdout + done.stderr
        lost = LOST.findall(output)
        if not lost:
            break
        (corner.folder / f"{name}.lost_{delay}.log").write_text(output)
        corner.reruns[name] += 1
    log.write_text(output)
    corner.minutes[name] = (time.monotonic() - began) / 60
    if lost:
        raise BenchError(f"the co-simulated logic lost an output edge in {name} with every output delay "
                         f"({lost[0].strip()}); see {log}")
    lateness = [float(ahead) - float(target) for ahead, target in REVERSAL.findall(output)]
    corner.late_input_s[name] = max(lateness, default=0.0)
    if lateness and max(lateness) > LATE_INPUT_S:
        raise BenchError(f"an input reached the co-simulated logic {max(lateness) * 1e9:.3g} ns late in {name}; "
                         f"see {log}")
    output = REVERSAL.sub("", output)
    if done.returncode != 0 or (found := ERROR.search(output)):
        problem = found[0] if done.returncode == 0 else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed in {name} ({problem}); see {log}")
    # a max or find measure appends the time at which it was taken
    lines = [re.sub(r"\s+at\s*=.*$", "", line) for line in done.stdout.split("\n")
             if re.match(rf"\s*({'|'.join(names)})\s*=", line)]
    try:
        return parse_record("\n".join(lines), expected=names, source=str(log))
    except RecordError as error:
        raise BenchError(str(error)) from None


def pwl(points, scale=1.0):
    """A PWL source text from (time, level) steps, each step taking EDGE."""
    text, level = [], None
    for time, value in points:
        if level is None:
            text.append(f"0 {value * scale:.6g}")
        elif value != level:
            text += [f"{time:.6g} {level * scale:.6g}", f"{time + EDGE:.6g} {value * scale:.6g}"]
        level = value
    return "pwl(" + " ".join(text) + ")"


def clock(end, stops=()):
    """Rising edges at whole periods; no edge inside a stop (start, end)."""
    points, cycle = [(0.0, 0)], 1
    while cycle * PERIOD < end:
        rise = cycle * PERIOD
        if not any(start <= rise < stop for start, stop in stops):
            points += [(rise, 1), (rise + PERIOD / 2, 0)]
        cycle += 1
    return points


def converter_deck(corner, end, inputs, starts, clock_points, reset=1 * PERIOD, power_down=((0.0, 0),),
                   supply_ramp=None, reads=(), saves=(), measures=(), input_sources=None, reltol=None):
    """The macro with every pin driven through a real source impedance.

    inputs is a list of (time, differential volts); starts the rising edges at
    which start is seen; reads the times at which data is read.
    """
    vdd = corner.vdd
    start_points = [(0.0, 0)]
    for edge in starts:
        start_points += [(edge - PERIOD / 4, 1), (edge + PERIOD / 4, 0)]
    positive = [(time, 0.8 + value / 2) for time, value in inputs]
    negative = [(time, 0.8 - value / 2) for time, value in inputs]
    if supply_ramp:
        supplies = [f"vdda vdda 0 pwl(0 0 {supply_ramp:.6g} {vdd})", f"vddd vddd 0 pwl(0 0 {supply_ramp:.6g} {vdd})",
                    f"vref_src vref_src 0 pwl(0 0 {supply_ramp:.6g} {corner.vref})"]
        analysis = f".tran 0.5n {end:.6g} 0 0.5n uic"
    else:
        supplies = [f"vdda vdda 0 {vdd}", f"vddd vddd 0 {vdd}", f"vref_src vref_src 0 {corner.vref}"]
        analysis = f".tran 0.5n {end:.6g} 0 0.5n"
    measures = [f"meas tran r{index}b{bit} find v(d{bit}) at={time:.6g}"
                for index, time in enumerate(reads) for bit in range(BITS)] + list(measures)
    sources = input_sources or (f"vinp_src vinp_src 0 {pwl(positive)}", f"vinn_src vinn_src 0 {pwl(negative)}")
    data = " ".join(f"d{bit}" for bit in range(BITS - 1, -1, -1))
    loads = "\n".join(f"cload{bit} d{bit} 0 5f" for bit in range(BITS))
    return f"""
* supplies and reference
{chr(10).join(supplies)}
rref vref_src vref 20

* input through 100 ohm a side
{chr(10).join(sources)}
rinp vinp_src vinp 100
rinn vinn_src vinn 100

* clock and controls through 50 ohm
vclk clk_src 0 {pwl(clock_points, vdd)}
rclk clk_src clk 50
vstart start_src 0 {pwl(start_points, vdd)}
rstart start_src start 50
vrst rst_src 0 {pwl([(0.0, 0), (reset, 1)], vdd)}
rrst rst_src rst_n 50
vpd pd_src 0 {pwl(list(power_down), vdd)}
rpd pd_src pd 50

xadc vinp vinn vref vdda 0 vddd 0 clk start rst_n pd {data} done sar_adc
{loads}
cdone done 0 5f

* 1 Tohm from every node gives the floating section nodes of the array an operating
* point. Steps of at most 0.5 ns, gear integration and a tight truncation-error
* tolerance, because with looser settings ngspice crossed the latch's regeneration
* in one step and decided against 0.85 V at its inputs
.option klu rshunt=1e12 method=gear trtol=1{"" if reltol is None else f" reltol={reltol}"}
{analysis}
.save {" ".join(f"v(d{bit})" for bit in range(BITS))} v(done) {" ".join(saves)}

.control
set num_threads=1
run
{chr(10).join(measures)}
.endc
"""


def codes_at(corner, name, deck, reads, extra=(), logic=COSIM):
    """The codes read at each time, and the values of the extra measures."""
    names = [f"r{index}b{bit}" for index in range(len(reads)) for bit in range(BITS)]
    levels = simulate(corner, name, deck, names + list(extra), logic)
    return codes_from_levels(levels, len(reads), corner.vdd), {key: levels[key] for key in extra}


def codes_from_levels(levels, count, vdd):
    """Codes from the measured level of every data bit; a level between 20 and 80 % of vdd is an error."""
    codes = []
    for index in range(count):
        code = 0
        for bit in range(BITS):
            level = levels[f"r{index}b{bit}"]
            if 0.2 * vdd < level < 0.8 * vdd:
                raise BenchError(f"data bit {bit} of read {index} sits at {level:.3f} V, neither 0 nor 1")
            code |= (level > vdd / 2) << bit
        codes.append(code)
    return codes


def conversion_edges(first, count):
    """Rising edges that start conversions back to back from edge first."""
    return [(first + CYCLES_PER_CONVERSION * index) * PERIOD for index in range(count)]


def read_time(start_edge):
    """Half a cycle after the edge that loads data."""
    return start_edge + (CYCLES_PER_CONVERSION - 1 + 0.5) * PERIOD
