#!/usr/bin/env python3
"""Supply power of the channel, logic included, in fast and slow mode from transistor runs.

The analog run (power_analog.cir) is the analog channel, with every block from
$SIGNOFF_NETLIST (the drawn ones extracted), driven by the controller co-simulated in Icarus; it gives the supply
power over the first X and Y conversions flagged valid, and checks their codes. The
fast logic run (power_logic.cir with power_logic_fast.cir) is the synthesised
controller in kit cells with the pin buffers; it gives their supply power over one X
and one Y slot, and checks that the kit cells convert the same codes in the right
order. The runs share no node, so they run side by side, each on one thread, and
fast_uw is the sum of their means.

A slow slot is 400 clocks (250 us): 390 clocks of track, then the 10 clocks that
convert and load the code, as in a fast slot. Two slow slots are too long to simulate
at transistor level, so slow_uw is composed from short runs:
- the slow analog run (power_slow.cir), the analog channel with SPEED low from reset,
  gives the track power in slow mode once the slow bias has settled;
- the fast analog run gives the energy of a conversion, what a fast slot draws above
  its own track power, which is spread over 400 clocks in place of 16;
- the slow logic run, the kit cells with SPEED low from reset, gives the mean power
  of a clock in slow track, and the fast logic run the mean power of the fast slots'
  converting clocks, which the slow slot has 11 of (clocks 390 to 399 and the next
  slot's clock 0) against 389 in track.
"""

import json
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = os.path.join(ROOT, "benches")
sys.path.insert(0, ROOT)

from measure.conversion import ideal_code  # noqa: E402
from measure.figures import figures, needed as needed_figures  # noqa: E402,F401

# codes of the spot on pixel (2, 1): +0.845 and 0 pitch
CODE_X, CODE_Y = 214, 128
# a code must lie within the centroid limit of 8 % of pitch, 8 codes
CODE_SPAN = 8

# a slot in slow mode: clocks in track, and clocks that convert or start a slot
SLOW_SLOT_CLOCKS = 400
FAST_SLOT_CLOCKS = 16
CONVERSION_CLOCKS = 11
# kit-cell slot count at the logic run's clock 5 of the slow slot
SLOW_COUNT = 5
# the slow run's two halves must agree to within this share
SETTLED = 0.01


class PowerError(Exception):
    pass


def needed(found, names, run):
    return needed_figures(found, names, run, PowerError)


def combine(analog, logic, slow, vdd):
    """The bench's figures from the three runs' figures, after their checks."""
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
    found = {"analog_uw": analog_uw, "logic_uw": logic_uw, "ref_uw": ref_uw,
             "fast_uw": analog_uw + logic_uw}
    found.update(slow_power(analog, logic, slow, vdd))
    return found


def slow_power(analog, logic, slow, vdd):
    """The slow-mode figures from the three runs, after the checks of their slow parts."""
    (fast_track_uw,) = needed(analog, ["analog_track_uw"], "analog")
    fast_uw = analog["analog_uw"]
    track_uw, first_uw, last_uw, speedi, selx, sely, strobe, level_x, level_y = needed(
        slow, ["slow_track_uw", "slow_first_uw", "slow_last_uw", "slow_speedi_max",
               "slow_selx_min", "slow_sely_max", "slow_strobe_max", "slow_ax", "slow_ay"],
        "slow analog")
    conversion_uw, clock_uw, count, logic_selx, logic_speedi, logic_strobe = needed(
        logic, ["logic_conversion_uw", "logic_slow_track_uw", "logic_slow_count",
                "logic_slow_selx", "logic_slow_speedi", "logic_slow_strobe_max"], "logic")
    half = vdd / 2

    # the slow analog run: slow bias, tracking X, the spot's position, settled
    if speedi >= half or selx <= half or sely >= half or strobe >= half:
        raise PowerError("the slow analog run did not track X in slow mode without a strobe")
    code_x, code_y = ideal_code(level_x), ideal_code(level_y)
    if abs(code_x - CODE_X) > CODE_SPAN or abs(code_y - CODE_Y) > CODE_SPAN:
        raise PowerError(f"in slow mode the amplifiers sit at codes {code_x} and {code_y}, "
                         f"expected {CODE_X} and {CODE_Y}")
    if not 0 < track_uw < fast_track_uw / 2:
        raise PowerError(f"the slow track power {track_uw:.2f} uW is not below half the "
                         f"fast {fast_track_uw:.2f} uW: the bias did not switch")
    if abs(first_uw - last_uw) > SETTLED * track_uw:
        raise PowerError(f"the slow track power moved from {first_uw:.2f} to {last_uw:.2f} uW "
                         "within its window")

    # the conversions of the fast run draw energy above its track power
    if not 0 < fast_track_uw < fast_uw:
        raise PowerError(f"the fast slots drew {fast_uw:.2f} uW against {fast_track_uw:.2f} uW "
                         "in track: no energy for the conversions")

    # the kit cells in slow track: still tracking X after clock 6, counting
    if logic_speedi >= half or logic_selx <= half or logic_strobe >= half:
        raise PowerError("the kit-cell controller did not track X in slow mode after clock 6")
    if count != SLOW_COUNT:
        raise PowerError(f"the kit cells held slot count {count:.0f} at clock {SLOW_COUNT} "
                         "of the slow slot")
    if clock_uw <= 0 or conversion_uw <= 0:
        raise PowerError("the kit-cell controller drew no power in slow track or conversion")

    return compose_slow(fast_uw, fast_track_uw, track_uw, conversion_uw, clock_uw)


