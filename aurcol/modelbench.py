import dataclasses
import json
import math
import os
import re
import statistics
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from aurcol import logread, model, noise, swing

ROOT = Path(__file__).resolve().parents[1]
TEMPLATES = ROOT / "benches" / "model"
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                   "sky130_fd_sc_hd.spice")
COMPRESSION = 1000  # bench currents over silicon currents
CLOCK = 62.5e-9
EDGE = 1e-9
RAMP_CURRENT = 1e-9  # pixel deck ramp, added to the corner dark current
RAMP_RELEASE = 2e-6
RAMP_START = 2.125e-6
PARALLEL = 2
SAMPLES = 10  # fixed-seed mismatch runs of the core deck, seeds 1 to 10
LEFTOVER = re.compile(r"@[A-Z]+@")

# The one colbias instance of every model deck. The decks fill in sleep too, for a standby port.
COLBIAS = "XBIAS {supply} 0 iref vbn vbnc vbp vbpc vcl vth {sleep} colbias"

PARAMETERS_FILE = "model_parameters.json"  # the model's parameters at the corner, for the datasheet's curves

# CORE DECK ROWS
CORE_CLOCKS = 144
PD_STEP = 0.25  # pd step of the gain rows, V
PD_BOTTOM = -0.18  # pd of the bottomed row, V, where the bench photodiode's taper holds a saturated node
# (pd drop in front of bank L, the same in front of bank S, bank S read first) of each row, None for pd at
# PD_BOTTOM: still and stepped with bank L read first, then as a short pick is read, bank L bottomed so that the
# comparator trips and bank S still, stepped and bottomed. Mismatch samples run the first two.
CORE_ROWS = [(0.0, 0.0, False), (PD_STEP, PD_STEP, False), (None, 0.0, True), (None, PD_STEP, True),
             (None, None, True)]
BLOCK_STEP = 10e-9  # largest step of the block transients

# RELEASE DECK
RELEASE_FIRST = 2  # clock of the first frame release

# CHAINED TRANSIENT
BENCH_ROWS = 8  # rows of the compressed sequencer's d_cosim build
COSIM = ROOT / "build" / "rowseq_cosim.vvp"
COSIM_DELAY = 25e-9  # above the largest step, so d_cosim never cuts a step back behind Icarus
CHAIN_STEP = 20e-9
SCHEDULE_STOP = 200e-6
SHARED_LINES = ["pwr", "park", "cl_l", "hd_l", "cl_s", "hd_s", "cmp", "orst", "oph1", "oph2", "adc", "lf", "busy",
                "bias_sleep"]
DARK_CLOCKS = 8  # light off before each clamp opening
LIGHT_DELAY = 5e-9  # the short light starts this long after hd_l's crossing, once the edge is past
# Breakpoints about every rst_b release, from before a 5 ns driver edge to past the row line's own edge. Gear
# integration at ngspice's default tolerance took the reset pfet's kick on pd 7.7 mV short at ff_hot without them.
RELEASE_BREAKS = [-3e-9 + 0.5e-9 * index for index in range(16)]
SAMPLE_DELAY = 20e-9  # an ADC sample is read this long after its switch opens
IDLE_PIXELS = 8  # with the bench rows, 15 pixels besides the one read
# A row picked short gets at most this many wells of light in its long capture, which only the comparator reads.
# Two wells leave the column near 0.3 V, far past the trip, and keep pd off its forward clamp, where the bench
# photodiode has only its taper.
LONG_CAP_WELLS = 2

# The conversion gain is fitted where the transfer points' picks fall, from the short pick just above the seam to
# the top short pick. The ramp's first 5 % of the well is left out, because the column still settles from the
# release there.
FIT_SPAN = (0.05, 0.9)

# TRIP STAIRCASE
TRIP_CLOCKS = 42
TRIP_ROWS = 8
TRIP_FIRST = (0.15, 0.70)  # pd drops of the first staircase, V, the well is 0.34 V (ss_cold) to 0.48 V (ff_hot)


class BenchFailure(Exception):
    pass


# DECKS
def idle_pixels():
    lines = [f"XI{index} vdd 0 pdi{index} sel_idle rst_idle col pixel3t" for index in range(1, 16)]
    lines += [f"XPI{index} pdi{index} 0 photo" for index in range(1, 16)]
    lines.append("* Idle photodiodes start mid-swing, as after their own reset and part of a capture.")
    lines += [f".ic v(pdi{index})={{vdd-0.6}}" for index in range(1, 16)]
    return "\n".join(lines)


def line(node, high, stop, complement=True):
    """A control, and its complement, each through 1 kOhm with 1 ns edges, high over the given (start, end) times."""
    spans = []
    for start, end in sorted(high):
        if end <= start:
            raise BenchFailure(f"{node} has a pulse that ends before it starts at {start:.4e} s")
        if spans and start <= spans[-1][1] + EDGE:
            spans[-1] = (spans[-1][0], max(end, spans[-1][1]))
        else:
            spans.append((start, end))
    text = []
    for name, inverted in ((node, False), (node + "_b", True))[:2 if complement else 1]:
        level = (bool(spans) and spans[0][0] <= 0) != inverted
        points = [(0.0, level)]
        for start, end in spans:
            for time in (start, end):
                if 0 < time < stop:
                    points.append((time, level))
                    level = not level
                    points.append((time + EDGE, level))
        words = " ".join(f"{time:.6e} {'{vdd}' if state else '0'}" for time, state in points)
        text.append(f"VP{name.upper()} {name}_src 0 PWL({words})")
        text.append(f"RP{name.upper()} {name}_src {name} 1k")
    return "\n".join(text)


def row_pulses(clocks, rows, row_clocks):
    """Absolute (start, end) times of the same pulses, given in clocks, in every row."""
    return [((row * row_clocks + start) * CLOCK, (row * row_clocks + end) * CLOCK)
            for row in range(rows) for start, end in clocks]


def levels(points):
    """PWL words for a source that steps between (time, value) levels with 1 ns edges."""
    words, last = [], None
    for time, value in points:
        if last is not None and value != last:
            words.append(f"{time:.6e} {last:.6g}")
            words.append(f"{time + EDGE:.6e} {value:.6g}")
        elif last is None:
            words.append(f"0 {value:.6g}")
        last = value
    return " ".join(words)


def measures(names):
    """meas lines for (name, expression, clock) triples of a transient."""
    return "\n".join(f"meas tran {name} find {expression} at={clock * CLOCK:.6e}" for name, expression, clock in names)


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


