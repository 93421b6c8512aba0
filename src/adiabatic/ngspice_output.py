# Figures printed by an ngspice run

import math
import re

FIGURE = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=(.*)")


def read_figures(text, names):
    """Read the "name = number" lines of an ngspice log into a dict of floats.

    Every line that starts with a name and an equals sign must hold one finite number after it. A name printed
    twice, or a name of names that is not printed, is refused with a ValueError.
    """
    figures = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line)
        if not match:
            continue
        name, rest = match.groups()
        try:
            value = float(rest)
        except ValueError:
            raise ValueError(f"line {number}: unparsed figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: figure {name} is not finite: {line.strip()}")
        if name in figures:
            raise ValueError(f"line {number}: figure {name} printed twice")
        figures[name] = value

    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"figures not printed: {', '.join(missing)}")
    return figures


def read_repeated(text, name, count=None):
    """Every "name = number" line of an ngspice log for one name, in print order, for a name printed once per case.

    A garbled or non-finite value is refused with a ValueError, and with count given exactly that many must be printed.
    """
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.fullmatch(line)
        if not match or match.group(1) != name:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"line {number}: unparsed figure: {line.strip()}") from None
        if not math.isfinite(value):
            raise ValueError(f"line {number}: figure {name} is not finite: {line.strip()}")
        values.append(value)
    if count is not None and len(values) != count:
        raise ValueError(f"{len(values)} {name} figures printed, not {count}")
    return values
