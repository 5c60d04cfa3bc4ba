import pathlib
import re
import subprocess
import sys

import numpy as np
import pytest
from scipy import special

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(CASES))

import make_scans  # noqa: E402
import scurve  # noqa: E402

# stated tolerances: mean within 0.15 of the true sigma, sigma within 15%
MEAN_TOLERANCE = 0.15
SIGMA_TOLERANCE = 0.15

# project cases that miss their tolerance stay here with the reason
MISSES = {}


def synthetic(edge, mean, sigma, values, injections, seed):
    reduced = (np.asarray(values) - mean) / sigma
    probability = special.ndtr(reduced if edge == "rising" else -reduced)
    hits = np.random.default_rng(seed).binomial(injections, probability)
    return scurve.make_scan(values, hits, np.full(len(values), injections))


def assert_recovered(fit, mean, sigma):
    assert abs(fit.mean - mean) <= MEAN_TOLERANCE * sigma, f"mean {fit.mean:g}, true {mean:g}"
    assert abs(fit.sigma / sigma - 1) <= SIGMA_TOLERANCE, f"sigma {fit.sigma:g}, true {sigma:g}"


# generated cases

def test_committed_cases_match_their_generator(tmp_path):
    for name in make_scans.SCANS:
        make_scans.write(name, tmp_path)
        assert (tmp_path / f"{name}.csv").read_text() == (CASES / f"{name}.csv").read_text(), name


@pytest.mark.parametrize("name", [
    pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=MISSES[name])) if name in MISSES else name
    for name in make_scans.SCANS])
def test_case_recovers_mean_and_sigma(name):
    edge, mean, sigma = make_scans.SCANS[name][:3]
    fit = scurve.fit_scan(scurve.read_scan(CASES / f"{name}.csv"))
    assert fit.edge == edge
    assert_recovered(fit, mean, sigma)
    assert fit.mean_error < MEAN_TOLERANCE * sigma
    assert fit.sigma_error < SIGMA_TOLERANCE * sigma


# known answers

def test_noiseless_scan_is_exact():
    values = np.linspace(0.2, 0.8, 31)
    injections = 10 ** 7
    hits = np.round(injections * special.ndtr((values - 0.47) / 0.06))
    fit = scurve.fit_scan(scurve.make_scan(values, hits, np.full(values.size, injections)))
    assert fit.mean == pytest.approx(0.47, abs=1e-4)
    assert fit.sigma == pytest.approx(0.06, rel=1e-3)


def test_sigma_twice_as_wide_is_told_apart():
    values = np.arange(0.2, 0.8001, 0.01)
    narrow = scurve.fit_scan(synthetic("rising", 0.5, 0.04, values, 100, seed=11))
    wide = scurve.fit_scan(synthetic("rising", 0.5, 0.08, values, 100, seed=11))
    assert_recovered(narrow, 0.5, 0.04)
    assert_recovered(wide, 0.5, 0.08)
    assert 1.7 < wide.sigma / narrow.sigma < 2.3


def test_binomial_errors_are_honest():
    values = np.arange(-10.0, 10.01, 0.5)
    pulls_mean, pulls_sigma = [], []
    for seed in range(200):
        fit = scurve.fit_scan(synthetic("falling", 1.0, 2.0, values, 50, seed=1000 + seed))
        pulls_mean.append((fit.mean - 1.0) / fit.mean_error)
        pulls_sigma.append((fit.sigma - 2.0) / fit.sigma_error)
    for pulls in (np.array(pulls_mean), np.array(pulls_sigma)):
        assert abs(pulls.mean()) < 0.25
        assert 0.8 < pulls.std() < 1.25


# edge and sign

def test_rising_and_falling_mirror_each_other():
    values = np.arange(0.3, 0.7001, 0.01)
    rising = synthetic("rising", 0.45, 0.04, values, 100, seed=5)
    falling = scurve.make_scan(1 - rising.values, rising.hits, rising.injections)

    up = scurve.fit_scan(rising)
    down = scurve.fit_scan(falling)
    assert (up.edge, down.edge) == ("rising", "falling")
    assert_recovered(up, 0.45, 0.04)
    assert_recovered(down, 0.55, 0.04)
    assert down.sigma == pytest.approx(up.sigma, rel=1e-4)


