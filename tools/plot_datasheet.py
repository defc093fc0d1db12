#!/usr/bin/env python3
import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))
import model_trim  # noqa: E402
import trim  # noqa: E402
from tools.decks import BenchError, read_figures  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}
SIZE = (6.0, 3.4)
DPI = 110


class PlotError(Exception):
    pass


def read_codes(path, windows=trim.WINDOWS["default"]):
    """Temperature and code of each model conversion of one length, as model_trim writes them."""
    try:
        temps, codes = model_trim.read_codes(path, windows)
    except (BenchError, ValueError) as error:
        raise PlotError(str(error)) from None
    if len(temps) < 2 or np.any(np.diff(temps) <= 0):
        raise PlotError(f"{path} holds fewer than two conversions or falling temperatures")
    return temps, codes


def read_figure(path, name):
    """A figure printed once as 'name = value' in a bench's log."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        return read_figures(path.read_text(), [name], str(path))[name]
    except BenchError as error:
        raise PlotError(str(error)) from None


def read_startup(path):
    """Time from the en edge in us, and the PTAT voltage across RP normalised to its final value."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    with path.open() as handle:
        names = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise PlotError(f"{path}: {error}") from None
    wanted = ["time", "v(en)", "v(en_late)", "v(xafe.xbias.ns2)"]
    if names != wanted or data.shape[1] != len(wanted) or len(data) < 10:
        raise PlotError(f"{path} holds {names}, not {wanted}")
    time, enable, _, ptat = data.T
    rising = np.flatnonzero((enable[:-1] < 0.8) & (enable[1:] >= 0.8))
    if len(rising) == 0:
        raise PlotError(f"{path}: en never rises")
    edge = time[rising[0]]
    final = np.interp(99.9e-6, time, ptat)
    if not final > 0:
        raise PlotError(f"{path}: the PTAT voltage is not positive at 99.9 us")
    keep = time < 100e-6
    return (time[keep] - edge) * 1e6, ptat[keep] / final


def finish(figure, axes, out, xlabel, ylabel, title):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title)
    axes.grid(alpha=0.3)
    if axes.get_legend_handles_labels()[0]:
        axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    # a palette of 64 colours keeps the committed plots small
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(out, optimize=True)


def plot_codes(runs, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        temps, codes = read_codes(runs / "model_trim" / corner / "codes_default.txt")
        axes.plot(temps, codes, color=COLOURS[corner], label=corner)
    finish(figure, axes, out, "temperature (C)", "code", "1024-clock code before trim, model")


def plot_error(runs, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        folder = runs / "model_trim" / corner
        temps, codes = read_codes(folder / "codes_default.txt")
        axes.plot(temps, trim.trimmed_errors(temps, codes), color=COLOURS[corner], linewidth=0.5,
                  label=f"{corner}, 1024 windows")
        temps, codes = read_codes(folder / "codes_fine.txt", trim.WINDOWS["fine"])
        axes.plot(temps, trim.corrected(trim.trimmed_readings(temps, codes)) - temps, color=COLOURS[corner],
                  label=f"{corner}, 8192 windows, curvature term")
    for bound in (-0.5, 0.5):
        axes.axhline(bound, color="grey", linestyle="--")
    finish(figure, axes, out, "temperature (C)", "error (C)", "error after the two-point trim at 0 and 70 C, model")


def plot_spread(runs, out):
    samples = sorted((runs / "model_trim").glob("tt_sample_*"))
    if len(samples) < 2:
        raise PlotError(f"no mismatch samples under {runs / 'model_trim'}")
    values = np.array([read_figure(sample / "command.log", "untrimmed_c") for sample in samples])
    mean = values.mean()
    sigma = values.std(ddof=1)
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.hist(values, bins=12, color="tab:blue", alpha=0.8)
    for bound in (mean - 3 * sigma, mean + 3 * sigma):
        axes.axvline(bound, color="black", linestyle="--")
    axes.axvline(-6, color="grey")
    axes.axvline(6, color="grey")
    finish(figure, axes, out, "reading at 35 C less the reading without mismatch (C)", "samples",
           f"{len(values)} mismatch samples at tt before trim, model (3 sigma dashed)")


def plot_startup(runs, out):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        for folder in sorted((runs / "startup").glob(f"{corner}_vdd_*")):
            time, ptat = read_startup(folder / "startup.dat")
            supply = folder.name.split("_vdd_")[1]
            style = "-" if supply == "1.62" else ":"
            axes.plot(time, ptat, style, color=COLOURS[corner], label=f"{corner}, {supply} V")
    if not axes.lines:
        raise PlotError(f"no start-up runs under {runs / 'startup'}")
    axes.axhspan(0.99, 1.01, color="grey", alpha=0.3)
    axes.set_xlim(-1, 8)
    finish(figure, axes, out, "time from the en edge (us)", "PTAT voltage / final value",
           "start-up from zero charge, extracted ptat_core")


PLOTS = {
    "codes": (plot_codes, "code_temperature.png"),
    "error": (plot_error, "trimmed_error.png"),
    "spread": (plot_spread, "untrimmed_spread.png"),
    "startup": (plot_startup, "startup.png"),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", type=Path, default=ROOT / "build/signoff/fervane/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots")
    parser.add_argument("plots", nargs="*", default=list(PLOTS))
    args = parser.parse_args()
    for name in args.plots:
        if name not in PLOTS:
            raise PlotError(f"no plot named {name}")
        draw, file_name = PLOTS[name]
        draw(args.runs, args.out / file_name)
        print(f"{name}: {args.out / file_name}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, ValueError, OSError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        sys.exit(1)
