import json
import math
import os
import sys
from pathlib import Path

import numpy

from measure import (MeasureError, crossing, decay_time, environment_folder, fall_line, finite, mean_between,
                     peak_after, prepare_model, printed, read_table, rise_time, run_ngspice, write_levels)

HERE = Path(__file__).resolve().parent
TRANSISTOR_STARTS = {"gain": 1e-6, "small": 2.5e-6, "large": 4e-6}
MODEL_STARTS = {"gain": 0.5e-6, "small": 2e-6, "large": 3.5e-6}
ITERATIONS = 8


def pulses(table, starts, half, threshold, trip):
    """Figures of the gain, small and large pulses of one run."""
    t, pre, aout, disc = table["time"], table["pre_out"], table["aout"], table["disc_out"]
    found = {}

    # gain pulse: heights, rise, delay and time over the threshold
    start = starts["gain"]
    base_pre = mean_between(t, pre, start - 0.2e-6, start - 0.01e-6)
    base_aout = mean_between(t, aout, start - 0.2e-6, start - 0.01e-6)
    found["baseline"] = base_pre
    found["aout_baseline"] = base_aout
    found["pre_height"] = peak_after(t, pre, start, start + 1e-6)[0] - base_pre
    found["aout_height"] = peak_after(t, aout, start, start + 1e-6)[0] - base_aout
    found["rise"] = rise_time(t, pre, base_pre, start, start + 0.2e-6)
    found["delay"] = crossing(t, disc, half, start) - crossing(t, pre, trip, start)
    above = crossing(t, pre, threshold, start)
    found["tot"] = crossing(t, pre, threshold, above, rising=False) - above

    # small pulse: decay against the baseline after it, which the sensor bias moves
    start = starts["small"]
    reference = mean_between(t, pre, start + 0.4e-6, start + 0.5e-6)
    found["small_height"] = peak_after(t, pre, start, start + 0.5e-6)[0] - mean_between(t, pre, start - 0.2e-6, start - 0.01e-6)
    found["decay"] = decay_time(t, pre, reference, start, start + 0.4e-6)

    # large pulse: the height it is held to, and falling rate against height
    # above the baseline after it, which the sensor bias pulls down by a few mV
    start = starts["large"]
    base = mean_between(t, pre, start - 0.2e-6, start - 0.01e-6)
    found["large_height"] = peak_after(t, pre, start, start + 0.5e-6)[0] - base
    reference = mean_between(t, pre, start + 0.5e-6, start + 0.7e-6)
    found["fall_rate"], found["fall_rate_slope"] = fall_line(t, pre, reference, start, start + 0.5e-6, 0.6, 0.15)
    return found


def switching_level(sweep, half, rising):
    """pre_out at which disc_out passes half the supply in a dc sweep."""
    steps = numpy.arange(len(sweep["pre_out"]), dtype=float)
    where = crossing(steps, sweep["disc_out"], half, 0, rising)
    return float(numpy.interp(where, steps, sweep["pre_out"]))


def charge(table, cinj, start):
    across = table["inj"] - table["sensor"]
    before = numpy.interp(start - 10e-9, table["time"], across)
    after = numpy.interp(start + 50e-9, table["time"], across)
    return cinj * abs(after - before)


def transistors(folder, vdd):
    """Figures of the transistor runs, and the levels that the model runs repeat."""
    half = vdd / 2

    # pulses on the whole circuit
    text = run_ngspice(HERE / "pulses.sp", folder, "pulses.log")
    cinj = printed(text, "cinj_ff") * 1e-15
    table = read_table(folder / "pulses.txt")
    threshold = float(numpy.interp(TRANSISTOR_STARTS["gain"] - 10e-9, table["time"], table["th_global"]))
    charges = {name: charge(table, cinj, start) for name, start in TRANSISTOR_STARTS.items()}
    base = mean_between(table["time"], table["pre_out"], TRANSISTOR_STARTS["gain"] - 0.2e-6, TRANSISTOR_STARTS["gain"] - 0.01e-6)

    # follower and discriminator in dc
    write_levels(folder, {"baseline": base, "threshold": threshold})
    run_ngspice(HERE / "follower_disc.sp", folder, "follower_disc.log")
    follower = read_table(folder / "follower.txt")
    trip_up = switching_level(read_table(folder / "trip.txt"), half, True)
    trip_down = switching_level(read_table(folder / "release.txt"), half, False)
    order = numpy.argsort(follower["pre_out"])
    follow = lambda level: float(numpy.interp(level, follower["pre_out"][order], follower["aout"][order]))

    # the delay is taken from the trip level, so the pulses are measured after the dc
    found = {"disc_offset": (trip_up + trip_down) / 2 - threshold, "hysteresis": trip_up - trip_down}
    found["trim_step_up"] = (switching_level(read_table(folder / "trip_up.txt"), half, True) - trip_up) / 15
    found["trim_step_down"] = (trip_up - switching_level(read_table(folder / "trip_down.txt"), half, True)) / 15
    if found["trim_step_up"] <= 0 or found["trim_step_down"] <= 0:
        raise MeasureError("a full trim code does not move the trip the way its sign says")
    found["trip"] = threshold + found["disc_offset"] + found["hysteresis"] / 2
    found |= pulses(table, TRANSISTOR_STARTS, half, threshold, found["trip"])
    height = found["pre_height"]
    found["follower_gain"] = (follow(base + height) - follow(base)) / height
    found["follower_offset"] = base - follow(base)
    if base + found["large_height"] < vdd - 0.15:
        raise MeasureError("the large pulse does not reach within 150 mV of the supply, so the headroom is not measured")
    levels = {"vdd": vdd, "threshold": threshold, "q_gain": charges["gain"], "q_small": charges["small"], "q_large": charges["large"]}
    return found, levels


