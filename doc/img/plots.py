"""Datasheet plots from the model sweep in build/sweep: spectrum, ramp linearity and held-sample error.

usage: python3 doc/img/plots.py build/sweep doc/img
"""

import io
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "sweep"))

import run  # noqa: E402
from analysis.linearity import pick_worst  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
WIDTH_IN = 8.0
HEIGHT_IN = 4.5
DPI = 100
MAX_BYTES = 80_000
FULL_SCALE_CODES = 512


class PlotError(RuntimeError):
    pass


def worst_corner(sndr_db):
    """Corner of the lowest SNDR, from a mapping of corner to dB."""
    if not sndr_db:
        raise PlotError("no corner to pick from")
    try:
        return pick_worst(dict(sndr_db), mode="min").index
    except (TypeError, ValueError) as error:
        raise PlotError(f"SNDR by corner {sndr_db}: {error}") from None


def read_codes(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: {error}") from None
    try:
        codes = np.array([int(word) for word in text.split()])
    except ValueError:
        raise PlotError(f"{path}: a line is not a whole code") from None
    if codes.size < 8 or codes.min() < 0 or codes.max() >= 2 * FULL_SCALE_CODES:
        raise PlotError(f"{path}: {codes.size} codes, or a code outside 0 to {2 * FULL_SCALE_CODES - 1}")
    return codes


def spectrum_dbfs(codes):
    """Amplitude of every bin from DC to Nyquist in dB against a full-scale sine, with no window."""
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1 or record.size < 8 or not np.all(np.isfinite(record)):
        raise PlotError("a finite record of at least 8 codes is expected")
    count = record.size
    amplitude = 2 * np.abs(np.fft.rfft(record - record.mean())) / count
    # DC and an even record's Nyquist bin have no mirror
    amplitude[0] /= 2
    if count % 2 == 0:
        amplitude[-1] /= 2
    return 20 * np.log10(np.maximum(amplitude, 1e-12) / FULL_SCALE_CODES)


def read_linearity(path):
    """Noise-on and noise-off ramp figures that sweep/run.py wrote for one corner."""
    try:
        measured = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    ramps = {}
    for key in ("ramp_noise_on", "ramp_noise_off"):
        try:
            dnl = np.asarray(measured[key]["dnl"], dtype=float)
            inl = np.asarray(measured[key]["inl"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise PlotError(f"{path}: no readable {key}") from None
        # dnl of codes 1 to 1022, inl at the transitions into codes 1 to 1023
        inner = 2 * FULL_SCALE_CODES - 2
        if dnl.shape != (inner,) or inl.shape != (inner + 1,):
            raise PlotError(f"{path}: {key} must hold {inner} DNL and {inner + 1} INL values")
        if not (np.all(np.isfinite(dnl)) and np.all(np.isfinite(inl))):
            raise PlotError(f"{path}: {key} holds a value that is not finite")
        ramps[key] = (dnl, inl)
    return ramps


def netlist_source(text):
    """Words for the netlists of a bench run, from the list that sweep/run.py reads."""
    cells = [cell.strip() for cell in text.split(",") if cell.strip()]
    if text == "unknown" or not cells:
        raise PlotError("the bench run's netlists are not known")
    extracted = [cell.removesuffix(" (extracted)") for cell in cells if cell.endswith(" (extracted)")]
    if not extracted:
        return "schematics"
    return f"schematics, {' and '.join(extracted)} extracted"


def read_corner(runs, corner):
    runs = Path(runs)
    try:
        figures, _ = run.read_bench(runs, corner)
        curve = run.held_curve(figures)
    except run.SweepError as error:
        raise PlotError(f"{corner}: {error}") from None
    folder = run.bench_folder(runs, corner)
    return {
        "source": netlist_source(run.netlists(runs, corner)),
        "figures": figures,
        "curve": curve,
        "codes": read_codes(folder / "sine_codes.txt"),
        "ramps": read_linearity(runs / "measure" / corner / "figures.json"),
    }


def save(figure, path):
    from PIL import Image

    # a palette of 128 colours keeps a noisy trace well under the size limit
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    image.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")


def draw_spectrum(plt, path, corner, data):
    figures = data["figures"]
    codes = data["codes"]
    dbfs = spectrum_dbfs(codes)
    frequency_khz = np.arange(dbfs.size) * run.RATE / codes.size / 1e3
    level_dbfs = 20 * np.log10(figures["input_amplitude_v"] / figures["full_scale_v"])
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    axes.plot(frequency_khz[1:], dbfs[1:], linewidth=0.7, color="tab:blue")
    axes.set_xlim(0, run.RATE / 2e3)
    axes.set_ylim(-130, 5)
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("amplitude (dBFS)")
    axes.set_title(f"Model spectrum at {corner}, the lowest SNDR of three corners\n"
                   f"real-number model, parameters from block simulations ({data['source']})", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.text(0.02, 0.96,
              f"{codes.size} samples at {run.RATE / 1e6:g} MS/s, {figures['input_frequency_khz']:.1f} kHz, "
              f"{level_dbfs:.1f} dBFS, noise on\nSNDR {figures['sndr_db']:.2f} dB, ENOB {figures['enob']:.2f}, "
              f"SFDR {figures['sfdr_db']:.1f} dBc, THD {figures['thd_db']:.1f} dBc",
              transform=axes.transAxes, va="top", fontsize=8,
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.5})
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def draw_linearity(plt, path, corner, data):
    codes = np.arange(1, 2 * FULL_SCALE_CODES)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(WIDTH_IN, HEIGHT_IN))
    styles = {"ramp_noise_on": ("noise on", "0.65", 0.6), "ramp_noise_off": ("noise off", "tab:blue", 0.8)}
    for key, (label, color, width) in styles.items():
        dnl, inl = data["ramps"][key]
        upper.plot(codes[:-1], dnl, color=color, linewidth=width, label=label)
        lower.plot(codes, inl, color=color, linewidth=width, label=label)
    upper.set_ylabel("DNL (LSB)")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("output code (INL at the transition into the code)")
    lower.set_xlim(0, 2 * FULL_SCALE_CODES - 1)
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    upper.legend(loc="upper right", fontsize=8, ncol=2)
    upper.set_title(f"Model ramp DNL and INL at {corner}, {run.SAMPLES_PER_CODE} samples a code\n"
                    f"real-number model, parameters from block simulations ({data['source']})", fontsize=10)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def draw_held(plt, path, corners):
    figure, axes = plt.subplots(figsize=(WIDTH_IN, HEIGHT_IN))
    colors = ["black", "tab:blue", "tab:red"]
    for (corner, data), color in zip(corners.items(), colors):
        inputs, errors = data["curve"]
        axes.plot(inputs, errors, marker="o", markersize=3, linewidth=0.8, color=color, label=corner)
    axes.axhline(0, color="0.5", linewidth=0.5)
    axes.set_xlabel("differential input (V)")
    axes.set_ylabel("held-sample error from best line (LSB)")
    sources = sorted({data["source"] for data in corners.values()})
    axes.set_title("Held sample brought to balance by the array, three corners\n"
                   f"transistor-level held-sample deck of the model bench ({'; '.join(sources)})", fontsize=10)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    runs, output = Path(argv[0]), Path(argv[1])
    try:
        corners = {corner: read_corner(runs, corner) for corner in CORNERS}
        worst = worst_corner({corner: data["figures"]["sndr_db"] for corner, data in corners.items()})

        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        plt.rcParams.update({"font.size": 9})

        output.mkdir(parents=True, exist_ok=True)
        draw_spectrum(plt, output / "model_spectrum.png", worst, corners[worst])
        draw_linearity(plt, output / "model_linearity.png", worst, corners[worst])
        draw_held(plt, output / "held_sample.png", corners)
    except PlotError as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    print(f"plots.py: worst corner {worst} at {corners[worst]['figures']['sndr_db']:.4g} dB, plots in {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