def merged_fingers(text):
    """A kit cell's SPICE with its identical parallel fingers folded into one instance with m.

    The fingers have the same gate, bulk, model and size and join the same two nodes, so one instance with m is the
    same circuit, at a fraction of the device evaluations that a long transient spends on the array's line drivers.
    """
    order, groups = [], {}
    for row in text.splitlines():
        words = row.split()
        if not (words and words[0][0] in "xX" and len(words) >= 6 and words[5].startswith("sky130_fd_pr__")):
            order.append(row)
            continue
        if any(word.lower().startswith("m=") for word in words[6:]):
            order.append(row)
            continue
        key = (frozenset((words[1], words[3])), words[2], words[4], words[5], tuple(words[6:]))
        if key not in groups:
            groups[key] = [words, 0]
            order.append(key)
        groups[key][1] += 1
    lines = []
    for entry in order:
        if isinstance(entry, str):
            lines.append(entry)
        else:
            words, count = groups[entry]
            lines.append(" ".join(words) + (f" m={count}" if count > 1 else ""))
    return "\n".join(lines)


def kit_cells(names, folder):
    """The kit's own SPICE of the named standard cells, fingers folded, as one file in the run's folder."""
    try:
        text = KIT_LIBRARY.read_text()
    except OSError as error:
        raise BenchFailure(f"no standard-cell SPICE in the kit: {error}") from None
    parts = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
        if not match:
            raise BenchFailure(f"the kit has no {name}")
        parts.append(merged_fingers(match.group(0)))
    path = Path(folder, "kit_cells.spice")
    path.write_text("\n\n".join(parts) + "\n")
    return path


def adopt(deck, folder, settings, listed):
    """A project deck made runnable here: the corner's header and cells first, its own copies of listed cells
    dropped, and its other includes taken from the project's root.

    A drawn cell's extraction flattens its inner nets, so a probe such as v(xcore.xl.side) becomes
    v(xcore.xl_side) wherever the cells file holds that flat name, as signoff does for its own decks.
    """
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise BenchFailure(f"{deck} is empty")
    try:
        cells = set(re.findall(r"[\w#]+", Path(settings["SIGNOFF_NETLIST"]).read_text().lower()))
    except OSError:
        cells = set()

    def flat(match):
        inner = f"{match.group(2)}_{match.group(3)}"
        return f"{match.group(1)}.{inner}" if inner.lower() in cells else match.group(0)

    body = []
    for text in lines[1:]:
        text = re.sub(r"\b(x\w+)\.(x\w+)\.(\w+)\b", flat, text, flags=re.I)
        match = re.match(r'^\.include\s+"?([^"\s]+)"?\s*$', text, re.I)
        if match and Path(match.group(1)).stem in listed and match.group(1).startswith("cells/"):
            continue
        if match and not Path(match.group(1)).is_absolute():
            text = f'.include "{ROOT / match.group(1)}"'
        body.append(text)
    include = [f".include {settings['SIGNOFF_HEADER']}", f".include {settings['SIGNOFF_NETLIST']}"]
    Path(folder).mkdir(exist_ok=True)
    path = Path(folder, "run.sp")
    path.write_text("\n".join([lines[0], ""] + include + body) + "\n")
    return path


def mismatch_header(header, seed, folder):
    """The corner's header with the kit's mismatch switched on and the given seed, as signoff's samples run."""
    text = Path(header).read_text()
    text, switched = re.subn(r"^\.param MC_MM_SWITCH=0\s*$", ".param MC_MM_SWITCH=1", text, flags=re.M)
    text, seeded = re.subn(r"^(\.option\b.*?\bseed=)\S+", rf"\g<1>{seed}", text, flags=re.M | re.I)
    if switched != 1 or seeded != 1:
        raise BenchFailure(f"{header} has no MC_MM_SWITCH=0 or seed line to change")
    path = Path(folder, f"header_seed{seed}.spice")
    path.write_text(text)
    return path


# RUNS
def log_problem(text):
    """The first line of an ngspice log that voids its run, or None.

    A gmin or source stepping that fails is only a warning when a later stepping completes the operating point.
    """
    lines = text.splitlines()
    stepped = any("stepping completed" in row.lower() for row in lines)
    for row in lines:
        lowered = row.lower()
        if "stepping failed" in lowered:
            if not stepped:
                return row.strip()
            continue
        if lowered.startswith("error") or " failed" in lowered or "no such vector" in lowered:
            return row.strip()
    return None


CPU_SECONDS = {}
CPU_LOCK = threading.Lock()


def run(deck, names, log=None):
    log = Path(log) if log else deck.with_suffix(".log")
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with CPU_LOCK:
        CPU_SECONDS[deck.name if log.name != "run.log" else deck.parent.name] = usage.ru_utime + usage.ru_stime
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise BenchFailure(f"ngspice exited with {process.returncode} on {deck.name}, see {log}")
    problem = log_problem(text)
    if problem:
        raise BenchFailure(f"{deck.name}: {problem}")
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


def fit_conversion(points, q_sat, span=FIT_SPAN):
    """Conversion gain at the column, V/e-, as the least-squares slope of the column's fall against charge over the
    given shares of q_sat.

    Returns the gain, the node capacitance from the photodiode's fall, and the largest residual as a share of
    the fall over the range.
    """
    reached = points[-1][0] if points else 0.0
    points = [point for point in points if span[0] * q_sat <= point[0] <= span[1] * q_sat]
    if len(points) < 10 or reached < span[1] * q_sat:
        raise BenchFailure(f"the pixel curve reaches only {reached:.0f} e- of {span[1] * q_sat:.0f}")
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


