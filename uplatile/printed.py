"""Figures that signoff sim prints"""

import math


def read_figures(output, bench, corner, required):
    """The bench's figures at one corner from what signoff sim printed, refusing a missing or garbled one."""
    heading = f"{bench} {corner}:"
    lines = [line for line in output.splitlines() if line.startswith(heading)]
    if len(lines) != 1:
        raise ValueError(f"{len(lines)} lines start with '{heading}', not one")

    # Split the pairs after the heading
    figures = {}
    for pair in lines[0][len(heading):].split(","):
        name, equals, value = (part.strip() for part in pair.partition("="))
        if not equals or not name.isidentifier():
            raise ValueError(f"'{pair.strip()}' is not name=number")
        number = float(value)
        if not math.isfinite(number):
            raise ValueError(f"{name} is {value}, not a finite number")
        figures[name] = number

    # Require every figure that the checks judge
    missing = [name for name in required if name not in figures]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)} at corner {corner}")
    return figures
