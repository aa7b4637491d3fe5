"""Counts printed by the Icarus testbenches."""

import re


class CountError(RuntimeError):
    """Raised when a testbench's log lacks a count or holds a garbled one."""


def read_counts(text, names):
    """Return {name: int} for lines 'name = N' of a testbench log.

    Each name must be printed exactly once, as a whole number of at least zero.
    """
    counts = {}
    for name in names:
        lines = [line for line in text.splitlines()
                 if re.match(rf"^\s*{re.escape(name)}\s*=", line)]
        if not lines:
            raise CountError(f"the log has no line '{name} = N'")
        if len(lines) > 1:
            raise CountError(f"the log has {len(lines)} lines '{name} = N', expected one")
        match = re.match(rf"^\s*{re.escape(name)}\s*=\s*(\d+)\s*$", lines[0])
        if not match:
            raise CountError(f"cannot read a count from '{lines[0].strip()}'")
        counts[name] = int(match.group(1))
    return counts
