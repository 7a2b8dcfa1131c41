"""Trip, threshold and margins of the seam bench, from the trials its bisection printed."""

import os
import sys
from pathlib import Path

from aurcol import swing
from aurcol.logread import BenchError, values
from aurcol.waveform import WaveformError, read_columns

ELECTRON = 1.602177e-19  # C
BAND_LOW = 0.85  # share of the 40000 e- well
BAND_HIGH = 1.1
DROP_EDGE = 0.34  # V of pd drop, the lower edge of the seam's band
OFFSET_LIMIT = 15e-3  # V at x_l, the comparator's 3 sigma offset limit
SWING_FILE = "seam_swing.txt"
LINES = ["last_held", "vth_level", "vcl_level", "vth_low", "vth_high", "x_l_low"]
SEARCH = ["search_low", "search_high", "decision_level", "trial_count", "dark_current_a", "dark_time_s", "well_charge_c",
          "drop_share", "swing_start_s", "swing_stop_s", "node_current_a"]
KINDS = ("share", "held", "sat", "drop", "excursion")


def trials(found, text):
    """(share, held x_l, sat, pd drop over the lit window, column excursion) of every trial."""
    count = found["trial_count"]
    if count < 2 or count != int(count):
        raise BenchError(f"trial_count = {count} is not a count of two trials or more")
    names = [f"trial_{kind}_{number}" for number in range(1, int(count) + 1) for kind in KINDS]
    trial = values(text, names)
    return [tuple(trial[f"trial_{kind}_{number}"] for kind in KINDS) for number in range(1, int(count) + 1)]


def bracket(points, decision_level, search_low, search_high):
    """The highest share called unsaturated and the lowest called saturated, with x_l held at each.

    A side that no trial reached keeps the search's limit and no x_l. A trial called saturated below one called
    unsaturated is not a trip at all, so it raises BenchError."""
    below = [(share, held) for share, held, sat, *_ in points if sat <= decision_level]
    above = [(share, held) for share, held, sat, *_ in points if sat > decision_level]
    if below and above and max(below)[0] >= min(above)[0]:
        raise BenchError(f"the comparator called {min(above)[0]:.4f} of the well saturated and {max(below)[0]:.4f} not")
    low, x_low = max(below) if below else (search_low, None)
    high, x_high = min(above) if above else (search_high, None)
    return low, x_low, high, x_high


def line(xs, ys):
    """Least-squares slope and intercept of ys against xs."""
    count = len(xs)
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise BenchError("the trials do not spread in share")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def interpolated(points, share):
    """A trial quantity at the given share, on the straight line through the two trials nearest to it."""
    nearest = sorted(points, key=lambda point: abs(point[0] - share))[:2]
    (x0, y0), (x1, y1) = sorted(nearest)
    if x1 == x0:
        raise BenchError(f"two trials share {x0:.4f} of the well")
    return y0 + (y1 - y0) * (share - x0) / (x1 - x0)


def column_swing(points):
    """The column's linear swing: its fall over the largest pd fall from the top that stays within 1 % of a line."""
    if len(points) < 2:
        raise BenchError("the swing ramp holds fewer than two samples after its start")
    try:
        pd_swing = swing.linear_swing(points)
    except swing.WaveformError as error:
        raise BenchError(f"linear swing: {error}") from None
    ordered = sorted(points, reverse=True)
    top_pd, top_col = ordered[0]
    floor = top_pd - pd_swing
    for (pd0, col0), (pd1, col1) in zip(ordered, ordered[1:]):
        if pd1 <= floor <= pd0:
            col = col0 if pd0 == pd1 else col0 + (col1 - col0) * (floor - pd0) / (pd1 - pd0)
            return pd_swing, top_col - col
    raise BenchError(f"the sweep does not reach {pd_swing:.4f} V below its top")


def figures(text, swing_points=None):
    """Every figure of the seam bench. swing_points are (time, pd, col) of the swing copy's ramp."""
    found = values(text, SEARCH + LINES)
    points = trials(found, text)
    low, x_low, high, x_high = bracket(points, found["decision_level"], found["search_low"], found["search_high"])
    well = found["well_charge_c"]
    dark_share = found["dark_current_a"] * found["dark_time_s"] / well
    trip = (low + high) / 2 + dark_share
    vth_level = found["vth_level"]

    result = {
        "dark_share": dark_share,
        "trip_well": trip,
        "trip_ke": trip * well / ELECTRON / 1000,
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
    result.update(drop_figures(found, points, (low + high) / 2, swing_points))
    return result


def drop_figures(found, points, trip_lit, swing_points):
    """The trip as a pd drop, the held room below it and the linear room above it.

    pd falls over the lit window by the light's share of the well, so the slope of a line through the trials gives the
    node capacitance. The collected charge at the trip counts the net dark current, the corner's dark current and
    the node's own, which may flow in. The column excursion at the trip carries the select edge's kick, which the
    linear room must hold too.
    """
    well, fraction = found["well_charge_c"], found["drop_share"]
    if not 0 < fraction <= 1:
        raise BenchError(f"drop_share = {fraction} is not a share of the lit window")
    shares = [point[0] for point in points]
    per_well, _ = line(shares, [point[3] / fraction for point in points])
    if per_well <= 0:
        raise BenchError(f"pd falls {per_well:.4f} V a well, so more light gave less drop")
    capacitance = well / per_well
    net_dark = found["dark_current_a"] + found["node_current_a"]
    drop = (trip_lit * well + net_dark * found["dark_time_s"]) / capacitance

    held_per_well, _ = line(shares, [point[1] for point in points])
    held_per_column, _ = line([point[4] for point in points], [point[1] for point in points])
    if held_per_well <= 0 or held_per_column <= 0:
        raise BenchError("x_l does not rise with the light and the column's excursion")
    excursion = interpolated([(point[0], point[4]) for point in points], trip_lit)
    result = {
        "node_ff": 1e15 * capacitance,
        "net_dark_pa": 1e12 * net_dark,
        "trip_drop_v": drop,
        "drop_room_mv": 1000 * (drop - DROP_EDGE) * held_per_well / per_well,
        "trip_excursion_v": excursion,
        "bank_gain": held_per_column,
    }
    if swing_points is None:
        return result
    start, stop = found["swing_start_s"], found["swing_stop_s"]
    pd_swing, column = column_swing([(pd, col) for time, pd, col in swing_points if start <= time <= stop])
    result.update({
        "pd_swing_v": pd_swing,
        "column_swing_v": column,
        "linear_room_v": column - excursion - OFFSET_LIMIT / held_per_column,
    })
    return result


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        times, ramp = read_columns(folder / SWING_FILE, ["v(pdsw)", "v(colsw)"], shortest=swing.SHORTEST + 1)
        result = figures((folder / "run.log").read_text(), list(zip(times, ramp["v(pdsw)"], ramp["v(colsw)"])))
    except (KeyError, OSError, BenchError, WaveformError) as error:
        print(f"seam figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
