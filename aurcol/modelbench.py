import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aurcol import logread, model, swing

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
COMPRESSION = 1000  # bench currents over silicon currents
CLOCK = 62.5e-9
LIGHT_CLOCKS = 24  # light from the reset release, off 8 clocks before the signal sample
SIGNAL_CLOCKS = 32  # reset release to signal sample
RESET_CLOCKS = 2  # reset release to reset-level sample
READ_CLOCKS = 96
RAMP_CURRENT = 1e-9  # pixel deck ramp, added to the corner dark current
RAMP_START = 2.125e-6
PARALLEL = 2
LEFTOVER = re.compile(r"@[A-Z]+@")

# Budget figures of the design, not simulated by this bench.
READ_NOISE_UV = 345.0
OFFSET_FPN_MV = 0.8
BANK_MISMATCH_PCT = 0.15


class BenchFailure(Exception):
    pass


# DECKS
def idle_pixels():
    lines = [f"XI{index} vdd 0 pdi{index} sel_idle rst_idle col pixel3t" for index in range(1, 16)]
    lines += [f"XPI{index} pdi{index} 0 photo" for index in range(1, 16)]
    lines.append("* Idle photodiodes start mid-swing, as after their own reset and part of a capture.")
    lines += [f".ic v(pdi{index})={{vdd-0.6}}" for index in range(1, 16)]
    return "\n".join(lines)


def control_line(node, start_high, edges, rows):
    """A control and its complement, each through 1 kOhm with 1 ns edges, toggling at the given clocks of every row."""
    text = []
    for name, first in ((node, start_high), (node + "_b", not start_high)):
        points, level = [(0.0, first)], first
        for row in range(rows):
            base = row * READ_CLOCKS * CLOCK
            toggles = [base] if level != first else []
            toggles += [base + clock * CLOCK for clock in edges]
            for time in toggles:
                points.append((time, level))
                level = not level
                points.append((time + 1e-9, level))
        words = " ".join(f"{time:.6e} {'{vdd}' if high else '0'}" for time, high in points)
        text.append(f"VP{name.upper()} {name}_src 0 PWL({words})")
        text.append(f"RP{name.upper()} {name}_src {name} 1k")
    return "\n".join(text)


def read_controls(rows, with_reset):
    lines = [
        control_line("cl", True, [48], rows),
        control_line("hd", True, [67], rows),
        control_line("orst", True, [70, 95], rows),
        control_line("out", False, [70.25, 95], rows),
        control_line("adc", True, [69, 70, 94], rows),
    ]
    if with_reset:
        lines.append(control_line("rst", True, [16, 49, 65], rows))
    return "\n".join(lines)


