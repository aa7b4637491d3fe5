#!/usr/bin/env python3
"""DNL of the drawn DAC from its group charges."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_runs  # noqa: E402
from model_runs import BenchError  # noqa: E402
from measure.linearity import dnl_from_weights, worst_dnl  # noqa: E402
from measure.wrdata import SimulationOutputError  # noqa: E402

GROUPS = ["dac_charge_7_pc", "dac_charge_6_pc", "dac_charge_5_pc", "dac_charge_4_pc",
          "dac_charge_3_pc", "dac_charge_2_pc", "dac_charge_1_pc", "dac_charge_0_pc",
          "dac_charge_dummy_pc"]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run = os.environ["SIGNOFF_DIR"]
    model_runs.prepare(run)

    # group charges from the held top plate, with the channel's comparator on TOP
    print("sar_dac: group charges")
    comparator = os.path.join(model_runs.ROOT, "cells", "comp.spice")
    model_runs.write_deck(run, "dac", "DAC weights", [header, netlist, comparator],
                          "linearity_dac.cir")
    found = model_runs.figures(model_runs.ngspice(run, "dac"))

    # A falling bottom plate draws charge out of the holding source, which the meter
    # reads as negative; a group of the other sign is a wiring fault, not a weight.
    charges = model_runs.needed(found, GROUPS, "dac")
    if any(charge >= 0.0 for charge in charges):
        raise BenchError("a group drew charge of the wrong sign: "
                         + " ".join(f"{charge:.5f}" for charge in charges))
    weights, share = model_runs.dac_parameters(found)
    unit = sum(abs(charge) for charge in charges) * 1e-12 / model_runs.DAC_STEP / 256
    print(f"sar_dac: {unit * 1e15:.3f} fF a unit, the top plate's wiring to its own units included")

    # DNL over the codes from the weights of bits 7..0
    code, value = worst_dnl(dnl_from_weights(weights[:8]))
    print(f"sar_dac: worst DNL {value:+.4f} LSB at code {code}")
    print(f"dnl_lsb = {abs(value):.4f}")
    # The model's share is the array's part of the top plate's capacitance. The figure is
    # the rest, the wiring and the comparator's input, against the array.
    print(f"sar_dac: the array holds {share:.4f} of the top plate's capacitance")
    print(f"top_share = {1.0 / share - 1.0:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationOutputError, KeyError, ValueError, OSError) as error:
        print(f"sar_dac: {error}", file=sys.stderr)
        sys.exit(1)
