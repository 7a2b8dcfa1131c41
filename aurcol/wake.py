"""Wake-up times of the column and its output buffer from the wake bench's waveform."""

import sys

from aurcol.logread import BenchError, values
from aurcol.waveform import WaveformError, read_columns, run_folder, settle_time, value_at

SETTLED_BEFORE = 10e-9  # the settled level is read this long before a window ends
TIMES = ["row_start_s", "sleep_start_s", "mid_start_s", "band_v"]
EDGES = ["cl_l_open_s", "cl_s_open_s", "cmp_s", "s0_s"]
TRACES = ["v(col)", "v(colr)", "v(out)", "v(vcl)", "v(vth)"]


def largest_step(times, trace, level, start, end):
    """Largest distance of trace from level within (start, end)."""
    steps = [abs(value - level) for time, value in zip(times, trace) if start < time < end]
    if not steps:
        raise WaveformError(f"no samples between {start:.4g} and {end:.4g} s")
    return max(steps)


def wake_figures(times, traces, row_start, sleep_start, mid_start, band):
    """The bench's figures, in us and mV, for a row window and the window after the mid-row sleep."""
    if not row_start < sleep_start < mid_start < times[-1]:
        raise WaveformError("the row start, sleep start and mid-row start are out of order or beyond the record")
    if not band > 0:
        raise WaveformError(f"band {band} is not positive")
    col, reference, out, vcl = (traces[name] for name in TRACES[:4])
    end = times[-1]
    first_end = sleep_start - SETTLED_BEFORE
    last_end = end - SETTLED_BEFORE

    windows = {"row": (row_start, sleep_start, first_end), "mid": (mid_start, end, last_end)}
    figures = {}
    for name, (start, stop, settled_at) in windows.items():
        out_level = value_at(times, out, settled_at)
        column_error = [abs(a - b) for a, b in zip(col, reference)]
        out_error = [abs(value - out_level) for value in out]
        figures[f"col_{name}_us"] = settle_time(times, column_error, band, start, stop) * 1e6
        figures[f"out_{name}_us"] = settle_time(times, out_error, band, start, stop) * 1e6
        vcl_level = value_at(times, vcl, settled_at)
        figures[f"vcl_dev_{name}_mv"] = largest_step(times, vcl, vcl_level, start, stop) * 1e3
    figures["wake_us"] = max(figures[f"{part}_{name}_us"] for part in ("col", "out") for name in windows)
    return figures


def standby_figures(times, traces, awake_times, awake, cl_l_open, cl_s_open, compare, s0):
    """How far the standby leaves vcl and vth, in mV, on the row's own edges.

    vcl at each clamp opening is set against vcl at S0, after the mid-row sleep, as the clamp-level row does for
    the compressed row. The comparator sets vth against x_l, which bank L clamped to vcl when cl_l opened, and vth
    lags vcl after the columns wake whether colbias slept or not, so vth at the comparator edge less vcl at that
    opening is set against the same in the run with colbias awake throughout."""
    if not cl_l_open < cl_s_open < compare < s0 < min(times[-1], awake_times[-1]):
        raise WaveformError("the clamp openings, comparator edge and S0 are out of order or beyond the record")
    vcl, vth = traces["v(vcl)"], traces["v(vth)"]
    level = value_at(times, vcl, s0)
    shifts = [abs(value_at(times, vcl, edge) - level) for edge in (cl_l_open, cl_s_open)]
    asleep = value_at(times, vth, compare) - value_at(times, vcl, cl_l_open)
    reference = value_at(awake_times, awake["v(vth)"], compare) - value_at(awake_times, awake["v(vcl)"], cl_l_open)
    return {"standby_vcl_shift_mv": max(shifts) * 1e3, "standby_vth_error_mv": abs(asleep - reference) * 1e3}


def main(arguments):
    try:
        folder = run_folder(arguments, "aurcol.wake")
        found = values((folder / "run.log").read_text(errors="replace"), TIMES + EDGES)
        times, traces = read_columns(folder / "wake.txt", TRACES)
        figures = wake_figures(times, traces, found["row_start_s"], found["sleep_start_s"], found["mid_start_s"],
                               found["band_v"])
        awake_times, awake = read_columns(folder / "awake.txt", ["v(vcl)", "v(vth)"])
        figures.update(standby_figures(times, traces, awake_times, awake, *(found[name] for name in EDGES)))
    except (OSError, BenchError, WaveformError) as error:
        print(f"wake figures: {error}", file=sys.stderr)
        return 1
    order = ["col_row_us", "out_row_us", "col_mid_us", "out_mid_us", "wake_us", "vcl_dev_row_mv", "vcl_dev_mid_mv",
             "standby_vcl_shift_mv", "standby_vth_error_mv"]
    for name in order:
        print(f"{name} = {figures[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
