"""Figures that ngspice runs print as 'name = number'."""

import re

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class FigureError(RuntimeError):
    """Raised when a run did not print a figure that it must."""


def figures(text):
    """Every 'name = number' line of a log, as a dict."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def needed(found, names, run, error=FigureError):
    """The values of names in found, in order; raises error naming any that the run left out."""
    missing = [name for name in names if name not in found]
    if missing:
        raise error(f"the {run} run printed no {', '.join(missing)}")
    return [found[name] for name in names]