# BLOCK FIGURES
def core_figures(values, rows):
    """Bank figures of the core deck's rows, in the order of CORE_ROWS.

    Rows 0 and 1 (still and stepped, bank L read first) give bank L's offset and gain, and bank S's gain read
    second for the mismatch. Rows 2 and 3 give bank S's gain read first with the comparator tripped,
    as a short pick is read, and row 4 the delivered level of a bottomed column.
    """
    def row(index):
        try:
            return {name: values[f"{name}_r{index}"] for name in ("s0", "s1", "s2", "cl0", "cl1", "cs0", "cs1")}
        except KeyError as error:
            raise BenchFailure(f"the core deck printed no {error.args[0]}") from None

    def gain(still, step, sample, column):
        moved = (step[column + "1"] - step[column + "0"]) - (still[column + "1"] - still[column + "0"])
        if not moved > 0.05:
            raise BenchFailure(f"the step row moved the column by only {moved:.4f} V")
        value = ((step[sample] - step["s0"]) - (still[sample] - still["s0"])) / moved
        if not 0.2 < value < 1:
            raise BenchFailure(f"bank gain {value:.4f} is outside any working bank")
        return value

    still, step = row(0), row(1)
    gain_long = gain(still, step, "s1", "cl")
    gain_second = gain(still, step, "s2", "cs")
    offset = still["s1"] - still["s0"]
    figures = {
        "offset": offset,
        "gain_long": gain_long,
        "offset_column_mv": 1e3 * offset / gain_long,
        "mismatch_pct": 100 * (gain_long / gain_second - 1),
    }
    if rows > 2:
        tripped = [values.get(f"sat_r{index}") for index in range(rows)]
        if any(level is None for level in tripped) or max(tripped[:2]) > 0.3 or min(tripped[2:]) < 1.4:
            raise BenchFailure(f"the comparator decided {tripped} in the core deck's rows, not long, long, then short")
        still, step, bottom = row(2), row(3), row(4)
        figures["gain_short"] = gain(still, step, "s1", "cs")
        figures["clip"] = bottom["s1"] - bottom["s0"]
    return figures


def phases(kinds, short_bank):
    """Output phases of one bank over the core deck's rows: the first phase in rows that read it first."""
    spans = []
    for index, (_, _, short_first) in enumerate(kinds):
        start, end = (87.25, 112) if short_first == short_bank else (113.25, 138)
        spans.append(((index * CORE_CLOCKS + start) * CLOCK, (index * CORE_CLOCKS + end) * CLOCK))
    return spans


def row_spans(clocks, rows, lead=0, first=()):
    """Absolute (start, end) times of the first spans, then of the same pulses in clocks of every row from lead on."""
    return [(start * CLOCK, end * CLOCK) for start, end in first] + [
        ((lead + row * CORE_CLOCKS + start) * CLOCK, (lead + row * CORE_CLOCKS + end) * CLOCK)
        for row in range(rows) for start, end in clocks]


def row_table(kinds, lead, select, stop):
    """Control lines of the row table over the rows of kinds, the first starting at clock lead. The column is
    parked with the buffer input at vcl before it. select names the line that the row's select follows."""
    rows = len(kinds)
    before = [(0, lead)] if lead else []
    awake = row_spans([(0, 36), (49, 138)], rows, lead)
    shift = lead * CLOCK
    return [
        line("pwr", awake, stop),
        line(select, awake, stop, complement=False),
        line("park", row_spans([(36, 49), (138, CORE_CLOCKS)], rows, lead, before), stop, complement=False),
        line("cl_l", row_spans([(0, 16)], rows, lead), stop),
        line("hd_l", row_spans([(0, 35)], rows, lead), stop),
        line("cl_s", row_spans([(36, 65)], rows, lead), stop),
        line("hd_s", row_spans([(36, 84)], rows, lead), stop),
        line("cmp", row_spans([(85, 86)], rows, lead), stop, complement=False),
        line("orst", row_spans([(0, 87), (112.25, 113), (138, CORE_CLOCKS)], rows, lead, before), stop),
        line("out_l", [(start + shift, end + shift) for start, end in phases(kinds, False)], stop),
        line("out_s", [(start + shift, end + shift) for start, end in phases(kinds, True)], stop),
        line("adc", row_spans([(50, 86), (87, 111), (113, 137)], rows, lead), stop),
    ]


def core_deck(folder, name, header, netlist, reset, rows):
    """The core deck on the row table, its pd driven through 20k from the pixel's reset level."""
    kinds = CORE_ROWS[:rows]
    points = [(0.0, reset)]
    for index, (long_drop, short_drop, _) in enumerate(kinds):
        base = index * CORE_CLOCKS
        for drop, start, end in ((long_drop, base - 8, base + 17), (short_drop, base + 40, base + 66)):
            level = PD_BOTTOM if drop is None else reset - drop
            if level != reset:
                points += [(start * CLOCK, level), (end * CLOCK, reset)]
    stop = rows * CORE_CLOCKS * CLOCK
    controls = row_table(kinds, 0, "sel", stop)
    names = []
    for index in range(rows):
        base = index * CORE_CLOCKS
        names += [(f"sat_r{index}", "v(sat)", base + 86)]
        names += [(f"s0_r{index}", "v(adcap)", base + 86.32), (f"s1_r{index}", "v(adcap)", base + 111.32),
                  (f"s2_r{index}", "v(adcap)", base + 137.32), (f"cl0_r{index}", "v(col)", base + 16),
                  (f"cl1_r{index}", "v(col)", base + 35), (f"cs0_r{index}", "v(col)", base + 65),
                  (f"cs1_r{index}", "v(col)", base + 84)]
    deck = render("core.sp", folder, name, HEADER=header, NETLIST=netlist, ROOT=ROOT,
                  COLBIAS=COLBIAS.format(supply="vdd", sleep="0"), PD=levels(points), CONTROLS="\n".join(controls),
                  STOP=f"{stop:.6e}", STEP=f"{BLOCK_STEP:.3e}", MEASURES=measures(names))
    return deck, [entry[0] for entry in names]


def release_deck(folder, common, kit, q_sat, wait):
    """Two rows of the row table on a floating photodiode with real reset releases, as the chain reads them.

    The first is a dark long read whose frame release comes wait clocks before its row starts, with the row
    deselected and the column parked in between. The second is a short pick: its long capture is lit to
    LONG_CAP_WELLS wells so that the comparator trips, its short capture is dark, and bank S is read first.
    """
    kinds = [(0.0, 0.0, False), (None, 0.0, True)]
    rows = len(kinds)
    lead = RELEASE_FIRST + wait
    stop = (lead + rows * CORE_CLOCKS) * CLOCK
    released = row_spans([(33, 66), (82, CORE_CLOCKS + 17)], rows, lead, first=[(RELEASE_FIRST, lead + 17)])
    controls = row_table(kinds, lead, "sel_in", stop) + [line("rst_in", released, stop, complement=False)]
    light_start = lead + 84
    light_end = lead + CORE_CLOCKS + 16 - DARK_CLOCKS
    light = LONG_CAP_WELLS * q_sat * model.ELECTRON / ((light_end - light_start) * CLOCK)
    names = [("pd_deselected", "v(pd)", lead - 0.1), ("pd_selected", "v(pd)", lead + 4)]
    for index in range(rows):
        base = lead + index * CORE_CLOCKS
        names += [(f"sat_r{index}", "v(sat)", base + 86), (f"s0_r{index}", "v(adcap)", base + 86.32),
                  (f"s1_r{index}", "v(adcap)", base + 111.32), (f"pd_hold_r{index}", "v(pd)", base + 35)]
    deck = render("release.sp", folder, "model_release.sp", IDLE=idle_pixels(), CONTROLS="\n".join(controls), KIT=kit,
                  BREAKS=release_breaks([start for start, _ in released], stop),
                  LIGHT=levels([(0.0, 0.0), (light_start * CLOCK, light * 1e9), (light_end * CLOCK, 0.0)]),
                  STEP=f"{BLOCK_STEP:.3e}", STOP=f"{stop:.6e}", MEASURES=measures(names),
                  COLBIAS=COLBIAS.format(supply="vdd", sleep="0"), **common)
    return deck, [entry[0] for entry in names]


