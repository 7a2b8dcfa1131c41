import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "rowseq.sdc"
TIMING_SCRIPT = ROOT / "flow" / "timing.tcl"
WORK = ROOT / "build" / "flow"
STAGES = "sky130hd/rowseq/base"

CORNERS = ("slow", "fast")
PROCESS = {"slow": "__ss_", "fast": "__ff_"}  # Liberty name of each corner
RC = {"slow": "max", "fast": "min"}            # the kit's OpenRCX rule set of each corner
FLOW_MINUTES = 45
TIMING_MINUTES = 5
TOLERANCE_NS = 2e-4

NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


# ROUTING VIOLATIONS
def route_violations(drc_report, metrics):
    """DRC markers left by the detailed router plus nets that break the antenna rule."""
    drc_report, metrics = Path(drc_report), Path(metrics)
    if not drc_report.is_file():
        raise FlowError(f"no DRC report: {drc_report}")
    if not metrics.is_file():
        raise FlowError(f"no route metrics: {metrics}")

    markers = sum(1 for line in drc_report.read_text().splitlines()
                  if line.strip().startswith("violation type:"))

    try:
        values = json.loads(metrics.read_text())
        drc_errors = values["detailedroute__route__drc_errors"]
        antenna_nets = values["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise FlowError(f"unreadable route metrics {metrics}: {error}") from error
    for name, value in (("drc_errors", drc_errors), ("antenna nets", antenna_nets)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"route metric {name} is not a count: {value!r}")

    # The report is empty when the route is clean, so it must agree with the metric.
    if markers != drc_errors:
        raise FlowError(f"DRC report has {markers} markers, route metrics say {drc_errors}")
    return drc_errors + antenna_nets


# TIMING REPORTS
def worst(slacks):
    slacks = list(slacks)
    if not slacks:
        raise FlowError("no slack to take the worst of")
    return min(slacks)


def _sections(text):
    sections, name = {}, None
    for line in text.splitlines():
        marker = re.match(r"^== (\w+)\s*$", line)
        if marker:
            name = marker.group(1)
            if name in sections:
                raise FlowError(f"section {name} appears twice")
            sections[name] = []
        elif name is not None:
            sections[name].append(line)
    return sections


def _header(text, key):
    found = re.findall(rf"^{key} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"report header has no single '{key}' line")
    return found[0]


def _path_slack(block, check):
    """Slack of one report_checks path, checked against its own arrival and required times."""
    kind = re.search(r"^Path Type: (\w+)", block, re.MULTILINE)
    expected = "max" if check == "setup" else "min"
    if not kind or kind.group(1) != expected:
        raise FlowError(f"{check} section holds a path that is not of type {expected}")

    arrival = re.search(rf"^\s*({NUMBER})\s+data arrival time\s*$", block, re.MULTILINE)
    required = re.search(rf"^\s*({NUMBER})\s+data required time\s*$", block, re.MULTILINE)
    slack = re.search(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", block, re.MULTILINE)
    if not (arrival and required and slack):
        raise FlowError(f"{check} path without arrival, required time or slack")

    arrival, required = float(arrival.group(1)), float(required.group(1))
    value, verdict = float(slack.group(1)), slack.group(2)
    margin = required - arrival if check == "setup" else arrival - required
    if abs(margin - value) > TOLERANCE_NS:
        raise FlowError(f"{check} slack {value} does not match its times ({margin:.4f})")
    if (verdict == "MET") != (value >= 0):
        raise FlowError(f"{check} slack {value} is marked {verdict}")
    return value


def _section_worst(lines, check):
    text = "\n".join(lines)
    if "No paths found" in text:
        raise FlowError(f"no {check} paths in the report")

    blocks = re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE)
    slacks = [_path_slack(block, check) for block in blocks if block.startswith("Startpoint:")]
    value = worst(slacks)

    side = "max" if check == "setup" else "min"
    summary = re.findall(rf"^worst slack {side} ({NUMBER})\s*$", text, re.MULTILINE)
    if len(summary) != 1:
        raise FlowError(f"no single 'worst slack {side}' line in the {check} section")
    if abs(float(summary[0]) - value) > TOLERANCE_NS:
        raise FlowError(f"worst {check} path {value} differs from the timer's {summary[0]}")
    return value


def read_timing(text, corner):
    """Worst setup and hold slack in ns from one corner's report."""
    if corner not in CORNERS:
        raise FlowError(f"unknown corner {corner}")
    if _header(text, "corner") != corner:
        raise FlowError(f"report is for corner {_header(text, 'corner')}, not {corner}")
    liberty = Path(_header(text, "liberty")).name
    if PROCESS[corner] not in liberty:
        raise FlowError(f"{corner} corner timed with {liberty}")
    rules = Path(_header(text, "rc_rules")).name
    if rules != rc_rules_name(corner):
        raise FlowError(f"{corner} corner extracted with {rules}")

    sections = _sections(text)
    for name in ("units", "check", "setup", "hold", "end"):
        if name not in sections:
            raise FlowError(f"report has no '{name}' section")
    if not any(re.match(r"^\s*time 1ns\s*$", line) for line in sections["units"]):
        raise FlowError("report time unit is not 1ns")

    # Unclocked registers, unconstrained endpoints and loops would leave paths out.
    complaints = [line.strip() for line in sections["check"] if line.strip()]
    if complaints:
        raise FlowError(f"check_setup at {corner}: {complaints[0]}")

    return {check: _section_worst(sections[check], check) for check in ("setup", "hold")}


def rc_rules_name(corner):
    return f"rules.openrcx.sky130A.{RC[corner]}.calibre"


def _rc_rules(corner):
    rules = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "openlane" / rc_rules_name(corner)
    if not rules.is_file():
        raise FlowError(f"missing RC rules {rules}")
    return rules


def read_timing_file(path, corner):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"no timing report: {path}")
    return read_timing(path.read_text(), corner)


def figures(route, timing):
    lines = [f"route_violations = {route}"]
    for corner in CORNERS:
        lines.append(f"setup_slack_{corner}_ns = {timing[corner]['setup']:.4f}")
        lines.append(f"hold_slack_{corner}_ns = {timing[corner]['hold']:.4f}")
    return lines


# RUNNING THE FLOW
def _run(command, minutes, log, environment):
    with open(log, "w") as stream:
        try:
            done = subprocess.run(command, cwd=WORK, env=environment, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} timed out after {minutes} min, see {log}") from error
    if done.returncode != 0:
        raise FlowError(f"{command[0]} exited with {done.returncode}, see {log}")


def _environment():
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    environment = dict(os.environ)

    # Yosys's abc hangs with a long TMPDIR.
    environment["TMPDIR"] = "/tmp"
    environment.setdefault("NUM_CORES", "2")
    return environment


def _make(environment, *targets):
    return ["make", "-f", str(Path(environment["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", *targets]


def _liberty(environment, corner):
    variable = f"{corner.upper()}_LIB_FILES"
    done = subprocess.run(_make(environment, "-s", f"print-{variable}"), cwd=WORK,
                          env=environment, capture_output=True, text=True, timeout=120)
    found = re.findall(rf"^{variable}: (.+)$", done.stdout, re.MULTILINE)
    if done.returncode != 0 or len(found) != 1 or len(found[0].split()) != 1:
        raise FlowError(f"cannot read {variable} from {CONFIG}")
    liberty = found[0].strip()
    if not Path(liberty).is_file():
        raise FlowError(f"missing Liberty file {liberty}")
    return liberty


def run(reuse=False):
    environment = _environment()

    if not reuse:
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    _run(_make(environment), FLOW_MINUTES, WORK / "make.log", environment)
    print(f"flow: routed in {time.monotonic() - started:.0f} s", file=sys.stderr)

    results = WORK / "results" / STAGES
    for needed in ("6_final.odb", "6_final.spef"):
        if not (results / needed).is_file():
            raise FlowError(f"flow left no {needed}")

    timing = {}
    for corner in CORNERS:
        report = WORK / f"timing_{corner}.rpt"
        corner_environment = dict(environment, FLOW_CORNER=corner,
                                  FLOW_LIBERTY=_liberty(environment, corner),
                                  FLOW_RC_RULES=str(_rc_rules(corner)),
                                  FLOW_ODB=str(results / "6_final.odb"),
                                  FLOW_SPEF=str(WORK / f"{corner}.spef"),
                                  FLOW_SDC=str(SDC))
        _run(["openroad", "-exit", "-no_init", "-no_splash", str(TIMING_SCRIPT)],
             TIMING_MINUTES, report, corner_environment)
        timing[corner] = read_timing_file(report, corner)

    route = route_violations(WORK / "reports" / STAGES / "5_route_drc.rpt",
                             WORK / "logs" / STAGES / "5_2_route.json")
    return figures(route, timing)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m aurcol.flow")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the last run's build/flow and let make rebuild what is stale")
    arguments = parser.parse_args(argv)
    try:
        lines = run(reuse=arguments.reuse)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
