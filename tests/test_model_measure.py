import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

from extract import switching_level  # noqa: E402
from measure import (MeasureError, crossing, decay_time, fall_line, mean_between, peak_after, read_table,  # noqa: E402
                     rise_time)

TIME = numpy.linspace(0, 1e-6, 20001)


def pulse(rise, decay, height=0.05, start=0.1e-6):
    since = numpy.clip(TIME - start, 0, None)
    return height * (numpy.exp(-since / decay) - numpy.exp(-since / rise)) * (TIME > start)


def test_crossing_by_edge():
    triangle = numpy.interp(TIME, [0, 0.4e-6, 0.8e-6, 1e-6], [0, 1, 0, 0])
    assert crossing(TIME, triangle, 0.5, 0) == pytest.approx(0.2e-6, rel=1e-4)
    assert crossing(TIME, triangle, 0.5, 0, rising=False) == pytest.approx(0.6e-6, rel=1e-4)
    assert crossing(TIME, triangle, 0.25, 0.3e-6, rising=False) == pytest.approx(0.7e-6, rel=1e-4)
    with pytest.raises(MeasureError):
        crossing(TIME, triangle, 0.25, 0.3e-6)


def test_crossing_missing():
    with pytest.raises(MeasureError):
        crossing(TIME, numpy.zeros_like(TIME), 0.5, 0)
    with pytest.raises(MeasureError):
        crossing(TIME, TIME * 1e6, 0.5, 0, rising=False)


def test_rise_of_one_pole():
    tau = 3e-9
    step = 1 - numpy.exp(-numpy.clip(TIME - 0.1e-6, 0, None) / tau)
    assert rise_time(TIME, step, 0.0, 0.1e-6, 0.9e-6) == pytest.approx(tau * math.log(9), rel=0.01)


def test_decay_of_a_tail():
    shape = pulse(0.5e-9, 18e-9) + 0.7
    assert decay_time(TIME, shape, 0.7, 0.1e-6, 0.5e-6) == pytest.approx(18e-9, rel=0.01)
    assert decay_time(TIME, pulse(0.5e-9, 9e-9) + 0.7, 0.7, 0.1e-6, 0.5e-6) == pytest.approx(9e-9, rel=0.01)


def test_fall_line_of_known_rates():
    # dv/dt = -(a + b v), from v0 at t0: v = (v0 + a/b) exp(-b t) - a/b
    a, b, start = 1e6, 8e6, 0.1e-6
    since = numpy.clip(TIME - start, 0, None)
    level = numpy.where(TIME > start, (0.4 + a / b) * numpy.exp(-b * since) - a / b, 0.0)
    level = numpy.clip(level, 0, None)
    intercept, slope = fall_line(TIME, level, 0.0, 0.05e-6, 0.9e-6, 0.6, 0.15)
    assert intercept == pytest.approx(a, rel=0.02)
    assert slope == pytest.approx(b, rel=0.02)


def test_peak_and_mean():
    shape = pulse(1e-9, 20e-9)
    top, when = peak_after(TIME, shape, 0.1e-6, 0.5e-6)
    assert top == pytest.approx(shape.max())
    assert 0.1e-6 < when < 0.12e-6
    assert mean_between(TIME, TIME, 0.2e-6, 0.4e-6) == pytest.approx(0.3e-6)
    with pytest.raises(MeasureError):
        mean_between(TIME, TIME, 0.9e-6, 1.1e-6)


def test_switching_level_each_way():
    level = numpy.linspace(0.70, 0.72, 401)
    rising = {"pre_out": level, "disc_out": numpy.where(level > 0.7105, 1.2, 0.0)}
    falling = {"pre_out": level[::-1], "disc_out": numpy.where(level[::-1] > 0.7090, 1.2, 0.0)}
    assert switching_level(rising, 0.6, True) == pytest.approx(0.7105, abs=1e-4)
    assert switching_level(falling, 0.6, False) == pytest.approx(0.7090, abs=1e-4)
    with pytest.raises(MeasureError):
        switching_level(rising, 0.6, False)


def test_table_read(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("time v(xdut.pre_out) v(aout)\n0 0.7 0.4\n1e-9 0.71 0.41\n")
    table = read_table(good)
    assert list(table) == ["time", "pre_out", "aout"]
    assert table["aout"][1] == pytest.approx(0.41)


@pytest.mark.parametrize("text", ["time v(aout)\n0 0.4\n1e-9 oops\n", "time v(aout)\n0 0.4 0.1\n1e-9 0.4\n",
                                  "time v(aout)\n0 nan\n1e-9 0.4\n", "time v(aout)\n", ""])
def test_table_garbled(tmp_path, text):
    bad = tmp_path / "bad.txt"
    bad.write_text(text)
    with pytest.raises(MeasureError):
        read_table(bad)


def test_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")
