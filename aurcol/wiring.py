"""Wiring capacitance on the drawn core's held nodes, from an extracted netlist."""

import os
import re
import sys
from pathlib import Path

HELD = ("x_l", "x_s")
THRESHOLD = "vth_s"  # the comparator's other held input, printed where the netlist has it
GROUND = "vss"
UNIT = "sky130_fd_pr__cap_mim_m3_1"
CAP_AREA = 2.00e-15  # F/um2, the kit's typical MIM area term
CAP_PERIMETER = 0.19e-15  # F/um, its perimeter term
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "meg": 1e6, "k": 1e3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumak])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_netlist(path):
    """Wiring capacitors as (node, node, farads) and MIM units as (top, bottom, w, l)."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    capacitors, units = [], []
    for number_, line in enumerate(text.splitlines(), start=1):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        kind = words[0][0].lower()
        if kind == "c":
            if len(words) < 4:
                raise NetlistError(f"{path}:{number_} is a capacitor without a value: {line.strip()}")
            capacitors.append((words[1].lower(), words[2].lower(), number(words[3])))
        elif kind == "x" and UNIT in words:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params:
                raise NetlistError(f"{path}:{number_} is a MIM unit without w and l: {line.strip()}")
            units.append((words[1].lower(), words[2].lower(), number(params["w"]), number(params["l"])))
    return capacitors, units


def wiring(capacitors, net):
    return sum(value for first, second, value in capacitors if net in (first, second) and first != second)


def hold_capacitance(units, net):
    """The hold capacitor C_H: units from the node to ground, at the kit's area and perimeter terms."""
    return sum(CAP_AREA * w * l + CAP_PERIMETER * 2 * (w + l) for top, bottom, w, l in units if (top, bottom) == (net, GROUND))


def shares(capacitors, units):
    """Wiring on each held node in fF and as a share of its own C_H in %, vth_s too where it is drawn."""
    figures = {}
    for net in HELD:
        if not any(net in (first, second) for first, second, _ in capacitors) and not any(net == unit[0] for unit in units):
            raise NetlistError(f"node {net} is not in the netlist")
        hold = hold_capacitance(units, net)
        if hold <= 0:
            raise NetlistError(f"node {net} has no hold unit to {GROUND}")
        figures[net] = (wiring(capacitors, net) * 1e15, 100 * wiring(capacitors, net) / hold)
    hold = hold_capacitance(units, THRESHOLD)
    if hold > 0:
        figures[THRESHOLD] = (wiring(capacitors, THRESHOLD) * 1e15, 100 * wiring(capacitors, THRESHOLD) / hold)
    return figures


def main(arguments):
    if arguments:
        path = Path(arguments[0])
    elif "SIGNOFF_NETLIST" in os.environ:
        path = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        print("usage: python3 -m aurcol.wiring [netlist], or with SIGNOFF_NETLIST set", file=sys.stderr)
        return 2
    try:
        figures = shares(*read_netlist(path))
    except NetlistError as error:
        print(f"wiring: {error}", file=sys.stderr)
        return 1
    for net, (femtofarads, share) in figures.items():
        print(f"{net}_wiring_ff = {femtofarads:.3f}")
        print(f"{net}_wiring_pct = {share:.3f}")
    print(f"wiring_pct = {max(figures[net][1] for net in HELD):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
