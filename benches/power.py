#!/usr/bin/env python3
"""Fast-mode supply power of the channel, logic included, from two transistor runs.

The analog run (power_analog.cir) is the analog channel, with the extracted core from
$SIGNOFF_NETLIST, driven by the controller co-simulated in Icarus; it gives the supply
power over the first X and Y conversions flagged valid, and checks their codes. The
logic run (power_logic.cir) is the synthesised controller in kit cells with the pin
buffers; it gives their supply power over one X and one Y slot, and checks that the
kit cells convert the same codes in the right order. The two runs share no node, so
they run side by side, each on one thread, and fast_uw is the sum of their means.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")

# the analog blocks besides the core, which $SIGNOFF_NETLIST gives
CELLS = ["amp16", "bias", "mux2", "sar_dac", "comp", "channel"]

# codes of the spot on pixel (2, 1): +0.845 and 0 pitch
CODE_X, CODE_Y = 214, 128
# a code must lie within the centroid limit of 8 % of pitch, 8 codes
CODE_SPAN = 8

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class PowerError(Exception):
    pass


def figures(text):
    """Every 'name = number' line of a log, as a dict."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def needed(found, names, run):
    missing = [name for name in names if name not in found]
    if missing:
        raise PowerError(f"the {run} run printed no {', '.join(missing)}")
    return [found[name] for name in names]


def combine(analog, logic):
    """The bench's figures from the two runs' figures, after their checks."""
    analog_uw, ref_uw, code_x, code_y, valid_x = needed(
        analog, ["analog_uw", "ref_uw", "analog_code_x", "analog_code_y", "analog_valid_x_us"],
        "analog")
    logic_uw, logic_x, logic_y, x_first, unflagged = needed(
        logic, ["logic_uw", "logic_code_x", "logic_code_y", "logic_x_first", "logic_unflagged"],
        "logic")
    if abs(code_x - CODE_X) > CODE_SPAN or abs(code_y - CODE_Y) > CODE_SPAN:
        raise PowerError(f"the analog run converted {code_x:.0f} and {code_y:.0f}, "
                         f"expected {CODE_X} and {CODE_Y}")
    if valid_x < 30:
        raise PowerError(f"VALID first rose at {valid_x:.1f} us, before the third slot")
    if (logic_x, logic_y) != (CODE_X, CODE_Y):
        raise PowerError(f"the kit-cell controller converted {logic_x:.0f} and {logic_y:.0f}, "
                         f"expected {CODE_X} and {CODE_Y}")
    if x_first != 1 or unflagged != 1:
        raise PowerError("the kit-cell controller did not run X first and Y second, "
                         "both unflagged, after reset")
    if analog_uw <= 0 or logic_uw <= 0:
        raise PowerError("a run drew no power from its supply")
    return {"analog_uw": analog_uw, "logic_uw": logic_uw, "ref_uw": ref_uw,
            "fast_uw": analog_uw + logic_uw}


# slot timing of rtl/sar_ctrl.sv at 1.6 MHz: the first slot starts on the rising edge
# at 2.5 us, and each slot's strobes rise on its clocks 7 to 14, MSB first
CLOCK = 625e-9
FIRST_SLOT = 2.5e-6
SLOT_CLOCKS = 16
STROBE_CLOCKS = range(7, 15)
# the comparator's output follows a strobe's rising edge after this delay, with 1 ns edges
COMP_DELAY = 5e-9


def comparator_wave(codes, vdd):
    """PWL points of the comparator's output for one slot per code, as 'time value' pairs.

    The comparator gives 1 where the trial code lies above the input, so a bit of the
    code that is 0 reads as 1 at its strobe. The output holds between strobes.
    """
    points = [(0.0, 0.0)]
    level = 0.0
    for slot, code in enumerate(codes):
        start = FIRST_SLOT + slot * SLOT_CLOCKS * CLOCK
        for bit, clock in zip(range(7, -1, -1), STROBE_CLOCKS):
            new = 0.0 if code >> bit & 1 else vdd
            if new != level:
                edge = start + clock * CLOCK + COMP_DELAY
                points += [(edge, level), (edge + 1e-9, new)]
                level = new
    return " ".join(f"{time:.5g} {value:g}" for time, value in points)


def deck(title, header, includes, body, replace):
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {path}" for path in includes]
    text = open(os.path.join(BENCHES, body)).read()
    for old, new in replace.items():
        text = text.replace(old, new)
    return "\n".join(lines) + "\n" + text


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run = os.environ["SIGNOFF_DIR"]
    pdk = os.environ["PDK_ROOT"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    # one thread a run; the kit's own ngspice settings, without which the kit cells'
    # netlist took 3.5 minutes to set up where it takes 15 s with them
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")

    cells = [os.path.join(ROOT, "cells", f"{name}.spice") for name in CELLS]
    decks = {
        "analog": deck("Supply power, analog run", header, [netlist] + cells,
                       "power_analog.cir", {"ROOT/": ROOT + "/"}),
        "logic": deck("Supply power, logic run", header, [os.path.join(ROOT, "cells", "channel.spice")],
                      "power_logic.cir", {"ROOT/": ROOT + "/", "PDK/": pdk + "/",
                                          "COMP_PWL": comparator_wave([CODE_X, CODE_Y], vdd)}),
    }
    jobs = {}
    for name, text in decks.items():
        path = os.path.join(run, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(text)
        log = open(os.path.join(run, f"{name}.log"), "w")
        jobs[name] = (subprocess.Popen(["ngspice", "-b", path], cwd=run, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    status = {}
    for name, (job, log) in jobs.items():
        status[name] = job.wait()
        log.close()
    found = {}
    for name in jobs:
        text = open(os.path.join(run, f"{name}.log")).read()
        if status[name] != 0 or re.search(r"^Error|simulation\(s\) aborted", text, re.MULTILINE):
            raise PowerError(f"the {name} run failed, see {name}.log")
        found[name] = figures(text)
    for name, value in combine(found["analog"], found["logic"]).items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (PowerError, KeyError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
