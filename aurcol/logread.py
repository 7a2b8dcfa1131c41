"""Reading 'name = number' lines that an ngspice bench printed."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BenchError(Exception):
    """A bench log that lacks a value, or holds one that is not a number."""


def values(text, names):
    """The last value printed under each of names. A missing or unreadable value raises BenchError."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1].lower() in names:
            found[match[1].lower()] = match[2].rstrip(",")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log has no value for {', '.join(missing)}")
    result = {}
    for name, word in found.items():
        try:
            result[name] = float(word)
        except ValueError:
            raise BenchError(f"{name} = {word} is not a number") from None
        if not math.isfinite(result[name]):
            raise BenchError(f"{name} = {word} is not a finite number")
    return result
