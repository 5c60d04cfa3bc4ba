"""Draw the datasheet's curves from the bench runs and the model's sweeps.

Usage: datasheet_plots.py OUT MODEL RUNS...
OUT is the folder for the PNG files, MODEL holds the model sweeps' CSV files,
and each of RUNS holds signoff's bench folders (spec/BENCH/CORNER/); a bench
is read from the first of RUNS that has it.
"""
import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "model"))
import scurve  # noqa: E402
import sweeps  # noqa: E402
from measure import printed  # noqa: E402

CORNERS = ("tt", "ss", "ff")
ELECTRON_FC = 1.602176634e-4
STYLE = {"tt": "-", "ss": "--", "ff": ":"}


def run_file(runs, bench, corner, name):
    for folder in runs:
        path = folder / "spec" / bench / corner / name
        if path.is_file():
            return path
    raise SystemExit(f"missing run output: spec/{bench}/{corner}/{name} in none of {', '.join(map(str, runs))}")


def columns(path, count):
    """Read wrdata's text: a time or frequency column before each vector."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * count:
        raise SystemExit(f"{path}: expected {2 * count} columns, found {data.shape}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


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
    log = run_file(runs, "wake", "tt", "run.log").read_text()
    enable_at = np.interp(0.5 * armed.max(), armed, time) - printed(log, "armed_us") * 1e-6
    fig, axes = figure()
    start = time >= enable_at - 1e-6
    axes.plot((time[start] - enable_at) * 1e6, pre_out[start], label="pre_out")
    axes.plot((time[start] - enable_at) * 1e6, aout[start], label="aout")
    axes.plot((time[start] - enable_at) * 1e6, 0.2 * armed[start], label="armed (scaled)")
    axes.set_xlabel("time from enable (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(loc="center right")
    save(fig, out, "wake.png")


def output_and_tot(runs, model, out):
    gain, gain_axes = figure()
    tot, tot_axes = figure()
    for corner in CORNERS:
        rows = read_csv(model / f"charge_sweep_{corner}.csv")
        charge = [float(row["charge_fc"]) for row in rows]
        gain_axes.plot(charge, [float(row["aout_peak_mv"]) for row in rows], STYLE[corner], label=f"model, {corner}")
        rows = read_csv(model / f"tot_curve_{corner}.csv")
        tot_axes.plot([float(row["charge_fc"]) for row in rows if row["tot_ns"]],
                      [float(row["tot_ns"]) for row in rows if row["tot_ns"]], STYLE[corner], label=f"model, {corner}")

        log = run_file(runs, "linearity", corner, "run.log").read_text()
        points = [(printed(log, f"charge_fc_{k}"), printed(log, f"aout_mv_{k}")) for k in range(8)]
        gain_axes.plot(*zip(*points), "o", markersize=4, label=f"transistors, {corner}")
        labels = ((1, "q0p5"), (2, "q1"), (5, "q2p5"))
        points = [(printed(log, f"charge_fc_{k}"), printed(log, f"tot_ns_{label}")) for k, label in labels]
        tot_axes.plot(*zip(*points), "o", markersize=4, label=f"transistors, {corner}")
        points = [(printed(log, f"charge_fc_{k}"), printed(log, f"disc_ns_{label}")) for k, label in labels]
        tot_axes.plot(*zip(*points), "x", markersize=5, label=f"disc_out, transistors, {corner}")
    gain_axes.set_xlabel("charge (fC)")
    gain_axes.set_ylabel("peak at aout (mV)")
    gain_axes.legend(fontsize=7, ncol=2)
    save(gain, out, "output_charge.png")
    tot_axes.set_xlabel("charge (fC)")
    tot_axes.set_ylabel("pre_out over the threshold (ns)")
    tot_axes.legend(fontsize=7, ncol=2)
    save(tot, out, "time_over_threshold.png")


def scan_curve(axes, path, style, label):
    """A threshold scan's points and its erfc fit, labelled from the fit."""
    if not path.is_file():
        raise SystemExit(f"missing model output: {path}")
    scan = scurve.read_scan(str(path))
    fit = scurve.fit_scan(scan, "rising")
    line = axes.plot(scan.values, scan.hits / scan.injections, "o", markersize=3)[0]
    fine = np.linspace(scan.values[0], scan.values[-1], 200)
    axes.plot(fine, scurve.probability(fine, fit.mean, fit.sigma, "rising"), style, color=line.get_color(),
              label=label(fit))


