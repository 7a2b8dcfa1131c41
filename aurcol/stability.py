"""Output buffer loop margins from the stability bench's sweeps, and its settling from the settle bench's step response."""

import sys

from aurcol.logread import BenchError, values
from aurcol.loop import dc_gain_db, margin, read_loop
from aurcol.waveform import WaveformError, read_columns, run_folder, settle_time, value_at

SETTLED_BEFORE = 2e-9  # each settled level is read this long before its window ends
TIMES = ["step_s", "clip_s", "next_s", "settle_band_v"]


def settling(times, output, step, clip, following, band):
    """Settling after the first step and recovery after the clipped input, in seconds."""
    if not step < clip < following < times[-1]:
        raise WaveformError("the step, clip and return times are out of order or beyond the record")
    if not band > 0:
        raise WaveformError(f"band {band} is not positive")
    step_level = value_at(times, output, clip - SETTLED_BEFORE)
    back_level = value_at(times, output, times[-1] - SETTLED_BEFORE)
    settle = settle_time(times, [abs(value - step_level) for value in output], band, step, clip - SETTLED_BEFORE)
    recover = settle_time(times, [abs(value - back_level) for value in output], band, following, times[-1])
    return settle, recover


def main(arguments):
    try:
        folder = run_folder(arguments, "aurcol.stability")
        loaded = read_loop(folder / "loop_adc.txt")
        phase_margin, crossing = margin(loaded)
        phase_margin_light, _ = margin(read_loop(folder / "loop_light.txt"))
    except (OSError, BenchError, WaveformError) as error:
        print(f"stability figures: {error}", file=sys.stderr)
        return 1
    print(f"phase_margin_deg = {phase_margin:.4g}")
    print(f"ugf_mhz = {crossing / 1e6:.4g}")
    print(f"dc_gain_db = {dc_gain_db(loaded):.4g}")
    print(f"phase_margin_light_deg = {phase_margin_light:.4g}")
    return 0


def settle_main(arguments):
    try:
        folder = run_folder(arguments, "aurcol.settle")
        found = values((folder / "run.log").read_text(errors="replace"), TIMES)
        times, traces = read_columns(folder / "settle.txt", ["v(aout2)"])
        settle, recover = settling(times, traces["v(aout2)"], found["step_s"], found["clip_s"], found["next_s"],
                                   found["settle_band_v"])
    except (OSError, BenchError, WaveformError) as error:
        print(f"settle figures: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.4g}")
    print(f"recover_us = {recover * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
