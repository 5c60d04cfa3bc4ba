import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "necpix_frontend.osdi"

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|no such command|undefined parameter|too (few|many) parameters", re.I | re.M)


class MeasureError(Exception):
    pass


def run_ngspice(deck, folder, log_name):
    """Run a deck in batch mode in folder; any error in its log is fatal."""
    log = Path(folder) / log_name
    environment = os.environ | {"OMP_NUM_THREADS": "1"}

    # signoff's start-up file sets one thread; elsewhere the folder gets its own
    if "SPICE_USERINIT_DIR" not in environment:
        (Path(folder) / ".spiceinit").write_text("set num_threads=1\n")
        environment["SPICE_USERINIT_DIR"] = str(folder)
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"ngspice on {Path(deck).name} exited with {done.returncode}, see {log}")
    if found := ERROR.search(text):
        raise MeasureError(f"ngspice on {Path(deck).name}: '{found.group(0).strip()}', see {log}")
    return text


def printed(text, name):
    """The last 'name = number' that ngspice printed."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise MeasureError(f"ngspice printed no {name}")
    return finite(float(found[-1]), name)


def finite(value, name):
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} was not written")
    lines = path.read_text().strip().split("\n")
    names = lines[0].split()
    try:
        rows = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2 or not numpy.isfinite(rows).all():
        raise MeasureError(f"{path} is not a table of {len(names)} finite columns")
    return {re.sub(r"^v\((?:xdut\.)?(.*)\)$", r"\1", name): rows[:, k] for k, name in enumerate(names)}


def mean_between(time, signal, start, end):
    """Time average over a window, from a trace with uneven steps."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError(f"window {start:g} to {end:g} s lies outside the trace")
    grid = numpy.linspace(start, end, 2001)
    return float(numpy.interp(grid, time, signal).mean())


def crossing(time, signal, level, start, rising=True, end=None):
    """First time after start at which signal passes level in the given direction."""
    end = time[-1] if end is None else end
    inside = (time >= start) & (time <= end)
    t, y = time[inside], signal[inside] - level
    if not rising:
        y = -y
    found = numpy.nonzero((y[:-1] < 0) & (y[1:] >= 0))[0]
    if not len(found):
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:.6g} between {start:g} and {end:g} s")
    k = found[0]
    return float(t[k] - y[k] * (t[k + 1] - t[k]) / (y[k + 1] - y[k]))


def peak_after(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if inside.sum() < 2:
        raise MeasureError(f"no points between {start:g} and {end:g} s")
    k = numpy.argmax(signal[inside])
    return float(signal[inside][k]), float(time[inside][k])


def rise_time(time, signal, base, start, end):
    """10 to 90% rise of the pulse that starts at start, against base."""
    top, when = peak_after(time, signal, start, end)
    height = top - base
    if height <= 0:
        raise MeasureError("the pulse has no height")
    return crossing(time, signal, base + 0.9 * height, start, end=when) - crossing(time, signal, base + 0.1 * height, start, end=when)


def falling_edge(time, signal, base, start, end, upper, lower):
    """Times on the falling edge between two shares of the height above base, and the signal there."""
    top, when = peak_after(time, signal, start, end)
    height = top - base
    if height <= 0:
        raise MeasureError("the pulse has no height")
    first = crossing(time, signal, base + upper * height, when, rising=False, end=end)
    last = crossing(time, signal, base + lower * height, first, rising=False, end=end)
    grid = numpy.linspace(first, last, 200)
    return grid, numpy.interp(grid, time, signal)


def decay_time(time, signal, reference, start, end, upper=0.5, lower=0.15):
    """Time constant of an exponential tail, fitted in log between two shares of the height."""
    grid, level = falling_edge(time, signal, reference, start, end, upper, lower)
    excess = level - reference
    slope = numpy.polyfit(grid, numpy.log(excess), 1)[0]
    if slope >= 0:
        raise MeasureError("the tail does not decay")
    return -1 / slope


def fall_line(time, signal, base, start, end, upper=0.75, lower=0.25):
    """Falling rate against height on the falling edge between two shares of the height,
    as a straight line: rate = intercept + slope * (signal - base), in V/s and 1/s."""
    grid, level = falling_edge(time, signal, base, start, end, upper, lower)
    rate = -numpy.gradient(level, grid)
    slope, intercept = numpy.polyfit(level - base, rate, 1)
    return float(intercept), float(slope)


def model_card(parameters):
    words = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model frontend necpix_frontend {words}\n"


def prepare_model(folder, parameters, levels):
    """Copy the compiled model into folder and write the card and levels its decks read."""
    if not OSDI.exists():
        raise MeasureError(f"{OSDI} is missing; make model builds it")
    shutil.copy(OSDI, Path(folder) / OSDI.name)
    (Path(folder) / "model_parameters.spice").write_text(model_card(parameters))
    write_levels(folder, levels)


def write_levels(folder, levels):
    (Path(folder) / "levels.spice").write_text("".join(f".param {name}={value:.9g}\n" for name, value in levels.items()))


def environment_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set; the bench runs under signoff")
    return Path(folder)
