"""Dark-pixel shift and vcl clamp error of the pattern bench, from the samples its deck printed."""

import os
import sys
from pathlib import Path

from aurcol.logread import BenchError, values

CASES = (1, 2, 3)  # previous row saturated, previous row dark, the other columns lit
SAMPLES = ("s0", "s1", "s2", "vcl_s0", "vcl_l", "vcl_s")


def case_figures(sample):
    """Delivered S1 - S0 and S2 - S0 of one case in mV, and vcl's worse distance from its S0 level at a clamp opening."""
    return {
        "first": 1000 * (sample["s1"] - sample["s0"]),
        "second": 1000 * (sample["s2"] - sample["s0"]),
        "clamp_error": 1000 * max(abs(sample["vcl_l"] - sample["vcl_s0"]), abs(sample["vcl_s"] - sample["vcl_s0"])),
    }


def spread(numbers):
    return max(numbers) - min(numbers)


def figures(text):
    names = [f"{name}_{case}" for case in CASES for name in SAMPLES]
    found = values(text, names)
    cases = [case_figures({name: found[f"{name}_{case}"] for name in SAMPLES}) for case in CASES]

    result = {}
    for case, figure in zip(CASES, cases):
        result[f"s1_minus_s0_mv_{case}"] = figure["first"]
        result[f"s2_minus_s0_mv_{case}"] = figure["second"]
        result[f"vcl_clamp_error_mv_{case}"] = figure["clamp_error"]
    result["dark_shift_s1_mv"] = spread([figure["first"] for figure in cases])
    result["dark_shift_s2_mv"] = spread([figure["second"] for figure in cases])
    result["dark_shift_mv"] = max(result["dark_shift_s1_mv"], result["dark_shift_s2_mv"])
    result["vcl_clamp_error_mv"] = max(figure["clamp_error"] for figure in cases)
    return result


def main():
    try:
        result = figures((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
    except (KeyError, OSError, BenchError) as error:
        print(f"pattern figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