def render(template, folder, name, **fields):
    text = (TEMPLATES / template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = LEFTOVER.findall(text)
    if leftover:
        raise BenchFailure(f"{template} keeps {', '.join(sorted(set(leftover)))} unfilled")
    path = Path(folder, name)
    path.write_text(text)
    return path


def run(deck, names):
    log = deck.with_suffix(".log")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchFailure(f"ngspice exited with {result.returncode} on {deck.name}, see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or " failed" in lowered or "no such vector" in lowered:
            raise BenchFailure(f"{deck.name}: {line.strip()}")
    try:
        return logread.values(text, names)
    except logread.BenchError as error:
        raise BenchFailure(f"{deck.name}: {error}") from None


# PIXEL CURVE
def read_curve(path):
    """(time, pd, col) rows of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"no pixel curve at {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchFailure(f"{path} holds fewer than two samples")
    names = [name.lower() for name in rows[0]]
    try:
        columns = [names.index(name) for name in ("time", "v(pd)", "v(col)")]
    except ValueError:
        raise BenchFailure(f"{path} lacks time, v(pd) or v(col) in its header") from None
    samples = []
    for number, words in enumerate(rows[1:], start=2):
        try:
            values = [float(words[column]) for column in columns]
        except (ValueError, IndexError):
            raise BenchFailure(f"{path}:{number} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchFailure(f"{path}:{number} is not finite")
        samples.append(tuple(values))
    return samples


def read_leak(path):
    """(pd, current out of pd) pairs of the node sweep, in rising pd."""
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"no node sweep at {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3 or len(rows[0]) != 2:
        raise BenchFailure(f"{path} is not a sweep of one current")
    points = []
    for number, words in enumerate(rows[1:], start=2):
        try:
            voltage, current = float(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise BenchFailure(f"{path}:{number} is not a pair of numbers") from None
        if not (math.isfinite(voltage) and math.isfinite(current)):
            raise BenchFailure(f"{path}:{number} is not finite")
        points.append((voltage, current))
    return sorted(points)


def interpolate(points, x):
    """Straight-line interpolation in sorted (x, y) pairs, held at the ends."""
    if x <= points[0][0]:
        return points[0][1]
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0) if x1 > x0 else y1
    return points[-1][1]


def replica_drop(path):
    """The bench photodiode's replica bias below vdd, from its .param line."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchFailure(f"no photodiode model: {error}") from None
    match = re.search(r"^\.param\s+replica_drop\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
    if not match:
        raise BenchFailure(f"{path} sets no replica_drop")
    return float(match.group(1))


def bench_node(sweep, replica_bias):
    """The node current that a compressed bench's pd carries: its own swept current plus the photodiode model's
    COMPRESSION - 1 replicas of it, held at the replica bias."""
    replica = interpolate(sweep, replica_bias)
    return [(pd, current + (COMPRESSION - 1) * replica) for pd, current in sweep], replica


def charge_curve(samples, start, current, leak=None):
    """(electrons, pd, col) from the ramp's start, integrating the ramp and the node's own current at each pd."""
    if current <= 0:
        raise BenchFailure(f"ramp current {current} A is not positive")
    samples = [sample for sample in samples if sample[0] >= start]
    if not samples:
        raise BenchFailure("the pixel curve has no sample after the ramp starts")
    node = (lambda pd: interpolate(leak, pd)) if leak else (lambda pd: 0.0)
    charge, points = 0.0, []
    last_time, last_pd = start, samples[0][1]
    for time, pd, col in samples:
        charge += (current + 0.5 * (node(pd) + node(last_pd))) * (time - last_time) / model.ELECTRON
        points.append((charge, pd, col))
        last_time, last_pd = time, pd
    return points


def fit_conversion(points, q_sat):
    """Conversion gain at the column, V/e-, as the least-squares slope of the column's fall against charge up to q_sat.

    Returns the gain, the node capacitance from the photodiode's fall, and the largest residual as a share of
    the fall over the range.
    """
    points = [point for point in points if point[0] <= q_sat]
    if len(points) < 10 or points[-1][0] < 0.9 * q_sat:
        raise BenchFailure(f"the pixel curve reaches only {points[-1][0] if points else 0:.0f} e- of {q_sat:.0f}")
    count = len(points)
    mean_charge = sum(point[0] for point in points) / count

    def slope(index):
        mean = sum(point[index] for point in points) / count
        spread = sum((point[0] - mean_charge) ** 2 for point in points)
        return sum((point[0] - mean_charge) * (point[index] - mean) for point in points) / spread, mean

    col_slope, col_mean = slope(2)
    pd_slope, _ = slope(1)
    if col_slope >= 0 or pd_slope >= 0:
        raise BenchFailure("the column or the photodiode does not fall as charge is collected")
    fall = abs(col_slope) * (points[-1][0] - points[0][0])
    residual = max(abs(col - col_mean - col_slope * (charge - mean_charge)) for charge, _, col in points)
    capacitance = model.ELECTRON / -pd_slope
    return -col_slope, capacitance, 100 * residual / fall


def column_swing(samples, start):
    """Linear swing at the photodiode node, and the column's fall over it."""
    points = [(pd, col) for time, pd, col in samples if time >= start]
    pd_swing = swing.linear_swing(points)
    top_pd, top_col = points[0]
    for pd, col in points:
        if pd <= top_pd - pd_swing:
            return pd_swing, top_col - col
    return pd_swing, top_col - points[-1][1]


# POINTS
def read_dark_charge(charge, idark, node_at):
    """Charge in coulombs that the corner's dark current and the node's own current leave in one read's CDS difference.

    node_at(q) is the node's current after q electrons. The light raises q evenly, then the node waits at the
    full charge until the clamp opens. The reset level carries two clocks of both currents.
    """
    steps = 20
    during = sum(node_at(charge * (index + 0.5) / steps) for index in range(steps)) / steps
    node = during * LIGHT_CLOCKS + node_at(charge) * (SIGNAL_CLOCKS - LIGHT_CLOCKS) - node_at(0.0) * RESET_CLOCKS
    return (idark * (SIGNAL_CLOCKS - RESET_CLOCKS) + node) * CLOCK


def light_current(charge, dark_charge):
    """Bench light current that leaves the given charge in the CDS difference of one read."""
    return (charge * model.ELECTRON - dark_charge) / (LIGHT_CLOCKS * CLOCK)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_IDARK")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFailure(f"{', '.join(missing)} not set, run through signoff")
    settings = {name: os.environ[name] for name in names}
    try:
        for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_IDARK"):
            settings[name] = float(settings[name])
    except ValueError:
        raise BenchFailure(f"{name} = {os.environ[name]} is not a number") from None
    return settings


def measure(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    common = dict(HEADER=settings["SIGNOFF_HEADER"], NETLIST=settings["SIGNOFF_NETLIST"], ROOT=ROOT)
    idark = settings["SIGNOFF_IDARK"]

    # BLOCKS
    ramp_stop = RAMP_START + 2.5 * model.Parameters().q_sat * model.ELECTRON / RAMP_CURRENT
    pixel_deck = render("pixel.sp", folder, "model_pixel.sp", IDLE=idle_pixels(), STOP=f"{ramp_stop:.4e}",
                        RAMP=f"{RAMP_CURRENT:.4e}", CURVE="model_curve.txt", **common)
    bank_deck = render("bank.sp", folder, "model_bank.sp", CONTROLS=read_controls(2, False),
                       STOP=f"{2 * READ_CLOCKS * CLOCK:.4e}", **common)
    vdd = settings["SIGNOFF_VDD"]
    leak_deck = render("leak.sp", folder, "model_leak.sp", TOP=f"{vdd + 0.02:.4f}", BOTTOM=f"{vdd - 0.9:.4f}",
                       LEAK="model_leak.txt", **common)
    with ThreadPoolExecutor(PARALLEL) as pool:
        pixel_job = pool.submit(run, pixel_deck, ["curve_written"])
        bank_job = pool.submit(run, bank_deck, ["bank_offset", "column_step", "k_eff"])
        leak_job = pool.submit(run, leak_deck, ["leak_written"])
        pixel, bank, _ = pixel_job.result(), bank_job.result(), leak_job.result()

    # PIXEL PARAMETERS
    node_sweep, leak = bench_node(read_leak(folder / "model_leak.txt"),
                                  vdd - replica_drop(ROOT / "benches" / "photodiode.spice"))
    samples = read_curve(folder / "model_curve.txt")
    curve = charge_curve(samples, RAMP_START, RAMP_CURRENT + idark, node_sweep)
    q_sat = model.Parameters().q_sat
    gain, capacitance, linearity = fit_conversion(curve, q_sat)
    pd_swing, col_swing = column_swing(samples, RAMP_START)
    charge_to_pd = [(charge, pd) for charge, pd, _ in curve]
    node_mid = interpolate(node_sweep, interpolate(charge_to_pd, q_sat / 2))

    # WELL WITHIN THE LINEAR SWING
    if gain * q_sat > col_swing:
        q_sat = col_swing / gain
    if not 0.2 < bank["k_eff"] < 1:
        raise BenchFailure(f"k_eff = {bank['k_eff']} is outside any working bank")

    parameters = model.Parameters(
        conversion_gain_uv=gain * 1e6,
        bank_gain=bank["k_eff"],
        output_offset_v=bank["bank_offset"],
        q_sat=q_sat,
        swing_v=col_swing,
        read_noise_uv=READ_NOISE_UV,
        reset_noise_e=model.ktc_reset_noise_e(capacitance, settings["SIGNOFF_TEMP"]),
        offset_fpn_mv=OFFSET_FPN_MV,
        bank_mismatch_pct=BANK_MISMATCH_PCT,
        dark_current=idark / COMPRESSION + leak,
    ).check()

    # TRANSFER CURVE
    currents = model.transfer_points(parameters)
    decks = []
    for index, current in enumerate(currents):
        _, charge = model.picked(current, parameters)
        dark_charge = read_dark_charge(charge, idark, lambda q: interpolate(node_sweep, interpolate(charge_to_pd, q)))
        light = light_current(charge, dark_charge)
        if light < 0:
            raise BenchFailure(f"point {index} needs {light} A of light, below the bench's own dark charge")
        decks.append(render("read.sp", folder, f"model_read{index:02d}.sp", IDLE=idle_pixels(), LIGHT=f"{light:.6e}",
                            CONTROLS=read_controls(1, True), STOP=f"{READ_CLOCKS * CLOCK:.4e}", **common))
    with ThreadPoolExecutor(PARALLEL) as pool:
        reads = list(pool.map(lambda deck: run(deck, ["delivered", "pd_drop"]), decks))

    predicted = [model.delivered(model.picked(current, parameters)[1], parameters) for current in currents]
    measured = [read["delivered"] for read in reads]
    error = model.transfer_error_pct(predicted, measured, parameters.full_swing_v)

    figures = {
        "transfer_error_pct": error,
        "conversion_gain_uv": parameters.conversion_gain_uv,
        "delivered_gain_uv": parameters.delivered_gain * 1e6,
        "k_eff": parameters.bank_gain,
        "output_offset_mv": 1e3 * parameters.output_offset_v,
        "node_ff": capacitance * 1e15,
        "pixel_linearity_pct": linearity,
        "pd_swing_v": pd_swing,
        "column_swing_v": col_swing,
        "q_sat_e": parameters.q_sat,
        "full_swing_mv": 1e3 * parameters.full_swing_v,
        "reset_noise_e": parameters.reset_noise_e,
        "dark_current_fa": parameters.dark_current * 1e15,
        "node_replica_fa": leak * 1e15,
        "node_current_mid_fa": node_mid * 1e15,
        "dr_db": model.dynamic_range_db(parameters),
        "read_noise_budget_uv": parameters.read_noise_uv,
        "offset_fpn_budget_mv": parameters.offset_fpn_mv,
        "bank_mismatch_budget_pct": parameters.bank_mismatch_pct,
    }
    # SEAM
    # Where the dark current alone fills the long well there is no seam and no single-capture range.
    if model.seam_current(parameters) > 0:
        figures["dr_single_db"] = model.dynamic_range_db(parameters, dual=False)
        figures["seam_fa"] = model.seam_current(parameters) * 1e15
        figures["seam_dip_db"] = model.seam_dip_db(parameters)
    points = zip(currents, predicted, measured)
    return figures, points


def main():
    try:
        figures, points = measure(environment())
    except (BenchFailure, model.ModelError, swing.WaveformError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for current, predicted, measured in points:
        print(f"* point {current * 1e15:10.2f} fA  model {predicted * 1e3:9.3f} mV  transistors {measured * 1e3:9.3f} mV")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
