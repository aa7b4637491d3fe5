#!/usr/bin/env python3
"""DNL and SNDR of the channel on the real-number model.

Block simulations at the corner and mismatch sample give the model the DAC's
capacitor weights (the charge of each group), the top plate's charge share,
the comparator's input noise and the loop noise at CX (both estimates from
.noise), and the network's and amplifier's parameters. The model's converter
then converts a slow ramp for the DNL, and the whole model converts a spot
whose own centroid swings sinusoidally for the SNDR.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_runs  # noqa: E402
from model_runs import ROOT, BenchError  # noqa: E402
from measure.linearity import (dac_weights, dnl_from_codes, sndr_db,  # noqa: E402
                               swinging_spot, worst_dnl)
from measure.model_run import read_codes, write_schedule  # noqa: E402
from measure.wrdata import SimulationOutputError  # noqa: E402

# bottom plates move by 0.6 V in the DAC deck
DAC_STEP = 0.6
LSB = 0.6 / 256

# ramp from 4 LSB below to 4 LSB above the range, 32 conversions a code
RAMP_MARGIN = 4 * LSB
RAMP_HITS = 32
SLOT = 10e-6

# Sine: the spot's own centroid swings over +-0.9 pitch at 1 kHz, and the
# first 51 X codes flagged valid (1 ms, one period and a sample) are fitted. The step is
# 100 ns at 50 nA and 50 ns at 500 nA, where C_out / g is near 130 ns.
SINE_FREQUENCY = 1e3
SINE_AMPLITUDE = 0.9
SINE_CODES = 51
SINE_STOP_US = 1060
SINE_ROW = 0.2e-6
SINE_CURRENTS = [("50n", 50e-9, 100), ("500n", 500e-9, 50)]


def dac_parameters(found):
    """Weights, top-plate share and their checks from the DAC deck's figures."""
    names = ["dac_charge_7_pc", "dac_charge_6_pc", "dac_charge_5_pc", "dac_charge_4_pc",
             "dac_charge_3_pc", "dac_charge_2_pc", "dac_charge_1_pc", "dac_charge_0_pc",
             "dac_charge_dummy_pc"]
    charges = model_runs.needed(found, names, "dac")
    bottoms = model_runs.needed(found, ["dac_bottom_dummy", "dac_bottom_0", "dac_bottom_7"], "dac")
    if any(abs(bottom - 0.6) > 1e-3 for bottom in bottoms):
        raise BenchError("a bottom plate had not reached VREFN at the end of its window")
    top, angle = model_runs.needed(found, ["dac_top_f", "dac_top_deg"], "dac")
    if not -90.5 < angle < -85:
        raise BenchError(f"TOP's impedance has a phase of {angle:.1f} deg, not capacitive")
    weights = dac_weights(charges)
    array = sum(abs(charge) for charge in charges) * 1e-12 / DAC_STEP
    share = array / top
    if not 0.8 < share < 1.0:
        raise BenchError(f"the array is {array * 1e12:.3f} pF of {top * 1e12:.3f} pF on TOP")
    print("dac: weights of bits 7..0 and the dummy (units): "
          + " ".join(f"{weight:.4f}" for weight in weights))
    print(f"dac: array {array * 1e12:.4f} pF of {top * 1e12:.4f} pF on TOP, share {share:.4f}")
    return weights, share


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run = os.environ["SIGNOFF_DIR"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = int(os.environ.get("SIGNOFF_SEED", "1"))
    model_runs.prepare(run)

    # block simulations at this corner and sample
    print("linearity: DAC weights")
    model_runs.write_deck(run, "dac", "DAC weights", [header, netlist], "linearity_dac.cir")
    weights, share = dac_parameters(model_runs.figures(model_runs.ngspice(run, "dac")))
    print("linearity: comparator noise")
    model_runs.write_deck(run, "comparator", "Comparator noise", [header, netlist],
                          "linearity_comparator.cir")
    comp_noise, window = model_runs.needed(
        model_runs.figures(model_runs.ngspice(run, "comparator")),
        ["comp_noise_v", "comp_window_s"], "comparator")
    print(f"comp_noise_uv = {comp_noise * 1e6:.2f}")
    print(f"comparator: input noise {comp_noise * 1e6:.1f} uV rms over a {window * 1e9:.2f} ns "
          "window, an estimate from .noise")
    print("linearity: network, amplifier and loop noise")
    model_runs.write_deck(run, "channel", "Fast X axis: admittances and loop noise",
                          [header, netlist, os.path.join(ROOT, "cells", "channel.spice")],
                          "linearity_channel.cir")
    found = model_runs.figures(model_runs.ngspice(run, "channel"))
    parameters = model_runs.channel_parameters(run, found, temp_c, slow=False)
    loop_noise = dict(zip(["50n", "500n"], model_runs.needed(
        found, ["loop_noise_50n_v", "loop_noise_500n_v"], "channel")))
    for label, value in loop_noise.items():
        print(f"loop noise at CX, centred spot, {label}A: {value * 1e6:.1f} uV rms, "
              "an estimate from .noise over 100 Hz to 100 MHz")

    weights_path = os.path.join(run, "dac_weights.txt")
    with open(weights_path, "w") as handle:
        handle.write("\n".join(f"{weight:.9f}" for weight in weights) + "\n")
    converter = {"top_share": share, "comp_noise_v": comp_noise, "seed": seed}

    # DNL from a slow ramp on the converter
    start = 0.6 - RAMP_MARGIN
    stop = 1.2 + RAMP_MARGIN
    span = RAMP_HITS * (stop - start) / LSB * SLOT
    print(f"linearity: ramp over {span * 1e3:.1f} ms")
    program = model_runs.compile_model(run, "benches/model_ramp_tb.sv")
    model_runs.run_model(run, program, dict(converter, start_v=start, stop_v=stop,
                                            span_us=span * 1e6),
                         [f"+dac_weights={weights_path}", "+codes=ramp_codes.txt"])
    codes = np.loadtxt(os.path.join(run, "ramp_codes.txt"), dtype=int, ndmin=1)
    dnl = dnl_from_codes(codes)
    with open(os.path.join(run, "dnl.csv"), "w") as handle:
        handle.write("code,dnl_lsb\n")
        for code in range(1, 255):
            handle.write(f"{code},{dnl[code]:.4f}\n")
    code, value = worst_dnl(dnl)
    print(f"worst DNL at code {code}: {value:+.3f} LSB")
    print(f"dnl_lsb = {abs(value):.4f}")

    # SNDR of a swinging spot on the whole model
    program = model_runs.compile_model(run, "benches/model_tb.sv")
    results = {}
    for label, ispot, step_ns in SINE_CURRENTS:
        print(f"linearity: swinging spot at {label}A")
        rows = []
        for time in np.arange(0.0, SINE_STOP_US * 1e-6 + SINE_ROW, SINE_ROW):
            position = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_FREQUENCY * time)
            rows.append((time, *swinging_spot(position, ispot)))
        write_schedule(os.path.join(run, f"sine_{label}.txt"), rows)
        injected = model_runs.loop_noise_argument(parameters, loop_noise[label],
                                                  swinging_spot(0.0, ispot)[:3])
        model_runs.run_model(
            run, program,
            dict(parameters, **converter, loop_noise_v=injected, step_ns=step_ns),
            [f"+dac_weights={weights_path}", f"+currents=sine_{label}.txt",
             f"+stop_us={SINE_STOP_US}", "+record_ns=100", f"+codes=sine_codes_{label}.txt"])
        x_codes = [(time, code) for time, axis, code, _ in
                   read_codes(os.path.join(run, f"sine_codes_{label}.txt")) if axis == "X"]
        if len(x_codes) < SINE_CODES:
            raise BenchError(f"the {label}A run gave {len(x_codes)} X codes, not {SINE_CODES}")
        times, values = zip(*x_codes[:SINE_CODES])
        results[label] = sndr_db(times, values, SINE_FREQUENCY)
        print(f"sndr_{label}_db = {results[label]:.2f}")
    print(f"sndr_db = {min(results.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationOutputError, KeyError, ValueError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
