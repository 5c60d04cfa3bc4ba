"""Draw the datasheet's curves from the bench runs and the model's sweeps.

Usage: datasheet_plots.py RUNS MODEL OUT
RUNS holds signoff's bench folders (BENCH/CORNER/ under spec/), MODEL the
model sweeps' CSV files, OUT the folder for the PNG files.
"""
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import scurve  # noqa: E402

CORNERS = ("tt", "ss", "ff")
STYLE = {"tt": "-", "ss": "--", "ff": ":"}


def run_file(runs, bench, corner, name):
    path = runs / "spec" / bench / corner / name
    if not path.is_file():
        raise SystemExit(f"missing run output: {path}")
    return path


def columns(path, count):
    """Read wrdata's text: a time or frequency column before each vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {2 * count} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def figures(path):
    """The 'name = number' lines of a run log."""
    values = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*([a-z_0-9]+)\s*=\s*(-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return values


def read_csv(path):
    if not path.is_file():
        raise SystemExit(f"missing model output: {path}")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no rows")
    return rows


def figure():
    fig, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(out / name)
    plt.close(fig)


def noise_density(runs, out):
    fig, axes = figure()
    for corner in CORNERS:
        frequency, (density,) = columns(run_file(runs, "noise", corner, "noise_density.txt"), 1)
        axes.loglog(frequency, density * 1e9, STYLE[corner], label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at aout (nV/sqrt(Hz))")
    axes.legend()
    save(fig, out, "noise_density.png")


def supply_rejection(runs, out):
    fig, axes = figure()
    for corner in CORNERS:
        frequency, (to_pre, to_aout) = columns(run_file(runs, "supply", corner, "supply_rejection.txt"), 2)
        axes.semilogx(frequency, 20 * np.log10(to_aout), STYLE[corner], label=f"aout, {corner}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("vdda to aout (dB)")
    axes.legend()
    save(fig, out, "supply_rejection.png")


def wake(runs, out):
    time, (aout, pre_out, armed, hit) = columns(run_file(runs, "wake", "tt", "wake_waveform.txt"), 4)
    log = figures(run_file(runs, "wake", "tt", "run.log"))
    enable_at = np.interp(0.5 * armed.max(), armed, time) - log["armed_us"] * 1e-6
    fig, axes = figure()
    start = time >= enable_at - 1e-6
    axes.plot((time[start] - enable_at) * 1e6, pre_out[start], label="pre_out")
    axes.plot((time[start] - enable_at) * 1e6, aout[start], label="aout")
    axes.plot((time[start] - enable_at) * 1e6, 0.2 * armed[start], label="armed (scaled)")
    axes.set_xlabel("time from enable (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(loc="center right")
    save(fig, out, "wake.png")


def main(runs, model, out):
    runs, model, out = pathlib.Path(runs), pathlib.Path(model), pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    noise_density(runs, out)
    supply_rejection(runs, out)
    wake(runs, out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
