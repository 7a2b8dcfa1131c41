"""Pick and settling figures of the whole-column bench, from the values its deck printed."""

import math
import os
import sys
from pathlib import Path

from aurcol.logread import BenchError, values

SETTLE_BAND = 0.5e-3                 # V, delivered sample against its final value
LONG_SATURATION_CURRENT = 213.6e-12  # A, 40000 e- in the 30 us compressed long capture
LONG_SURE = 0.5                      # below this share of the saturation current the long sample must be picked
SPACING = 250e-9                     # s, between the three points read before each sampling edge
UNSETTLED_US = 999.0

SAMPLES = ["s0", "s1", "s2"]
NAMES = ["iph_a", "sat_level", "long_first_level", "out_l_phase1", "out_s_phase1", "out_l_phase2", "out_s_phase2",
         "row_start_s", "s2_edge_s"] + [f"{sample}_{point}" for sample in SAMPLES for point in "abc"]


def residual(first, second, third):
    """Error left at the third of three equally spaced points of an exponential approach, and its time constant.

    A ratio of steps outside (0, 1) is ringing or a drift (the leakage of a held node). Both steps under half the
    band count as settled with the last step as the error, and anything larger as no settling at all."""
    early, late = second - first, third - second
    if abs(late) < 1e-7:
        return abs(late), 0.0
    ratio = late / early if early else math.inf
    if not 0 < ratio < 1:
        if max(abs(early), abs(late)) <= SETTLE_BAND / 2:
            return abs(late), 0.0
        return max(abs(early), abs(late)), math.inf
    return abs(late) * ratio / (1 - ratio), -SPACING / math.log(ratio)


def settled_us(readings, row_start, last_edge):
    """Time from the row start at which every delivered sample lies within the band of its final value."""
    late = 0.0
    for first, second, third in readings:
        left, tau = residual(first, second, third)
        if left <= SETTLE_BAND:
            continue
        if math.isinf(tau):
            return UNSETTLED_US
        late = max(late, tau * math.log(left / SETTLE_BAND))
    return (last_edge + late - row_start) * 1e6


def picked_ok(iph, vdd, sat, long_first, phase1, phase2):
    """1 when the comparator, the flag and both output phases chose the right bank for this photocurrent.

    phase1 and phase2 are (out_l, out_s) levels in the middle of each output phase."""
    high = vdd / 2
    short_picked = sat > high
    if iph >= LONG_SATURATION_CURRENT and not short_picked:
        return 0
    if iph <= LONG_SURE * LONG_SATURATION_CURRENT and short_picked:
        return 0
    if (long_first > high) == short_picked:
        return 0
    first, second = ((phase1[1], phase1[0]), (phase2[0], phase2[1])) if short_picked else ((phase1[0], phase1[1]), (phase2[1], phase2[0]))
    # first: the picked bank's switch in phase 1 and the other's; second: the other bank's in phase 2 and the picked one's
    if not (first[0] > high and first[1] < high and second[0] > high and second[1] < high):
        return 0
    return 1


def figures(text, vdd):
    found = values(text, NAMES)
    readings = [tuple(found[f"{sample}_{point}"] for point in "abc") for sample in SAMPLES]
    return {
        "picked_ok": picked_ok(found["iph_a"], vdd, found["sat_level"], found["long_first_level"],
                               (found["out_l_phase1"], found["out_s_phase1"]), (found["out_l_phase2"], found["out_s_phase2"])),
        "settled_us": settled_us(readings, found["row_start_s"], found["s2_edge_s"]),
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures((folder / "run.log").read_text(), vdd)
    except (KeyError, OSError, ValueError, BenchError) as error:
        print(f"column figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