def fit(folder, found, levels):
    """Model parameters, each scaled by the ratio of its transistor figure to the model's until they agree."""
    cf = levels["q_gain"] / found["pre_height"]
    parameters = {
        "cf": cf,
        "idis": found["fall_rate"] * cf,
        "rest_resistance": found["decay"] / cf,
        "saturation_resistance": 1 / (found["fall_rate_slope"] * cf),
        "rise_time": found["rise"] / math.log(9),
        "headroom": found["large_height"],
        "baseline": found["baseline"],
        "follower_gain": found["follower_gain"],
        "follower_offset": found["follower_offset"],
        "disc_offset": found["disc_offset"],
        "hysteresis": found["hysteresis"],
        "trim_step_up": found["trim_step_up"],
        "trim_step_down": found["trim_step_down"],
        "decision_time": found["delay"] / math.log(2),
    }
    for iteration in range(1, ITERATIONS + 1):
        prepare_model(folder, parameters, levels)
        run_ngspice(HERE / "model_pulses.sp", folder, "model_pulses.log")
        model = pulses(read_table(folder / "model_pulses.txt"), MODEL_STARTS, levels["vdd"] / 2, levels["threshold"], found["trip"])
        ratios = {
            "cf": model["pre_height"] / found["pre_height"],
            "idis": found["fall_rate"] / model["fall_rate"],
            "saturation_resistance": model["fall_rate_slope"] / found["fall_rate_slope"],
            "rest_resistance": found["decay"] / model["decay"],
            "rise_time": found["rise"] / model["rise"],
            "headroom": found["large_height"] / model["large_height"],
            "decision_time": found["delay"] / model["delay"],
        }
        if all(abs(ratio - 1) < 5e-3 for ratio in ratios.values()) or iteration == ITERATIONS:
            return parameters, model, iteration
        for name, ratio in ratios.items():
            parameters[name] *= ratio


def main():
    folder = environment_folder()
    found, levels = transistors(folder, float(os.environ["SIGNOFF_VDD"]))
    parameters, model, iterations = fit(folder, found, levels)
    (folder / "model_parameters.json").write_text(json.dumps(
        {"corner": os.environ.get("SIGNOFF_CORNER", ""), "parameters": parameters, "levels": levels,
         "transistors": found, "model": model}, indent=1) + "\n")

    per_fc = 1e-12 / levels["q_gain"]
    transistor_gain = found["aout_height"] * per_fc
    model_gain = model["aout_height"] * per_fc
    figures = {
        "q_fc": levels["q_gain"] * 1e15,
        "threshold_mv": (levels["threshold"] - found["baseline"]) * 1e3,
        "cf_ff": parameters["cf"] * 1e15,
        "idis_na": parameters["idis"] * 1e9,
        "rest_mohm": parameters["rest_resistance"] * 1e-6,
        "saturation_mohm": parameters["saturation_resistance"] * 1e-6,
        "rise_ns": parameters["rise_time"] * 1e9,
        "headroom_mv": parameters["headroom"] * 1e3,
        "baseline_mv": parameters["baseline"] * 1e3,
        "follower_gain": parameters["follower_gain"],
        "follower_offset_mv": parameters["follower_offset"] * 1e3,
        "disc_offset_mv": parameters["disc_offset"] * 1e3,
        "hysteresis_mv": parameters["hysteresis"] * 1e3,
        "trim_step_up_mv": parameters["trim_step_up"] * 1e3,
        "trim_step_down_mv": parameters["trim_step_down"] * 1e3,
        "decision_ns": parameters["decision_time"] * 1e9,
        "fit_iterations": iterations,
        "pre_mv_fc": found["pre_height"] * per_fc,
        "model_pre_mv_fc": model["pre_height"] * per_fc,
        "tot_ns": found["tot"] * 1e9,
        "model_tot_ns": model["tot"] * 1e9,
        "small_mv": found["small_height"] * 1e3,
        "model_small_mv": model["small_height"] * 1e3,
        "gain_mv_fc": transistor_gain,
        "model_gain_mv_fc": model_gain,
        "gain_error_pct": 100 * abs(model_gain - transistor_gain) / transistor_gain,
    }
    for name, value in figures.items():
        print(f"{name} = {finite(value, name):.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, ValueError) as error:
        print(f"model extraction failed: {error}", file=sys.stderr)
        sys.exit(1)