def test_stated_edge_must_match_the_scan():
    scan = scurve.read_scan(CASES / "charge_rising.csv")
    assert scurve.fit_scan(scan, "rising").mean == pytest.approx(scurve.fit_scan(scan).mean, abs=1e-9)
    with pytest.raises(scurve.ScanError, match="scan is rising, but a falling edge was asked for"):
        scurve.fit_scan(scan, "falling")
    scan = scurve.read_scan(CASES / "threshold_offset_falling.csv")
    with pytest.raises(scurve.ScanError, match="scan is falling, but a rising edge was asked for"):
        scurve.fit_scan(scan, "rising")


def test_sign_of_the_mean():
    scan = scurve.read_scan(CASES / "threshold_offset_falling.csv")
    below = scurve.fit_scan(scan)
    above = scurve.fit_scan(scurve.make_scan(scan.values + 3.0, scan.hits, scan.injections))
    assert below.mean < 0 < above.mean
    assert_recovered(below, -1.5, 2.2)
    assert_recovered(above, 1.5, 2.2)


def test_order_of_the_rows_does_not_matter():
    scan = scurve.read_scan(CASES / "charge_rising.csv")
    reversed_scan = scurve.make_scan(scan.values[::-1], scan.hits[::-1], scan.injections[::-1])
    assert scurve.fit_scan(reversed_scan).mean == pytest.approx(scurve.fit_scan(scan).mean, abs=1e-9)


# refused scans

REFUSED = [
    ("empty.csv", "empty, no scan points"),
    ("header_only.csv", "empty, no scan points"),
    ("truncated.csv", "truncated, the last line has no end of line"),
    ("truncated_row.csv", "line 7: 2 fields where 3 are needed"),
    ("garbled_bytes.csv", "garbled, byte 58 is not text"),
    ("garbled_text.csv", "line 5: value '0.4x6' is not a number"),
    ("fractional_hits.csv", "line 4: hits '9.5' is not a whole number"),
    ("values_out_of_order.csv", "values are not monotonic"),
    ("values_repeated.csv", "values are not monotonic"),
    ("hits_not_monotonic.csv", "scan does not follow an erfc"),
    ("rises_and_falls.csv", "both rises and falls through 50% and its edge is ambiguous"),
    ("hits_above_injections.csv", "144 hits over 100 injections at value 0.48"),
    ("negative_hits.csv", "negative count at value 0.44"),
    ("negative_injections.csv", "negative count at value 0.46"),
    ("never_crosses.csv", r"never crosses 50% \(hits from 0% to 41%\)"),
    ("too_few.csv", "too few points: 4, at least 5 are needed"),
    ("sharp_step.csv", "too few points: 0 with some but not all injections hit"),
]


@pytest.mark.parametrize("name, message", REFUSED)
def test_refused_scan(name, message):
    with pytest.raises(scurve.ScanError, match=message):
        scurve.fit_scan(scurve.read_scan(CASES / name))


def test_no_injections_and_unequal_columns():
    with pytest.raises(scurve.ScanError, match="no injections at value 0.3"):
        scurve.make_scan([0.1, 0.2, 0.3], [0, 1, 0], [10, 10, 0])
    with pytest.raises(scurve.ScanError, match="three lists of one length"):
        scurve.make_scan([0.1, 0.2, 0.3], [0, 1], [10, 10, 10])
    with pytest.raises(scurve.ScanError, match="empty"):
        scurve.make_scan([], [], [])
    with pytest.raises(scurve.ScanError, match="not a finite number"):
        scurve.make_scan([0.1, float("nan"), 0.3], [0, 1, 2], [10, 10, 10])


# command line

def run_cli(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "model" / "scurve.py"), *arguments],
                          capture_output=True, text=True, cwd=ROOT)


def test_cli_prints_mean_and_sigma():
    result = run_cli("tests/cases/threshold_falling_downward.csv", "--edge", "falling")
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert_recovered(scurve.Fit(float(figures["mean"]), float(figures["sigma"]), 0, 0, "falling", 0, 1), 781.3, 4.1)
    assert figures["edge"] == "falling"


@pytest.mark.parametrize("name", ["truncated.csv", "garbled_text.csv", "empty.csv", "values_out_of_order.csv",
                                  "never_crosses.csv", "missing.csv"])
def test_cli_fails_on_a_bad_scan(name):
    result = run_cli(f"tests/cases/{name}")
    assert result.returncode == 1
    assert result.stderr.startswith(f"scurve: error: tests/cases/{name}: ")
    assert result.stdout == ""


def test_cli_fails_on_a_wrong_edge():
    result = run_cli("tests/cases/charge_rising.csv", "--edge", "falling")
    assert result.returncode == 1
    assert "a falling edge was asked for" in result.stderr