def release_figures(values, vdd):
    """pd where a resolved release leaves it at bank L's hold, the delivered dark long read and short pick, and the
    select edge's step on the floating pd."""
    try:
        tripped = [values["sat_r0"], values["sat_r1"]]
        reads = [values[f"s1_r{index}"] - values[f"s0_r{index}"] for index in range(2)]
        hold = values["pd_hold_r1"]
        kick = values["pd_deselected"] - values["pd_selected"]
    except KeyError as error:
        raise BenchFailure(f"the release deck printed no {error.args[0]}") from None
    if tripped[0] > 0.1 * vdd or tripped[1] < 0.9 * vdd:
        raise BenchFailure(f"the comparator decided {tripped} in the release deck's rows, not long then short")
    return {"hold": hold, "long": reads[0], "short": reads[1], "kick_pd": kick}


def trip_deck(folder, name, common, reset, drops):
    """A staircase of pd drops in front of bank L, one comparator decision a row."""
    rows = len(drops)
    points = [(0.0, reset)]
    for index, drop in enumerate(drops):
        base = index * TRIP_CLOCKS
        points += [(max(base - 4, 0) * CLOCK, reset - drop), ((base + 17) * CLOCK, reset)]
    stop = rows * TRIP_CLOCKS * CLOCK
    controls = [
        line("pwr", row_pulses([(0, 39)], rows, TRIP_CLOCKS), stop),
        line("park", row_pulses([(39, TRIP_CLOCKS)], rows, TRIP_CLOCKS), stop, complement=False),
        line("cl_l", row_pulses([(0, 16)], rows, TRIP_CLOCKS), stop),
        line("hd_l", row_pulses([(0, 35)], rows, TRIP_CLOCKS), stop),
        line("cl_s", [(0, stop)], stop),
        line("hd_s", [(0, stop)], stop),
        line("cmp", row_pulses([(36, 37)], rows, TRIP_CLOCKS), stop, complement=False),
        line("orst", [(0, stop)], stop),
        line("out_l", [], stop),
        line("out_s", [], stop),
    ]
    names = []
    for index in range(rows):
        base = index * TRIP_CLOCKS
        names += [(f"c0_r{index}", "v(col)", base + 16), (f"c1_r{index}", "v(col)", base + 35),
                  (f"sat_r{index}", "v(sat)", base + 38.5)]
    deck = render("trip.sp", folder, name, CONTROLS="\n".join(controls), STOP=f"{stop:.6e}", PD=levels(points),
                  STEP=f"{BLOCK_STEP:.3e}",
                  MEASURES=measures(names), COLBIAS=COLBIAS.format(supply="vdd", sleep="0"), **common)
    return deck, [entry[0] for entry in names]


def trip_decisions(values, rows, vdd):
    """(column step, tripped) of every row of a staircase, in its own order."""
    decisions = []
    for index in range(rows):
        try:
            step = values[f"c1_r{index}"] - values[f"c0_r{index}"]
            level = values[f"sat_r{index}"]
        except KeyError as error:
            raise BenchFailure(f"the staircase printed no {error.args[0]}") from None
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchFailure(f"row {index} left sat at {level:.3f} V, undecided")
        decisions.append((step, level > 0.5 * vdd))
    return decisions


def trip_bracket(decisions):
    """The two neighbouring rows between which the comparator starts to trip, as their column steps.

    Rows must rise in column step, stay untripped up to the bracket and tripped after it.
    """
    if len(decisions) < 2:
        raise BenchFailure("a staircase needs two rows at least")
    steps = [step for step, _ in decisions]
    if any(b <= a for a, b in zip(steps, steps[1:])):
        raise BenchFailure("the staircase's column steps do not rise")
    tripped = [state for _, state in decisions]
    if not any(tripped):
        raise BenchFailure(f"the comparator never tripped up to a {steps[-1]:.4f} V column step")
    if all(tripped):
        raise BenchFailure(f"the comparator tripped already at a {steps[0]:.4f} V column step")
    first = tripped.index(True)
    if not all(tripped[first:]):
        raise BenchFailure("the comparator's decisions do not stay tripped as the step rises")
    return steps[first - 1], steps[first]


def finer_drops(drops, decisions):
    """pd drops of a second staircase, evenly inside the first one's bracket. The bracket's own rows stay in the
    search, because the trip can lie between either of them and its nearest inner row."""
    low, high = trip_bracket(decisions)
    index = [step for step, _ in decisions].index(high)
    start, end = drops[index - 1], drops[index]
    return [start + (end - start) * (row + 1) / (TRIP_ROWS + 1) for row in range(TRIP_ROWS)]


def trip_charge(column_step, long_offset, bank_gain, conversion_gain):
    """Collected long charge in electrons at which the comparator trips, with the long capture's own offset (the
    select edge's kick and the releases, delivered) taken off."""
    if not (bank_gain > 0 and conversion_gain > 0):
        raise BenchFailure("trip charge needs positive gains")
    return (column_step - long_offset / bank_gain) / conversion_gain


def spread(values):
    """Sample standard deviation of the mismatch runs."""
    if len(values) < 2:
        raise BenchFailure(f"{len(values)} mismatch samples are too few for a sigma")
    if not all(math.isfinite(value) for value in values):
        raise BenchFailure("a mismatch sample is not a finite number")
    return statistics.stdev(values)


# SCHEDULE
def sequencer_lines(rows):
    return SHARED_LINES + [f"sel{row}" for row in range(rows)] + [f"rst_b{row}" for row in range(rows)]


def schedule_deck(folder, vdd, rows):
    names = sequencer_lines(rows)
    return render("schedule.sp", folder, "model_schedule.sp", VDD=f"{vdd:.4g}", VVP=COSIM,
                  DELAY=f"{COSIM_DELAY:.3e}", DIGITAL=" ".join(f"d_{name}" for name in names),
                  LINES=" ".join(names), LOADS="\n".join(f"RL{index} {name} 0 1meg" for index, name in enumerate(names)),
                  STOP=f"{SCHEDULE_STOP:.4e}", SCHEDULE="model_schedule.txt",
                  VECTORS=" ".join(f"v({name})" for name in names))


