#!/usr/bin/env python3
"""Step settling, fast and slow, with the converter in track on the axis measured.

Each channel is held in the track phase of its measured axis: the mux is on
and the DAC hangs on that amplifier as a static load. The controller's
track-state levels are DC sources, because one process can run only one
Icarus controller. The fast channels (X and Y) and the slow channels run as
two decks, because one record as long as the slow one at the fast maximum
step would take three times the time points.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_runs  # noqa: E402
import post_settle  # noqa: E402
from model_runs import ROOT, BenchError  # noqa: E402
from measure.wrdata import SimulationOutputError  # noqa: E402

DECKS = [("settle_fast", "Fast step settling, X and Y", "settle_fast.cir"),
         ("settle_slow", "Slow step settling, X and Y", "settle_slow.cir")]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run = os.environ["SIGNOFF_DIR"]
    model_runs.prepare(run)
    includes = [header, netlist, os.path.join(ROOT, "cells", "channel.spice"),
                os.path.join(ROOT, "benches", "settle_supplies.inc")]

    # both records, then every step of them
    for name, title, body in DECKS:
        print(f"settle: {title.lower()} on transistors")
        model_runs.write_deck(run, name, title, includes, body)
        model_runs.ngspice(run, name)
    post_settle.main()


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationOutputError, ValueError, KeyError) as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
