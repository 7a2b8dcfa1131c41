"""Phase margins of the colbias loops from the biasstab bench's sweeps."""

import sys
from pathlib import Path

from aurcol.loop import margin, read_loop
from aurcol.waveform import WaveformError, run_folder

SWEEPS = {
    "vcl_pm_heavy_deg": "loop_vcl_heavy.txt",
    "vth_pm_heavy_deg": "loop_vth_heavy.txt",
    "vcl_pm_light_deg": "loop_vcl_light.txt",
    "vth_pm_light_deg": "loop_vth_light.txt",
    "ref_pm_deg": "loop_ref.txt",
    "well_loop_pm_deg": "loop_well.txt",
}


def margins(folder):
    """Each loop's phase margin in degrees and unity-gain frequency in Hz, by figure name."""
    return {name: margin(read_loop(Path(folder, file))) for name, file in SWEEPS.items()}


def main(arguments):
    try:
        folder = run_folder(arguments, "aurcol.biasstab")
        found = margins(folder)
    except (OSError, WaveformError) as error:
        print(f"biasstab figures: {error}", file=sys.stderr)
        return 1
    for name, (phase_margin, crossing) in found.items():
        print(f"{name} = {phase_margin:.4g}")
        print(f"{name.replace('_deg', '').replace('_pm', '_ugf')}_mhz = {crossing / 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