def read_waves(path, names):
    """Time and the named columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.is_file():
        raise BenchFailure(f"no waveforms at {path}")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchFailure(f"{path} holds fewer than two samples")
    header = [name.lower() for name in rows[0]]
    try:
        columns = [header.index("time")] + [header.index(f"v({name})") for name in names]
    except ValueError:
        raise BenchFailure(f"{path} lacks a column of {', '.join(names)}") from None
    waves = {name: [] for name in ["time"] + list(names)}
    for number, words in enumerate(rows[1:], start=2):
        try:
            values = [float(words[column]) for column in columns]
        except (ValueError, IndexError):
            raise BenchFailure(f"{path}:{number} is not a row of numbers") from None
        for name, value in zip(waves, values):
            waves[name].append(value)
    return waves


def edges(times, values, threshold):
    """(time, rising) of every crossing of the threshold, interpolated between samples."""
    found = []
    for (t0, v0), (t1, v1) in zip(zip(times, values), zip(times[1:], values[1:])):
        if (v0 < threshold) != (v1 < threshold):
            found.append((t0 + (t1 - t0) * (threshold - v0) / (v1 - v0), v1 > v0))
    return found


def row_schedule(waves, rows, vdd):
    """Edge times of every bench row's read: its frame release, the row table's openings and the ADC samples."""
    half = vdd / 2
    used = ["time", "cl_l", "hd_l", "cl_s", "hd_s", "adc"] + [f"{line}{row}" for line in ("sel", "rst_b")
                                                               for row in range(rows)]
    missing = [name for name in used if name not in waves]
    if missing:
        raise BenchFailure(f"the schedule lacks {', '.join(missing)}")
    crossings = {name: edges(waves["time"], values, half) for name, values in waves.items() if name != "time"}

    def after(name, time, rising, count=1):
        found = [edge for edge, up in crossings[name] if up == rising and edge > time][:count]
        if len(found) < count:
            raise BenchFailure(f"{name} has no {'rising' if rising else 'falling'} edge after {time:.4e} s")
        return found if count > 1 else found[0]

    schedule = []
    for row in range(rows):
        starts = [edge for edge, up in crossings[f"sel{row}"] if up]
        if not starts:
            raise BenchFailure(f"row {row} is never selected")
        start = starts[0]
        releases = [edge for edge, up in crossings[f"rst_b{row}"] if up and edge < start]
        if not releases:
            raise BenchFailure(f"row {row} is selected before any frame release")
        times = {"release": releases[-1], "start": start}
        times["cl_l"] = after("cl_l", start, False)
        times["release_l"] = after(f"rst_b{row}", times["cl_l"], True)
        times["hd_l"] = after("hd_l", times["release_l"], False)
        times["cl_s"] = after("cl_s", times["hd_l"], False)
        times["release_s"] = after(f"rst_b{row}", times["cl_s"], True)
        times["hd_s"] = after("hd_s", times["release_s"], False)
        times["s0"], times["s1"], times["s2"] = after("adc", times["hd_s"], False, 3)
        if row and times["start"] < schedule[-1]["s2"]:
            raise BenchFailure(f"row {row} starts before row {row - 1} is read")
        schedule.append(times)
    return schedule


def capture_clocks(times):
    """Effective long and short captures in clocks: release to clamp opening less release to hold."""
    long = (times["cl_l"] - times["release"] - (times["hd_l"] - times["release_l"])) / CLOCK
    short = (times["cl_s"] - times["release_l"] - (times["hd_s"] - times["release_s"])) / CLOCK
    return long, short


# CHAIN
def row_light(current, times, parameters, idark, node_at):
    """(start, end, current) of a row's long and short light windows, each ending DARK_CLOCKS before its clamp
    opens, and carrying the model's charge of that capture less the bench's own dark charge.

    The long light starts at the frame release and the short light as bank L holds, because light in the two
    clocks from the short capture's release to that hold would leave bank L's reset level short of it.
    """
    windows = []
    for release, start, clamp, reset, hold, time in (
            ("release", "release", "cl_l", "release_l", "hd_l", parameters.t_long),
            ("release_l", "hd_l", "cl_s", "release_s", "hd_s", parameters.t_short)):
        first = times[start] + (LIGHT_DELAY if start != release else 0.0)
        signal_clocks = (times[clamp] - times[release]) / CLOCK
        lead_clocks = (first - times[release]) / CLOCK
        end = times[clamp] - DARK_CLOCKS * CLOCK
        light_clocks = (end - first) / CLOCK
        if current == 0:
            windows.append((first, end, 0.0))
            continue
        charge = model.raw_charge(current, time, parameters)
        if release == "release" and not model.long_picked(current, parameters):
            charge = min(charge, LONG_CAP_WELLS * parameters.q_sat)
        dark = read_dark_charge(charge, idark, node_at, light_clocks, signal_clocks,
                                (times[hold] - times[reset]) / CLOCK, lead_clocks)
        light = light_current(charge, dark, light_clocks)
        if light < 0:
            raise BenchFailure(f"{current * 1e15:.2f} fA needs {light:.3e} A of light, below the bench's own dark charge")
        windows.append((first, end, light))
    return windows


def core_view(netlist):
    """'schematic' when the netlist's core instantiates the banks, 'extracted' when it is flat."""
    try:
        text = Path(netlist).read_text().lower()
    except OSError as error:
        raise BenchFailure(f"no cells file: {error}") from None
    match = re.search(r"^\.subckt core .*?^\.ends", text, re.M | re.S)
    if not match:
        raise BenchFailure(f"{netlist} holds no core")
    return "schematic" if re.search(r"^x\S*\s.*\scdsbank\s*$", match.group(0), re.M) else "extracted"


def release_breaks(releases, stop):
    """A source of no effect whose PWL corners put a breakpoint every 0.5 ns across each rst_b release, so that the
    solver takes every release with the same steps."""
    times = sorted(time for time in {round(release + offset, 12) for release in releases for offset in RELEASE_BREAKS}
                   if 0 < time < stop)
    words = ["0 0"] + [f"{time:.6e} {1e-3 * (index % 2):g}" for index, time in enumerate(times, start=1)]
    return f"VBREAK breaks 0 PWL({' '.join(words)})\nRBREAK breaks 0 1meg"


