"""Block simulations that give the real-number model its parameters at one corner, and the model run."""

import math
import os
import subprocess
import time

import numpy as np

from converter import BITS, ROOT, BenchError, kit_cells, simulate, without_includes
from held_sample import FULL_SCALE_GUESS_V, MID_P, measure
from analysis import model_parameters
from analysis.model_parameters import HeldRecord, ParameterError

MODEL_SOURCES = [ROOT / "model/converter_tb.sv", ROOT / "model/sar_adc_model.sv", ROOT / "rtl/sar_logic.sv"]
CAPACITANCE_FREQUENCY = 1e6


def deck_body(corner, path):
    """A bench deck without its title line, includes and .end, with the kit cells it loads with."""
    body = without_includes(path).split("\n", 1)[1]
    return kit_cells(corner, body) + "\n" + body


def held_record(corner, name, inputs_v, estimate_v=FULL_SCALE_GUESS_V, timing=False, parts=1):
    line, words, values = measure(corner, name, inputs_v, estimate_v, timing=timing, parts=parts)
    try:
        return line, HeldRecord.from_values(inputs_v, words, values), values
    except ParameterError as error:
        raise BenchError(f"{name}: {error}") from None


def array_weights_mv(corner):
    names = [f"w{bit}" for bit in range(BITS)]
    values = simulate(corner, "array_weights", deck_body(corner, ROOT / "benches/cdac_weights.sp"), names)
    return [values[name] for name in names]


def comparator_noise_v(corner):
    values = simulate(corner, "comparator_noise", deck_body(corner, ROOT / "benches/comparator_noise.sp"), ["noise_mv"])
    return values["noise_mv"] * 1e-3


def comparator_offset_v(corner):
    values = simulate(corner, "comparator_offset", deck_body(corner, ROOT / "benches/comparator_offset.sp"),
                      ["offset_mv"])
    return values["offset_mv"] * 1e-3


def sampling_capacitance_f(corner):
    """Capacitance of one top plate just after the switch opens, from its impedance at 1 MHz.

    The switch is off and the gates are still apart, as at the sampling instant. 1 Gohm to the common mode
    sets the plate's level, 0.02 % of the plate's impedance at this frequency.
    """
    vdd = corner.vdd
    mid = [(MID_P >> bit) & 1 for bit in range(BITS)]
    drivers = []
    for side in "pn":
        for bit in range(BITS):
            level = (1 - mid[bit]) if side == "p" else mid[bit]
            drivers += [f"vd{side}{bit} d{side}{bit}_src 0 {level * vdd}", f"rd{side}{bit} d{side}{bit}_src d{side}{bit} 50"]
    plates = {side: " ".join(f"b{side}{bit}" for bit in range(BITS - 1, -1, -1)) for side in "pn"}
    inputs = {side: " ".join(f"d{side}{bit}" for bit in range(BITS - 1, -1, -1)) for side in "pn"}
    body = f"""
vdda vdda 0 {vdd}
vref_src vref_src 0 {corner.vref}
rref vref_src vref 20
vcm cm 0 0.8
rinp cm vinp 100
rinn cm vinn 100
vsample sample 0 0
vsample_b sample_b 0 {vdd}
vrejoin rejoin 0 0
vcompare compare 0 0
vclk latch_clk 0 0
vpd pd 0 0

xsample_p vinp top_p sample sample_b rejoin vdda 0 sampling_switch
xsample_n vinn top_n sample sample_b rejoin vdda 0 sampling_switch
xarray top_p top_n {plates['p']} {plates['n']} 0 cdac_array
xdriver_p {inputs['p']} {plates['p']} vref 0 dac_driver
xdriver_n {inputs['n']} {plates['n']} vref 0 dac_driver
{chr(10).join(drivers)}
xbias ibias pd vdda 0 bias_gen
xcomparator top_p top_n ibias latch_clk sample rejoin compare pd cmp_p cmp_n vdda 0 comparator

rlevel_p cm top_p 1g
rlevel_n cm top_n 1g
itest 0 top_p dc 0 ac 1

.option rshunt=1e12
.ac lin 1 {CAPACITANCE_FREQUENCY:g} {CAPACITANCE_FREQUENCY:g}

.control
set num_threads=1
run
let capacitance_ff = 1e15 / (2 * pi * {CAPACITANCE_FREQUENCY:g} * abs(v(top_p)))
print capacitance_ff
.endc
"""
    values = simulate(corner, "sampling_capacitance", body, ["capacitance_ff"])
    return values["capacitance_ff"] * 1e-15


def parameters(corner, record, path):
    """Runs the blocks' own decks at the corner and writes the model's parameter file."""
    try:
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_TEMP is not set to a temperature: run this bench through signoff") from None
    try:
        values = model_parameters.parameters(
            record, array_weights_mv(corner), sampling_capacitance_f(corner), temperature_c,
            comparator_noise_v(corner), comparator_offset_v(corner))
    except ParameterError as error:
        raise BenchError(f"model parameters: {error}") from None
    model_parameters.write(values, path)
    return values


def convert(corner, name, parameter_path, inputs_v, noise, seed=1):
    """Codes that sar_logic and the model give for each input, one conversion each."""
    folder = corner.folder
    inputs_path = folder / f"{name}_inputs.txt"
    codes_path = folder / f"{name}_codes.txt"
    binary = folder / f"{name}.vvp"
    inputs_path.write_text("".join(f"{value:.12g}\n" for value in inputs_v))
    codes_path.unlink(missing_ok=True)
    build = ["iverilog", "-g2012", "-o", str(binary),
             f'-Pconverter_tb.PARAMETERS="{parameter_path}"', f'-Pconverter_tb.INPUTS="{inputs_path}"',
             f'-Pconverter_tb.CODES="{codes_path}"', f"-Pconverter_tb.NOISE={int(noise)}",
             f"-Pconverter_tb.SEED={seed}"] + [str(source) for source in MODEL_SOURCES]
    began = time.monotonic()
    for command in (build, ["vvp", "-n", str(binary)]):
        done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
        with (folder / f"{name}.log").open("a") as log:
            log.write(done.stdout + done.stderr)
        if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "error" in done.stderr.lower():
            raise BenchError(f"{command[0]} failed for {name}; see {folder / (name + '.log')}")
    corner.minutes[name] = (time.monotonic() - began) / 60
    try:
        codes = [int(line) for line in codes_path.read_text().split()]
    except (OSError, ValueError) as error:
        raise BenchError(f"{name}: unreadable codes: {error}") from None
    if len(codes) != len(inputs_v) or not all(0 <= code < 2 ** BITS for code in codes):
        raise BenchError(f"{name}: {len(codes)} codes for {len(inputs_v)} inputs, or a code out of range")
    return np.array(codes)


def ktc_noise_v(values):
    return model_parameters.ktc_noise_v(values["sampling_capacitance_f"], values["temperature_c"])


def sine(count, cycles, amplitude_v):
    return amplitude_v * np.sin(2 * math.pi * cycles * np.arange(count) / count)
