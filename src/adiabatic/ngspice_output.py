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