def threshold_scan(model, out):
    fig, axes = figure()
    for corner in CORNERS:
        scan_curve(axes, model / f"threshold_scan_{corner}.csv", STYLE[corner],
                   lambda fit: f"{corner}: {fit.mean:.3f} fC, sigma {fit.sigma / ELECTRON_FC:.0f} e-")
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("hits over injections")
    axes.legend(fontsize=8)
    save(fig, out, "threshold_scan.png")


def trim_codes(runs, out):
    fig, axes = figure()
    for corner in CORNERS:
        log = run_file(runs, "trim", corner, "run.log").read_text()
        gain = printed(log, "pre_mv_fc")
        codes, trips = [], []
        for line in log.splitlines():
            words = line.split()
            if len(words) == 7 and words[0] == "code" and words[2] == "trip":
                codes.append(int(words[1]))
                trips.append(float(words[3]))
        if codes != list(range(-15, 16)):
            raise SystemExit(f"the trim run at {corner} does not give one trip for each code from -15 to 15")
        trips = np.array(trips)
        shift = -(trips - trips[15]) / gain
        axes.plot(codes, shift, STYLE[corner], marker="o", markersize=2.5, label=f"{corner}, {gain:.1f} mV/fC")
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold shift (fC)")
    axes.legend(fontsize=8)
    save(fig, out, "trim_codes.png")


def trim_dispersion(runs, out):
    offsets = sweeps.read_offsets(run_file(runs, "offset", "tt_sample_1", "run.log").parent.parent)
    fig, axes = figure()
    before = (offsets[:, 0] - offsets[:, 0].mean()) / ELECTRON_FC
    after = (offsets[:, 1] - offsets[:, 1].mean()) / ELECTRON_FC
    bins = np.linspace(-450, 450, 37)
    axes.hist(before, bins, alpha=0.6, label=f"before trim, sigma {before.std(ddof=1):.0f} e-")
    axes.hist(after, bins, alpha=0.6, label=f"after trim, sigma {after.std(ddof=1):.0f} e-")
    axes.set_xlabel("threshold offset (e-)")
    axes.set_ylabel("samples")
    axes.legend(fontsize=8)
    save(fig, out, "trim_dispersion.png")


def trim_scans(model, out):
    fig, axes = figure()
    for key, style in (("before", "--"), ("after", "-")):
        scan_curve(axes, model / f"trim_scan_{key}_tt.csv", style,
                   lambda fit: f"{key} trim: sigma {fit.sigma / ELECTRON_FC:.0f} e-")
    axes.set_xlabel("charge (fC)")
    axes.set_ylabel("hits over injections, 30 pixels")
    axes.legend(fontsize=8)
    save(fig, out, "trim_scans.png")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    parser.add_argument("out")
    parser.add_argument("model")
    parser.add_argument("runs", nargs="+")
    options = parser.parse_args()
    out, model = pathlib.Path(options.out), pathlib.Path(options.model)
    runs = [pathlib.Path(folder) for folder in options.runs]
    out.mkdir(parents=True, exist_ok=True)
    output_and_tot(runs, model, out)
    threshold_scan(model, out)
    trim_codes(runs, out)
    trim_dispersion(runs, out)
    trim_scans(model, out)
    noise_density(runs, out)
    supply_rejection(runs, out)
    wake(runs, out)


if __name__ == "__main__":
    main()
