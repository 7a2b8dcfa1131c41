"""Trip, threshold and margins of the seam bench, from the trials its bisection printed."""

import os
import sys
from pathlib import Path

from aurcol.logread import BenchError, values

ELECTRON = 1.602177e-19  # C
BAND_LOW = 0.85  # share of the 40000 e- well
BAND_HIGH = 1.1
LINES = ["last_held", "vth_level", "vcl_level", "vth_low", "vth_high", "x_l_low"]
SEARCH = ["search_low", "search_high", "decision_level", "trial_count", "dark_current_a", "dark_time_s", "well_charge_c"]


def trials(found, text):
    count = found["trial_count"]
    if count < 1 or count != int(count):
        raise BenchError(f"trial_count = {count} is not a count of trials")
    names = [f"trial_{kind}_{number}" for number in range(1, int(count) + 1) for kind in ("share", "held", "sat")]
    trial = values(text, names)
    return [(trial[f"trial_share_{number}"], trial[f"trial_held_{number}"], trial[f"trial_sat_{number}"])
            for number in range(1, int(count) + 1)]


def bracket(points, decision_level, search_low, search_high):
    """The highest share called unsaturated and the lowest called saturated, with x_l held at each.

    A side that no trial reached keeps the search's limit and no x_l. A trial called saturated below one called
    unsaturated is not a trip at all, so it raises BenchError."""
    below = [(share, held) for share, held, sat in points if sat <= decision_level]
    above = [(share, held) for share, held, sat in points if sat > decision_level]
    if below and above and max(below)[0] >= min(above)[0]:
        raise BenchError(f"the comparator called {min(above)[0]:.4f} of the well saturated and {max(below)[0]:.4f} not")
    low, x_low = max(below) if below else (search_low, None)
    high, x_high = min(above) if above else (search_high, None)
    return low, x_low, high, x_high


def figures(text):
    found = values(text, SEARCH + LINES)
    low, x_low, high, x_high = bracket(trials(found, text), found["decision_level"], found["search_low"], found["search_high"])
    dark_share = found["dark_current_a"] * found["dark_time_s"] / found["well_charge_c"]
    trip = (low + high) / 2 + dark_share
    vth_level = found["vth_level"]

    result = {
        "dark_share": dark_share,
        "trip_well": trip,
        "trip_ke": trip * found["well_charge_c"] / ELECTRON / 1000,
        "threshold_mv": 1000 * (vth_level - found["vcl_level"]),
        "vth_kick_mv": 1000 * max(vth_level - found["vth_low"], found["vth_high"] - vth_level),
        "x_l_kick_mv": 1000 * (found["last_held"] - found["x_l_low"]),
    }

    # A search that never decided one way has no slope, so the figures taken from it stay unprinted and their rows
    # fail as not measured.
    if x_low is None or x_high is None:
        return result
    slope = (x_high - x_low) / (high - low)
    if slope <= 0:
        raise BenchError(f"x_l falls from {x_low:.4f} V to {x_high:.4f} V across the bracket, so more light gave less signal")
    result.update({
        "x_l_slope_mv_per_well": 1000 * slope,
        "margin_low_mv": 1000 * (trip - BAND_LOW) * slope,
        "margin_high_mv": 1000 * (BAND_HIGH - trip) * slope,
        "comparator_offset_mv": 1000 * ((x_low + x_high) / 2 - vth_level),
        "threshold_well": low + (vth_level - x_low) / slope + dark_share,
    })
    return result


def main():
    try:
        result = figures((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
    except (KeyError, OSError, BenchError) as error:
        print(f"seam figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