def chain_deck(folder, common, kit, schedule, lights, vdd):
    names = sequencer_lines(len(schedule))
    sources = [name if name in ("lf", "busy", "bias_sleep") else f"s_{name}" for name in names]
    rows = []
    for row, windows in enumerate(lights):
        points = [(0.0, 0.0)] + [point for start, end, light in windows for point in ((start, light * 1e9), (end, 0.0))]
        rows += [f"XDSEL{row} s_sel{row} 0 0 vdd vdd sel{row} sky130_fd_sc_hd__buf_4",
                 f"XDRST{row} s_rst_b{row} 0 0 vdd vdd rst_b{row} sky130_fd_sc_hd__buf_4",
                 f"XPIX{row} vddc 0 pd{row} sel{row} rst_b{row} col pixel3t",
                 f"XDARK{row} pd{row} 0 photo",
                 f"VLUM{row} lum{row} 0 PWL({levels(points)})",
                 f"BLIGHT{row} pd{row} 0 I = 1e-9 * v(lum{row}) * (1 - exp(min(-(v(pd{row}) + 0.18) / 0.02, 10)))"]
    rows += ["RLF lf 0 1meg", "RBUSY busy 0 1meg"]
    idle = [f"XIDLE{index} vddc 0 pdi{index} sel_idle rst_idle col pixel3t" for index in range(IDLE_PIXELS)]
    idle += [f"XDARKI{index} pdi{index} 0 photo" for index in range(IDLE_PIXELS)]
    idle += [f".ic v(pdi{index})=1.2" for index in range(IDLE_PIXELS)]
    copies = [f"XPIXM{row} vddm 0 pdm{row} sel{row} rst_b{row} colm copy319_pixel3t" for row in range(len(schedule))]
    copies += [f"XDARKM{row} pdm{row} 0 photo m=319" for row in range(len(schedule))]
    lines, values = [], []
    for row, times in enumerate(schedule):
        for sample in ("s0", "s1", "s2"):
            lines.append(f"meas tran {sample}_r{row} find v(adcap) at={times[sample] + SAMPLE_DELAY:.6e}")
            values.append(f"{sample}_r{row}")
        lines.append(f"meas tran sat_r{row} find v(sat) at={times['s0']:.6e}")
        values.append(f"sat_r{row}")
    lines.append(f"meas tran cl_l_first when v(cl_l)={vdd / 2:.4g} fall=1")
    values.append("cl_l_first")
    stop = schedule[-1]["s2"] + 0.5e-6
    releases = sorted(times[name] for times in schedule for name in ("release", "release_l", "release_s"))
    deck = render("chain.sp", folder, "model_chain.sp", BREAKS=release_breaks(releases, stop), KIT=kit, VVP=COSIM,
                  DELAY=f"{COSIM_DELAY:.3e}",
                  DIGITAL=" ".join(f"d_{name}" for name in names), SOURCES=" ".join(sources), ROWS="\n".join(rows),
                  IDLE="\n".join(idle), COPIES="\n".join(copies), COLBIAS=COLBIAS.format(supply="vddb", sleep="bias_sleep"),
                  STOP=f"{stop:.6e}", STEP=f"{CHAIN_STEP:.3e}", MEASURES="\n".join(lines), **common)
    return deck, values


def chain_reads(values, schedule, vdd):
    """(S1 - S0, long picked) of every row of the chain, after checking that its edges are the schedule's."""
    if abs(values["cl_l_first"] - schedule[0]["cl_l"]) > 5e-9:
        raise BenchFailure(f"the chain's first cl_l opening at {values['cl_l_first']:.6e} s is not the schedule's")
    reads = []
    for row in range(len(schedule)):
        try:
            delivered = values[f"s1_r{row}"] - values[f"s0_r{row}"]
            level = values[f"sat_r{row}"]
        except KeyError as error:
            raise BenchFailure(f"the chain printed no {error.args[0]}") from None
        if 0.1 * vdd < level < 0.9 * vdd:
            raise BenchFailure(f"row {row} left sat at {level:.3f} V, undecided")
        reads.append((delivered, level < 0.5 * vdd))
    return reads


# LIGHT
def read_dark_charge(charge, idark, node_at, light_clocks, signal_clocks, reset_clocks=2, lead_clocks=0.0):
    """Charge in coulombs that the corner's dark current and the node's own current leave in one CDS difference.

    node_at(q) is the node's current after q electrons. The node waits dark for lead_clocks after the release, the
    light raises q evenly over its window, then the node waits at the full charge until the clamp opens. The reset
    level carries reset_clocks of both currents.
    """
    if lead_clocks < 0 or lead_clocks + light_clocks > signal_clocks:
        raise BenchFailure(f"a light of {light_clocks:.2f} clocks after {lead_clocks:.2f} does not fit a capture of "
                           f"{signal_clocks:.2f}")
    steps = 20
    during = sum(node_at(charge * (index + 0.5) / steps) for index in range(steps)) / steps
    node = (node_at(0.0) * (lead_clocks - reset_clocks) + during * light_clocks
            + node_at(charge) * (signal_clocks - light_clocks - lead_clocks))
    return (idark * (signal_clocks - reset_clocks) + node) * CLOCK


def light_current(charge, dark_charge, light_clocks):
    """Bench light current that leaves the given charge in one CDS difference."""
    return (charge * model.ELECTRON - dark_charge) / (light_clocks * CLOCK)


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


def noise_figures(folder, kelvin):
    """Read noise at the column line from the noise deck's run, by the project's noise estimate."""
    try:
        found = logread.values((folder / "run.log").read_text(), ["c_x_on_f", "c_x_off_f", "c_bus_f"])
        column = noise.filtered(noise.spectrum(folder / "noise_col.txt"), noise.spectrum(folder / "transfer_col.txt"))
        terms, _, _, _ = noise.budget(column, noise.spectrum(folder / "noise_ota.txt"),
                                      noise.spectrum(folder / "noise_vcl.txt"), found["c_x_on_f"],
                                      found["c_x_off_f"], found["c_bus_f"], kelvin)
    except (OSError, logread.BenchError) as error:
        raise BenchFailure(f"noise deck: {error}") from None
    return terms