def compose_slow(fast_uw, fast_track_uw, track_uw, conversion_uw, clock_uw):
    """Mean power of a slow slot from the parts that the runs measure, in uW.

    The analog part is the slow track power plus the energy that a fast slot draws
    above its track power, spread over a slow slot. The logic part weights the
    power of a clock in track and of a clock that converts by their counts.
    """
    conversion_analog = (fast_uw - fast_track_uw) * FAST_SLOT_CLOCKS / SLOW_SLOT_CLOCKS
    track_clocks = SLOW_SLOT_CLOCKS - CONVERSION_CLOCKS
    logic_track = clock_uw * track_clocks / SLOW_SLOT_CLOCKS
    logic_conversion = conversion_uw * CONVERSION_CLOCKS / SLOW_SLOT_CLOCKS
    parts = {"slow_analog_track_uw": track_uw,
             "slow_analog_conversion_uw": conversion_analog,
             "slow_logic_track_uw": logic_track,
             "slow_logic_conversion_uw": logic_conversion}
    parts["slow_analog_uw"] = track_uw + conversion_analog
    parts["slow_logic_uw"] = logic_track + logic_conversion
    parts["slow_uw"] = parts["slow_analog_uw"] + parts["slow_logic_uw"]
    return parts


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


def count_nodes(netlist_json, cells_spice, instance="xlogic"):
    """Nodes of the controller's slot count in the kit-cell netlist, least significant first.

    tools/netlist_spice.py names an inner net n<bit> after its bit in the Yosys netlist.
    """
    try:
        with open(netlist_json) as handle:
            nets = json.load(handle)["modules"]["sar_ctrl"]["netnames"]
        with open(cells_spice) as handle:
            cells = set(handle.read().split())
    except (OSError, ValueError, KeyError) as error:
        raise PowerError(f"cannot read the kit-cell netlist: {error}") from error
    if "count" not in nets:
        raise PowerError("the kit-cell netlist has no net named count")
    nodes = []
    for bit in nets["count"]["bits"]:
        if not isinstance(bit, int) or f"n{bit}" not in cells:
            raise PowerError(f"count bit {bit} has no node in the kit-cell netlist")
        nodes.append(f"{instance}.n{bit}")
    return nodes


def deck(title, header, includes, bodies, replace):
    lines = [f"* {title}", f".include {header}"]
    lines += [f".include {path}" for path in includes]
    text = "".join(open(os.path.join(BENCHES, body)).read() for body in bodies)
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

    logic = os.path.join(ROOT, "build", "logic")
    nodes = " ".join(count_nodes(os.path.join(logic, "sar_ctrl.json"),
                                 os.path.join(logic, "sar_ctrl_cells.spice")))
    # every run at once, the longest first, so that the command takes no longer than it
    channel = [os.path.join(ROOT, "cells", "channel.spice")]
    blocks = [netlist] + channel
    kit = {"ROOT/": ROOT + "/", "PDK/": pdk + "/", "COUNT_NODES": nodes}
    decks = {
        "logic": deck("Supply power, fast logic run", header, channel,
                      ["power_logic.cir", "power_logic_fast.cir"],
                      dict(kit, COMP_PWL=comparator_wave([CODE_X, CODE_Y], vdd))),
        "logic_slow": deck("Supply power, slow logic run", header, channel,
                           ["power_logic.cir", "power_logic_slow.cir"], dict(kit, COMP_PWL="0 0")),
        "analog": deck("Supply power, analog run", header, blocks,
                       ["power_analog.cir"], {"ROOT/": ROOT + "/"}),
        "slow": deck("Supply power, slow analog run", header, blocks,
                     ["power_slow.cir"], {"ROOT/": ROOT + "/"}),
    }
    status = run_side_by_side(decks, run, len(decks))
    found = {}
    for name in decks:
        text = open(os.path.join(run, f"{name}.log")).read()
        if status[name] != 0 or re.search(r"^Error|simulation\(s\) aborted", text, re.MULTILINE):
            raise PowerError(f"the {name} run failed, see {name}.log")
        found[name] = figures(text)
    if set(found["logic"]) & set(found["logic_slow"]):
        raise PowerError("the fast and slow logic runs printed the same figure")
    found["logic"].update(found.pop("logic_slow"))
    for name, value in combine(found["analog"], found["logic"], found["slow"], vdd).items():
        print(f"{name} = {value:.3f}")


def run_side_by_side(decks, run, jobs):
    """Run each deck in ngspice, at most `jobs` at a time, in order; return their exit codes."""
    waiting = list(decks)
    running = {}
    status = {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            path = os.path.join(run, f"{name}.sp")
            with open(path, "w") as handle:
                handle.write(decks[name])
            log = open(os.path.join(run, f"{name}.log"), "w")
            print(f"power: {name} run started")
            running[name] = (subprocess.Popen(["ngspice", "-b", path], cwd=run, stdout=log,
                                              stderr=subprocess.STDOUT), log, time.time())
        for name, (job, log, start) in list(running.items()):
            # reap with wait4 for the run's own CPU time
            pid, code, usage = os.wait4(job.pid, os.WNOHANG)
            if pid:
                log.close()
                status[name] = os.waitstatus_to_exitcode(code)
                print(f"power: {name} run ended after {time.time() - start:.0f} s, "
                      f"{usage.ru_utime + usage.ru_stime:.0f} s of CPU")
                del running[name]
        time.sleep(1)
    return status


if __name__ == "__main__":
    try:
        main()
    except (PowerError, KeyError, OSError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
