"""Fit an erfc (S-curve) to a threshold scan and give its mean and sigma.

A scan is hits over injections against one swept value, the injected charge
(hits rise with it) or the threshold (hits fall with it). The fit maximises the
binomial likelihood of every point, so points near 0% and 100% weigh as much as
their counts deserve.
"""
import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special

COLUMNS = ("value", "hits", "injections")
MIN_POINTS = 5
MIN_TRANSITION_POINTS = 2

# a real scan also carries threshold drift, so only a gross misfit is refused
MIN_FIT_PROBABILITY = 1e-6


class ScanError(ValueError):
    pass


@dataclass
class Scan:
    values: np.ndarray
    hits: np.ndarray
    injections: np.ndarray


@dataclass
class Fit:
    mean: float
    sigma: float
    mean_error: float
    sigma_error: float
    edge: str
    points: int
    fit_probability: float


def read_scan(path):
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as error:
        raise ScanError(f"{path}: cannot read the scan ({error.strerror})") from error
    try:
        text = data.decode("utf-8")
    except UnicodeDecodeError as error:
        raise ScanError(f"{path}: garbled, byte {error.start} is not text") from None
    return parse_scan(text, str(path))


def parse_scan(text, name="scan"):
    if text and not text.endswith("\n"):
        raise ScanError(f"{name}: truncated, the last line has no end of line")

    rows = []
    header_seen = False
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        fields = [field.strip() for field in stripped.split(",")]

        if not header_seen and not rows and not _is_number(fields[0]):
            if tuple(field.lower() for field in fields) != COLUMNS:
                raise ScanError(f"{name}: line {number}: header must be value,hits,injections, not {stripped!r}")
            header_seen = True
            continue

        if len(fields) != len(COLUMNS):
            raise ScanError(f"{name}: line {number}: {len(fields)} fields where 3 are needed ({stripped!r})")
        rows.append((number, fields))

    if not rows:
        raise ScanError(f"{name}: empty, no scan points")

    values, hits, injections = [], [], []
    for number, (value, hit, injected) in rows:
        values.append(_number(value, name, number, "value"))
        hits.append(_count(hit, name, number, "hits"))
        injections.append(_count(injected, name, number, "injections"))

    return make_scan(values, hits, injections, name)


def make_scan(values, hits, injections, name="scan"):
    values = np.asarray(values, dtype=float)
    hits = np.asarray(hits)
    injections = np.asarray(injections)

    if values.ndim != 1 or hits.shape != values.shape or injections.shape != values.shape:
        raise ScanError(f"{name}: values, hits and injections must be three lists of one length")
    if values.size == 0:
        raise ScanError(f"{name}: empty, no scan points")
    if not np.all(np.isfinite(values)):
        raise ScanError(f"{name}: a value is not a finite number")
    if np.any(hits != np.round(hits)) or np.any(injections != np.round(injections)):
        raise ScanError(f"{name}: hits and injections must be whole numbers")

    hits = hits.astype(np.int64)
    injections = injections.astype(np.int64)
    if np.any(hits < 0) or np.any(injections < 0):
        index = int(np.flatnonzero((hits < 0) | (injections < 0))[0])
        raise ScanError(f"{name}: negative count at value {values[index]:g}")
    if np.any(injections == 0):
        index = int(np.flatnonzero(injections == 0)[0])
        raise ScanError(f"{name}: no injections at value {values[index]:g}")
    if np.any(hits > injections):
        index = int(np.flatnonzero(hits > injections)[0])
        raise ScanError(f"{name}: {hits[index]} hits over {injections[index]} injections at value {values[index]:g}")

    steps = np.diff(values)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ScanError(f"{name}: values are not monotonic (each value must be above, or each below, the one before)")

    order = np.argsort(values)
    return Scan(values[order], hits[order], injections[order])


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _number(field, name, number, column):
    try:
        value = float(field)
    except ValueError:
        raise ScanError(f"{name}: line {number}: {column} {field!r} is not a number") from None
    if not math.isfinite(value):
        raise ScanError(f"{name}: line {number}: {column} {field!r} is not finite")
    return value


def _count(field, name, number, column):
    try:
        return int(field)
    except ValueError:
        raise ScanError(f"{name}: line {number}: {column} {field!r} is not a whole number") from None


def find_edge(scan, edge=None):
    fraction = scan.hits / scan.injections
    first, last = fraction[0], fraction[-1]

    if first < 0.5 < last:
        found = "rising"
    elif first > 0.5 > last:
        found = "falling"
    elif np.all(fraction < 0.5) or np.all(fraction > 0.5):
        raise ScanError(f"scan never crosses 50% (hits from {100 * fraction.min():.0f}% to {100 * fraction.max():.0f}%)")
    else:
        raise ScanError(
            f"scan starts at {100 * first:.0f}% and ends at {100 * last:.0f}%, so it both rises and falls "
            "through 50% and its edge is ambiguous")

    if edge is not None and edge != found:
        raise ScanError(f"scan is {found}, but a {edge} edge was asked for")
    return found


def probability(values, mean, sigma, edge):
    reduced = (values - mean) / sigma
    return special.ndtr(reduced if edge == "rising" else -reduced)


