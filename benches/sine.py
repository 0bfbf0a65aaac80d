"""A coherent near-Nyquist sine converted by the whole circuit, in decks that run side by side."""

import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from converter import BITS, BenchError, PERIOD, clock, codes_at, conversion_edges, converter_deck, read_time
from model_blocks import convert
from analysis.spectrum import analyse_distortion, analyse_sine, coherent_frequency, enob

RATE = 1e6
LEVEL_DBFS = -1.0
FIRST_EDGE = 8
# tracking ends on the falling edge after edge 4 of a conversion
SAMPLING_CYCLES = 4.5
# the top plates are read this long before that edge for the tracking lag, while the switches still conduct
TRACKING_READ_S = 1e-9


@dataclass
class SineRecord:
    frequency_hz: float
    cycles: int
    amplitude_v: float
    codes: np.ndarray
    instants_s: np.ndarray
    tracking_lag_s: float
    inputs_v: np.ndarray
    model_codes: np.ndarray
    minutes: float


def sources(frequency, amplitude, phase):
    """Input sources of the converter deck, a sine of the given phase at time zero, differential amplitude."""
    degrees = math.degrees(phase) % 360
    return (f"vinp_src vinp_src 0 sin(0.8 {amplitude / 2:.9g} {frequency:.9g} 0 0 {degrees:.9g})",
            f"vinn_src vinn_src 0 sin(0.8 {-amplitude / 2:.9g} {frequency:.9g} 0 0 {degrees:.9g})")


def part_deck(corner, frequency, amplitude, first_sample, count, cycles, samples):
    """count conversions back to back, the first taking sample first_sample of the record near its nominal
    instant; each switch's turn-off is measured, since a lag of a few ns moves a near-Nyquist input by
    several LSB near its zero crossings."""
    starts = conversion_edges(FIRST_EDGE, count)
    nominal = starts[0] + SAMPLING_CYCLES * PERIOD
    phase = 2 * math.pi * cycles * first_sample / samples - 2 * math.pi * frequency * nominal
    reads = [read_time(edge) for edge in starts]
    end = reads[-1] + PERIOD
    names, measures = [], []
    for index, edge in enumerate(starts):
        window = f"from={edge + 4 * PERIOD:.6g} to={edge + 5.5 * PERIOD:.6g}"
        names.append(f"track{index}")
        measures.append(f"meas tran track{index} find top_diff at={edge + SAMPLING_CYCLES * PERIOD - TRACKING_READ_S:.6g}")
        for side in "pn":
            name = f"off_{side}{index}"
            names.append(name)
            measures.append(f"meas tran {name} when gate_drive_{side}=0.2 fall=1 {window}")
    lets = [f"let gate_drive_{side} = v(xadc.xsample_{side}.xswitch.g) - v(xadc.top_{side})" for side in "pn"]
    lets.append("let top_diff = v(xadc.top_p) - v(xadc.top_n)")
    saves = [f"v(xadc.xsample_{side}.xswitch.g) v(xadc.top_{side})" for side in "pn"]
    deck = converter_deck(corner, end, [(0.0, 0.0)], starts, clock(end), reads=reads, saves=saves,
                          measures=lets + measures, input_sources=sources(frequency, amplitude, phase))
    return deck, reads, names, phase, starts


def tracking_lag(frequency, amplitude, phases, read_times, tracked):
    """How far the top plates lag the source while tracking, the median over the conversions read on the
    steeper half of the sine, from a first-order solve of source(t - lag) = top plates."""
    omega = 2 * math.pi * frequency
    lags = []
    for time, value, phase in zip(read_times, tracked, phases):
        slope = amplitude * omega * math.cos(omega * time + phase)
        if abs(slope) > amplitude * omega / 2:
            lags.append((amplitude * math.sin(omega * time + phase) - value) / slope)
    if not lags:
        raise BenchError("transistor sine: no conversion on the steep half of the sine to read the tracking lag")
    return float(np.median(lags))


def convert_sine(corner, parameter_path, full_scale_v, samples, parts, name="sine_transistors"):
    """Transistor codes of a coherent sine at -1 dBFS of full_scale_v, and the model's codes, noise off, at
    the switches' measured turn-off. The model holds its input at that instant less the tracking lag that the
    decks measure, because it takes its held-sample curve from DC inputs, which no lag moves."""
    if samples % parts:
        raise BenchError(f"{samples} conversions do not split into {parts} equal decks")
    frequency, cycles = coherent_frequency(samples, RATE)
    amplitude = full_scale_v * 10 ** (LEVEL_DBFS / 20)
    count = samples // parts

    def run(part):
        deck, reads, names, phase, starts = part_deck(corner, frequency, amplitude, part * count, count, cycles,
                                                      samples)
        codes, values = codes_at(corner, f"{name}_{part}", deck, reads, names)
        instants = [(values[f"off_p{index}"] + values[f"off_n{index}"]) / 2 for index in range(count)]
        read_times = [edge + SAMPLING_CYCLES * PERIOD - TRACKING_READ_S for edge in starts]
        tracked = [values[f"track{index}"] for index in range(count)]
        return codes, instants, [phase] * count, read_times, tracked

    with ThreadPoolExecutor(max_workers=parts) as pool:
        results = list(pool.map(run, range(parts)))
    codes = np.concatenate([result[0] for result in results])
    instants = np.concatenate([result[1] for result in results])
    phases = np.concatenate([result[2] for result in results])
    lag = tracking_lag(frequency, amplitude, phases, np.concatenate([result[3] for result in results]),
                       np.concatenate([result[4] for result in results]))
    volts = amplitude * np.sin(2 * math.pi * frequency * (instants - lag) + phases)
    model_codes = convert(corner, f"{name}_model", parameter_path, volts, noise=False)
    minutes = sum(corner.minutes[f"{name}_{part}"] for part in range(parts))
    return SineRecord(frequency, cycles, amplitude, codes, instants, lag, volts, model_codes, minutes)


def figures(record, prefix="transistor_"):
    """Printed figures of a transistor sine record."""
    try:
        spectrum = analyse_sine(record.codes, record.cycles)
        distortion = analyse_distortion(record.codes, record.cycles)
    except ValueError as error:
        raise BenchError(f"transistor sine: {error}") from None
    difference = np.abs(record.codes - record.model_codes)
    if not np.all((record.codes >= 0) & (record.codes < 2 ** BITS)):
        raise BenchError("transistor sine: a code out of range")
    return {
        f"{prefix}samples": len(record.codes),
        f"{prefix}frequency_khz": record.frequency_hz / 1e3,
        f"{prefix}sndr_db": spectrum.sndr_db,
        f"{prefix}enob": enob(spectrum.sndr_db),
        f"{prefix}sfdr_db": distortion.sfdr_db,
        f"{prefix}thd_db": distortion.thd_db,
        f"{prefix}model_difference_lsb": int(difference.max()),
        f"{prefix}model_differing_codes": int(np.count_nonzero(difference)),
        f"{prefix}tracking_lag_ns": record.tracking_lag_s * 1e9,
        f"{prefix}deck_minutes": record.minutes,
    }