def measure(settings):
    folder = Path(settings["SIGNOFF_DIR"])
    header, netlist = settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"]
    kit = kit_cells(["sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__buf_2",
                     "sky130_fd_sc_hd__buf_4", "sky130_fd_sc_hd__buf_8", "sky130_fd_sc_hd__inv_8"], folder)
    common = dict(HEADER=header, NETLIST=netlist, ROOT=ROOT)
    idark, vdd = settings["SIGNOFF_IDARK"], settings["SIGNOFF_VDD"]
    sources = {}

    # SCHEDULE
    # The sequencer alone gives every row's edges, which place the chain's light windows and the release deck's wait.
    lines = sequencer_lines(BENCH_ROWS)
    run(schedule_deck(folder, vdd, BENCH_ROWS), ["schedule_written"])
    schedule = row_schedule(read_waves(folder / "model_schedule.txt", lines), BENCH_ROWS, vdd)
    target = (model.Parameters().t_long / COMPRESSION / CLOCK, model.Parameters().t_short / COMPRESSION / CLOCK)
    for row, times in enumerate(schedule):
        captures = capture_clocks(times)
        if any(abs(clocks - wanted) > 0.5 for clocks, wanted in zip(captures, target)):
            raise BenchFailure(f"row {row} captures {captures[0]:.2f} and {captures[1]:.2f} clocks, not {target}")
    waits = {round((times["start"] - times["release"]) / CLOCK) for times in schedule}
    if len(waits) != 1:
        raise BenchFailure(f"rows wait {sorted(waits)} clocks deselected, not one wait")

    # PIXEL RAMP
    ramp_stop = RAMP_START + 2.5 * model.Parameters().q_sat * model.ELECTRON / RAMP_CURRENT
    pixel_deck = render("pixel.sp", folder, "model_pixel.sp", IDLE=idle_pixels(), STOP=f"{ramp_stop:.4e}",
                        RAMP=f"{RAMP_CURRENT:.4e}", CURVE="model_curve.txt", RELEASE=f"{RAMP_RELEASE:.4e}",
                        SAMPLE=f"{RAMP_START:.4e}", COLBIAS=COLBIAS.format(supply="vdd", sleep="0"), KIT=kit,
                        **common)
    run(pixel_deck, ["curve_written"])
    samples_curve = read_curve(folder / "model_curve.txt")

    # BLOCK RUNS
    # The release deck comes first, because the driven decks hold pd where its resolved release leaves pd at the
    # hold.
    release, release_names = release_deck(folder, common, kit, model.Parameters().q_sat, waits.pop())
    leak_deck = render("leak.sp", folder, "model_leak.sp", TOP=f"{vdd + 0.02:.4f}", BOTTOM=f"{vdd - 0.9:.4f}",
                       LEAK="model_leak.txt", COLBIAS=COLBIAS.format(supply="vdd", sleep="0"), **common)
    noise_deck = adopt(ROOT / "benches" / "noise.sp", folder / "noise", settings, ("core", "cdsbank", "satcomp",
                                                                                  "pixel3t", "colsink", "ota",
                                                                                  "colbias"))
    first_drops = [TRIP_FIRST[0] + (TRIP_FIRST[1] - TRIP_FIRST[0]) * row / (TRIP_ROWS - 1) for row in range(TRIP_ROWS)]
    trip_common = dict(common, KIT=kit)

    with ThreadPoolExecutor(PARALLEL) as pool:
        release_job = pool.submit(run, release, release_names)
        jobs = {
            "leak": pool.submit(run, leak_deck, ["leak_written"]),
            "noise": pool.submit(run, noise_deck, ["c_x_on_f"], noise_deck.parent / "run.log"),
        }
        dark_reads = release_figures(release_job.result(), vdd)
        reset = dark_reads["hold"]
        core, core_names = core_deck(folder, "model_core.sp", header, netlist, reset, len(CORE_ROWS))
        trip_first, trip_names = trip_deck(folder, "model_trip1.sp", trip_common, reset, first_drops)
        jobs["trip1"] = pool.submit(run, trip_first, trip_names)
        jobs["core"] = pool.submit(run, core, core_names)
        samples = []
        for seed in range(1, SAMPLES + 1):
            seeded = mismatch_header(header, seed, folder)
            samples.append(core_deck(folder, f"model_core_seed{seed}.sp", seeded, netlist, reset, 2))
        sample_jobs = [pool.submit(run, deck, names) for deck, names in samples]
        first = trip_decisions(jobs["trip1"].result(), TRIP_ROWS, vdd)
        second_drops = finer_drops(first_drops, first)
        trip_second, _ = trip_deck(folder, "model_trip2.sp", trip_common, reset, second_drops)
        second_job = pool.submit(run, trip_second, trip_names)
        results = {name: job.result() for name, job in jobs.items()}
        sample_results = [job.result() for job in sample_jobs]
        second = trip_decisions(second_job.result(), TRIP_ROWS, vdd)

    # PIXEL
    node_sweep, leak = bench_node(read_leak(folder / "model_leak.txt"),
                                  vdd - replica_drop(ROOT / "benches" / "photodiode.spice"))
    curve = charge_curve(samples_curve, RAMP_START, RAMP_CURRENT + idark, node_sweep)
    q_sat = model.Parameters().q_sat
    gain, capacitance, linearity = fit_conversion(curve, q_sat)
    pd_swing, col_swing = column_swing(samples_curve, RAMP_START)
    charge_to_pd = [(charge, pd) for charge, pd, _ in curve]
    node_mid = interpolate(node_sweep, interpolate(charge_to_pd, q_sat / 2))
    if gain * q_sat > col_swing:
        q_sat = col_swing / gain
    sources["conversion_gain_uv"] = (f"model_pixel.sp, least-squares slope of the column against the ramp's charge "
                                     f"over {FIT_SPAN[0]:g} to {FIT_SPAN[1]:g} of the well, where the picks fall")
    sources["column_swing_v"] = "model_pixel.sp, column fall over the photodiode's 1 % linear swing"
    sources["node_ff"] = "model_pixel.sp, photodiode fall against the ramp's charge"

    # BANKS
    bank = core_figures(results["core"], len(CORE_ROWS))
    sources["k_eff"] = "model_core.sp, bank L's delivered step over the column step"
    sources["output_offset_mv"] = "model_core.sp, bank L's delivered S1 - S0 with pd still"
    sources["k_eff_short"] = "model_core.sp, bank S's delivered step read first, as a short pick"
    sources["clip_mv"] = "model_core.sp, bank S's delivered S1 - S0 with pd driven to the saturated photodiode's -0.18 V"
    mismatch = [core_figures(values, 2) for values in sample_results]
    offset_fpn = spread([figure["offset_column_mv"] for figure in mismatch])
    bank_mismatch = spread([figure["mismatch_pct"] for figure in mismatch])
    sources["offset_fpn_mv"] = f"model_core_seed1.sp to seed{SAMPLES}, sigma of bank L's offset at the column"
    sources["bank_mismatch_pct"] = f"model_core_seed1.sp to seed{SAMPLES}, sigma of bank L's gain over bank S's"

    # NOISE AND NODE CURRENT
    terms = noise_figures(noise_deck.parent, settings["SIGNOFF_TEMP"] + 273.15)
    sources["read_noise_uv"] = "noise/run.sp, the noise deck through the project's noise estimate"
    dark_current = idark / COMPRESSION + leak
    sources["dark_current_fa"] = "model_leak.sp, the corner's dark current plus the node's own at the replica's bias"

    # OFFSETS OF THE DARK READS
    # The release deck's dark reads carry their captures' dark charge, which the model adds itself. What the long
    # read holds beyond bank L's own offset is the select edge's kick on the floating pd and the releases' own.
    dark_e = [max(dark_current * time / model.ELECTRON, 0.0) for time in (model.Parameters().t_long,
                                                                          model.Parameters().t_short)]
    long_offset = dark_reads["long"] - gain * bank["gain_long"] * dark_e[0] - bank["offset"]
    short_offset = dark_reads["short"] - gain * bank["gain_short"] * dark_e[1]
    sources["long_offset_mv"] = ("model_release.sp, bank L's delivered S1 - S0 of a dark long read released "
                                 "deselected as the chain's rows are, less the model's dark charge and bank L's offset")
    sources["short_offset_mv"] = ("model_release.sp, bank S's delivered S1 - S0 of a dark short read with the "
                                  "comparator tripped, less the model's dark charge")
    sources["reset_level_v"] = "model_release.sp, pd at bank L's hold after a resolved release"
    sources["kick_pd_mv"] = "model_release.sp, the select edge's step on the floating pd of the dark long read"

    # SEAM
    low, high = trip_bracket(sorted(first + second))
    column_trip = 0.5 * (low + high)
    trip_e = trip_charge(column_trip, long_offset, bank["gain_long"], gain)
    sources["trip_e"] = "model_trip1.sp and model_trip2.sp, column step where the comparator starts to trip"

    parameters = model.Parameters(
        conversion_gain_uv=gain * 1e6,
        bank_gain=bank["gain_long"],
        output_offset_v=bank["offset"],
        q_sat=q_sat,
        swing_v=col_swing,
        read_noise_uv=terms["total"] * 1e6,
        reset_noise_e=model.ktc_reset_noise_e(capacitance, settings["SIGNOFF_TEMP"]),
        offset_fpn_mv=offset_fpn,
        bank_mismatch_pct=bank_mismatch,
        dark_current=dark_current,
        long_offset_v=long_offset,
        short_bank_gain=bank["gain_short"],
        short_offset_v=short_offset,
        trip_e=trip_e,
        clip_v=bank["clip"],
    ).check()
    (folder / PARAMETERS_FILE).write_text(json.dumps(dataclasses.asdict(parameters), indent=1) + "\n")

    # CHAINED TRANSIENT
    points = model.transfer_points(parameters)
    if len(points) != BENCH_ROWS:
        raise BenchFailure(f"{len(points)} transfer points for {BENCH_ROWS} bench rows")
    node_at = lambda charge: interpolate(node_sweep, interpolate(charge_to_pd, charge))
    lights = [row_light(current, times, parameters, idark, node_at) for (_, current), times in zip(points, schedule)]
    chain, chain_names = chain_deck(folder, common, kit, schedule, lights, vdd)
    reads = chain_reads(run(chain, chain_names), schedule, vdd)
    view = core_view(netlist)
    sources["transfer_error_pct"] = (f"model_chain.sp, {BENCH_ROWS} rows of one transient of the column with the "
                                     f"{view} core, the sequencer in d_cosim and the comparator deciding")
    predicted = [model.delivered_pick(current, parameters) for _, current in points]
    measured = [delivered for delivered, _ in reads]
    error = model.transfer_error_pct(predicted, measured, parameters.full_swing_v)
    table = [(label, current, value, read, model.long_picked(current, parameters), long)
             for (label, current), value, (read, long) in zip(points, predicted, reads)]

    figures = {
        "transfer_error_pct": error,
        "picks_agree": float(all(row[4] == row[5] for row in table)),
        "chain_extracted": float(view == "extracted"),
        "conversion_gain_uv": parameters.conversion_gain_uv,
        "node_ff": capacitance * 1e15,
        "pixel_linearity_pct": linearity,
        "pd_swing_v": pd_swing,
        "column_swing_v": col_swing,
        "k_eff": parameters.bank_gain,
        "k_eff_short": bank["gain_short"],
        "output_offset_mv": 1e3 * parameters.output_offset_v,
        "short_offset_mv": 1e3 * short_offset,
        "reset_level_v": reset,
        "clip_mv": 1e3 * parameters.clip_v,
        "offset_fpn_mv": offset_fpn,
        "bank_mismatch_pct": bank_mismatch,
        "long_offset_mv": 1e3 * long_offset,
        "kick_pd_mv": 1e3 * dark_reads["kick_pd"],
        "read_noise_uv": parameters.read_noise_uv,
        "dark_current_fa": parameters.dark_current * 1e15,
        "node_replica_fa": leak * 1e15,
        "node_current_mid_fa": node_mid * 1e15,
        "trip_column_mv": 1e3 * column_trip,
        "trip_e": trip_e,
        "trip_well": trip_e / model.Parameters().q_sat,
        "q_sat_e": parameters.q_sat,
        "delivered_gain_uv": parameters.delivered_gain * 1e6,
        "full_swing_mv": 1e3 * parameters.full_swing_v,
        "reset_noise_e": parameters.reset_noise_e,
        "dr_db": model.dynamic_range_db(parameters),
    }
    if model.seam_current(parameters) > 0:
        figures["dr_single_db"] = model.dynamic_range_db(parameters, dual=False)
        figures["seam_fa"] = model.seam_current(parameters) * 1e15
        figures["seam_dip_db"] = model.seam_dip_db(parameters)
    return figures, sources, table


def main():
    try:
        figures, sources, points = measure(environment())
    except (BenchFailure, model.ModelError, swing.WaveformError, noise.BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, text in sources.items():
        print(f"* {name} from {text}")
    for label, current, predicted, measured, model_long, long in points:
        print(f"* point {label:15s} {current * 1e15:10.2f} fA  model {predicted * 1e3:9.3f} mV "
              f"{'long ' if model_long else 'short'}  transistors {measured * 1e3:9.3f} mV {'long' if long else 'short'}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, seconds in sorted(CPU_SECONDS.items()):
        print(f"* cpu {name} {seconds:.1f} s")
    print(f"cpu_minutes = {sum(CPU_SECONDS.values()) / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