def fit_scan(scan, edge=None):
    if edge not in (None, "rising", "falling"):
        raise ValueError(f"edge must be 'rising', 'falling' or None, not {edge!r}")
    if scan.values.size < MIN_POINTS:
        raise ScanError(f"too few points: {scan.values.size}, at least {MIN_POINTS} are needed")

    edge = find_edge(scan, edge)
    sign = 1.0 if edge == "rising" else -1.0
    values, hits, injections = scan.values, scan.hits, scan.injections

    inside = (hits > 0) & (hits < injections)
    if np.count_nonzero(inside) < MIN_TRANSITION_POINTS:
        raise ScanError(
            f"too few points: {np.count_nonzero(inside)} with some but not all injections hit; "
            f"at least {MIN_TRANSITION_POINTS} are needed to resolve sigma, and a finer step gives them")

    # fit in units of the scan's span, so one tolerance suits fC and mV alike
    centre = 0.5 * (values[0] + values[-1])
    span = values[-1] - values[0]
    reduced = (values - centre) / span

    def negative_log_likelihood(parameters):
        mean, log_sigma = parameters
        argument = sign * (reduced - mean) / math.exp(log_sigma)
        above, below = special.log_ndtr(argument), special.log_ndtr(-argument)
        log_density = -0.5 * argument ** 2 - 0.5 * math.log(2 * math.pi)
        slope = -(hits * np.exp(log_density - above) - (injections - hits) * np.exp(log_density - below))
        value = -np.sum(hits * above + (injections - hits) * below)
        gradient = [np.sum(slope * -sign / math.exp(log_sigma)), np.sum(slope * -argument)]
        return value, np.array(gradient)

    fraction = hits / injections
    crossing = np.flatnonzero(np.diff(np.sign(fraction - 0.5)) != 0)[0]
    start_mean = reduced[crossing] + 0.5 * (reduced[crossing + 1] - reduced[crossing])
    start_sigma = max(np.ptp(reduced[inside]) / 4, np.min(np.diff(reduced)) / 2)

    # the probit likelihood has a single maximum, so other starts only rescue a stalled search
    for factor in (1.0, 0.25, 4.0):
        best = optimize.minimize(
            negative_log_likelihood, x0=[start_mean, math.log(start_sigma * factor)], jac=True, method="BFGS",
            options={"gtol": 1e-8})
        converged = np.all(np.isfinite(best.x)) and np.linalg.norm(best.jac) <= 1e-4 * max(1.0, abs(best.fun))
        if converged:
            break
    else:
        raise ScanError(f"fit did not converge: {best.message}")

    mean = float(centre + span * best.x[0])
    sigma = float(span * math.exp(best.x[1]))
    if not values[0] <= mean <= values[-1]:
        raise ScanError(f"fitted mean {mean:g} lies outside the scan, {values[0]:g} to {values[-1]:g}")

    # errors from the binomial Fisher information
    expected = np.clip(probability(values, mean, sigma, edge), 1e-12, 1 - 1e-12)
    density = np.exp(-0.5 * ((values - mean) / sigma) ** 2) / math.sqrt(2 * math.pi)
    slope_mean = -sign * density / sigma
    slope_sigma = -sign * density * (values - mean) / sigma ** 2
    weight = injections / (expected * (1 - expected))
    information = np.array([
        [np.sum(weight * slope_mean ** 2), np.sum(weight * slope_mean * slope_sigma)],
        [np.sum(weight * slope_mean * slope_sigma), np.sum(weight * slope_sigma ** 2)]])
    try:
        covariance = np.linalg.inv(information)
        mean_error, sigma_error = np.sqrt(np.diag(covariance))
    except np.linalg.LinAlgError:
        mean_error = sigma_error = math.inf

    # deviance against the saturated model
    observed = fraction
    with np.errstate(divide="ignore", invalid="ignore"):
        terms = (np.where(hits > 0, hits * np.log(observed / expected), 0.0)
                 + np.where(hits < injections, (injections - hits) * np.log((1 - observed) / (1 - expected)), 0.0))
    deviance = 2 * float(np.sum(terms))
    degrees = values.size - 2
    fit_probability = float(special.chdtrc(degrees, deviance)) if degrees > 0 else 1.0
    if fit_probability < MIN_FIT_PROBABILITY:
        raise ScanError(
            f"scan does not follow an erfc (deviance {deviance:.1f} on {degrees} degrees of freedom); "
            "its hits are not monotonic or the scan is garbled")

    return Fit(mean, sigma, float(mean_error), float(sigma_error), edge, int(values.size), fit_probability)


def main(arguments=None):
    parser = argparse.ArgumentParser(
        prog="scurve", description="Fit an erfc to a threshold scan (CSV columns value,hits,injections).")
    parser.add_argument("scan", help="CSV file of the scan")
    parser.add_argument("--edge", choices=("rising", "falling"),
                        help="rising when hits grow with the value (charge), falling when they drop (threshold); "
                             "found from the scan when not given")
    options = parser.parse_args(arguments)

    try:
        scan = read_scan(options.scan)
    except ScanError as error:
        print(f"scurve: error: {error}", file=sys.stderr)
        return 1
    try:
        fit = fit_scan(scan, options.edge)
    except ScanError as error:
        print(f"scurve: error: {options.scan}: {error}", file=sys.stderr)
        return 1

    print(f"mean = {fit.mean:.6g}")
    print(f"sigma = {fit.sigma:.6g}")
    print(f"mean_error = {fit.mean_error:.3g}")
    print(f"sigma_error = {fit.sigma_error:.3g}")
    print(f"points = {fit.points}")
    print(f"edge = {fit.edge}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
