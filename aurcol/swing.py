"""Linear swing of the photodiode node from a swing bench waveform."""

import os
import sys
from pathlib import Path

LINE_TOLERANCE = 0.01  # share of the range's column excursion
GRID_STEP = 1e-3  # V of v(pd)
SHORTEST = 10  # grid points in the smallest range judged


class WaveformError(Exception):
    pass


def read_waveform(path):
    """(pd, col) pairs from a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    if "v(pd)" not in names or "v(col)" not in names:
        raise WaveformError(f"{path} has no v(pd) and v(col) columns in its header: {' '.join(lines[0])}")
    pd_column, col_column = names.index("v(pd)"), names.index("v(col)")

    points = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise WaveformError(f"{path}:{number} has {len(words)} columns, not {len(names)}")
        try:
            points.append((float(words[pd_column]), float(words[col_column])))
        except ValueError:
            raise WaveformError(f"{path}:{number} is not numeric: {' '.join(words)}") from None
    if len(points) < 2:
        raise WaveformError(f"{path} holds fewer than two samples")
    return points


def resample(points, step=GRID_STEP):
    """col on a uniform grid of pd falling from the reset level, so that the fit does not follow the simulator's time steps."""
    merged = {}
    for pd, col in points:
        merged.setdefault(pd, []).append(col)
    pds = sorted(merged, reverse=True)
    cols = [sum(merged[pd]) / len(merged[pd]) for pd in pds]
    if len(pds) < 2:
        raise WaveformError("pd never moves")

    grid_pd, grid_col, segment = [], [], 0
    count = int((pds[0] - pds[-1]) / step + 1e-9) + 1
    for index in range(count):
        pd = pds[0] - index * step
        while segment < len(pds) - 2 and pds[segment + 1] > pd:
            segment += 1
        upper, lower = pds[segment], pds[segment + 1]
        share = (upper - pd) / (upper - lower)
        grid_pd.append(pd)
        grid_col.append(cols[segment] + share * (cols[segment + 1] - cols[segment]))
    return grid_pd, grid_col


class LineFit:
    """Least-squares lines of col against pd over the first points of the grid, from running sums."""

    def __init__(self, pds, cols):
        self.pds, self.cols = pds, cols
        self.sums = [(0.0, 0.0, 0.0, 0.0)]
        self.lowest, self.highest = [], []
        for pd, col in zip(pds, cols):
            x = pd - pds[0]
            last = self.sums[-1]
            self.sums.append((last[0] + x, last[1] + col, last[2] + x * x, last[3] + x * col))
            self.lowest.append(min(col, self.lowest[-1]) if self.lowest else col)
            self.highest.append(max(col, self.highest[-1]) if self.highest else col)

    def within(self, end, tolerance=LINE_TOLERANCE):
        """Whether col over grid points 0 to end stays within tolerance of its excursion from its line."""
        count = end + 1
        sum_x, sum_col, sum_xx, sum_xcol = self.sums[count]
        spread = sum_xx - sum_x * sum_x / count
        excursion = self.highest[end] - self.lowest[end]
        if spread <= 0 or excursion <= 0:
            return False
        slope = (sum_xcol - sum_x * sum_col / count) / spread
        offset = (sum_col - slope * sum_x) / count
        limit = tolerance * excursion
        origin = self.pds[0]

        # The ends of a range usually leave the line first, so they are checked first.
        for index in range(end, -1, -1):
            if abs(self.cols[index] - offset - slope * (self.pds[index] - origin)) > limit:
                return False
        return True


def linear_swing(points, step=GRID_STEP, tolerance=LINE_TOLERANCE):
    """The largest fall of pd from the reset level over which col stays within tolerance of a straight line."""
    pds, cols = resample(points, step)
    if len(pds) <= SHORTEST:
        raise WaveformError(f"pd moves only {pds[0] - pds[-1]:.4f} V, too little to judge")
    fit = LineFit(pds, cols)
    for end in range(len(pds) - 1, SHORTEST - 1, -1):
        if fit.within(end, tolerance):
            return pds[0] - pds[end]
    return 0.0


def main(arguments):
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_DIR" in os.environ:
        path = Path(os.environ["SIGNOFF_DIR"], "swing.txt")
    else:
        print("usage: python3 -m aurcol.swing [swing.txt], or with SIGNOFF_DIR set", file=sys.stderr)
        return 2
    try:
        swing = linear_swing(read_waveform(path))
    except WaveformError as error:
        print(f"swing: {error}", file=sys.stderr)
        return 1
    print(f"linear_swing_v = {swing:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
