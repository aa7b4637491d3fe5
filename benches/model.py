#!/usr/bin/env python3
"""Real-number channel model against the transistors on fast settling.

Block simulations at the corner give the model its parameters: the network's
output impedance and its lit tail, the amplifier's closed-loop gain at both
biases, the DAC's weights and the comparator's trip point. The transistor
run of the fast X axis steps a 50 nA spot to the next pixel, and the model
repeats the step. The model then converts the channel testbench's spots at
50 and 500 nA.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_runs  # noqa: E402
from model_runs import ROOT, BenchError  # noqa: E402
from measure.centroid import worst  # noqa: E402
from measure.model_run import (read_codes, spot_errors, spot_schedule, step_schedule,  # noqa: E402
                               write_schedule)
from measure.settling import agreement_pct, overshoot, settling_time  # noqa: E402
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402
from tools.channel_spots import schedule  # noqa: E402

# the step of benches/model_step.cir: the spot leaves column 0 for column 1
STEP_TIME = 5e-6
STEP_EDGE = 100e-9
STEP_STOP_US = 30
BEFORE = [52e-9, 3e-9, 3e-9, 3e-9, 52e-9, 3e-9]
AFTER = [3e-9, 52e-9, 3e-9, 3e-9, 52e-9, 3e-9]
# the amplifier output rises by 0.845 pitch of 240 mV
STEP = 0.98 / 1.16 * 0.24

# The step runs at 5 ns, well inside the fastest tail's 80 ns at 52 nA; the
# spots run at 20 ns, within the 8 ns tail at 520 nA only because each tail,
# drain node and the mirror are integrated exactly over a step.
STEP_NS = 5
SPOT_NS = 20
SPOT_CURRENTS = [("50n", 50e-9), ("500n", 500e-9)]

# the network fit's aim, in % rms over its band
FIT_AIM_PCT = 10

# The testbench judges settling and the static centroid, so the model's noise is off.
QUIET = {"comp_noise_v": 0.0, "loop_noise_v": 0.0, "seed": 1}


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run = os.environ["SIGNOFF_DIR"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    model_runs.prepare(run)

    # transistor runs: the channel's fast X axis, the DAC and the comparator
    print("model: AC runs and the fast step on transistors")
    model_runs.write_deck(run, "channel", "Fast X step and network admittances on transistors",
                          [header, netlist, os.path.join(ROOT, "cells", "channel.spice")],
                          "model_step.cir")
    found = model_runs.figures(model_runs.ngspice(run, "channel"))
    print("model: DAC weights on transistors")
    model_runs.write_deck(run, "dac", "DAC weights", [header, netlist], "linearity_dac.cir")
    weights, share = model_runs.dac_parameters(model_runs.figures(model_runs.ngspice(run, "dac")))
    model_runs.write_weights(os.path.join(run, "dac_weights.txt"), weights)
    print("model: comparator trip point on transistors")
    model_runs.write_deck(run, "comparator", "Comparator trip point", [header, netlist],
                          "model_comparator.cir")
    trip, = model_runs.needed(model_runs.figures(model_runs.ngspice(run, "comparator")),
                              ["comp_trip_v"], "comparator")
    print(f"comparator: trip point {trip * 1e3:+.3f} mV (TOP above VREF)")

    # model parameters
    parameters, fit_error = model_runs.channel_parameters(run, found, temp_c)
    parameters.update(QUIET, top_share=share, comp_offset_v=trip)
    weights_argument = f"+dac_weights={os.path.join(run, 'dac_weights.txt')}"
    print(f"model: network fit {fit_error:.1f} % rms over 10 kHz to 2 MHz, aimed at "
          f"{FIT_AIM_PCT} %")
    print(f"fit_error_pct = {fit_error:.2f}")

    # model step
    print("model: the same step on the model")
    program = model_runs.compile_model(run, "benches/model_tb.sv")
    write_schedule(os.path.join(run, "step_currents.txt"),
                   step_schedule(BEFORE, AFTER, STEP_TIME, STEP_EDGE))
    model_runs.run_model(run, program, dict(parameters, step_ns=STEP_NS),
                         [weights_argument, "+currents=step_currents.txt",
                          f"+stop_us={STEP_STOP_US}", "+record=model_record.dat",
                          "+record_ns=20"])

    # settling and overshoot of both
    transistor = read_wrdata(os.path.join(run, "model_step.dat"), ["time", "v(ax)", "v(cx)"])
    model = read_wrdata(os.path.join(run, "model_record.dat"), ["time", "v_ax", "v_cx"])
    print("time (us)  transistor AX, CX (V)    model AX, CX (V)")
    for time in np.arange(4.0e-6, STEP_STOP_US * 1e-6, 1e-6):
        print(f"{time * 1e6:6.1f}    {np.interp(time, transistor['time'], transistor['v(ax)']):.5f} "
              f"{np.interp(time, transistor['time'], transistor['v(cx)']):.5f}      "
              f"{np.interp(time, model['time'], model['v_ax']):.5f} "
              f"{np.interp(time, model['time'], model['v_cx']):.5f}")
    transistor_us = 1e6 * settling_time(transistor["time"], transistor["v(ax)"], STEP_TIME, STEP)
    model_us = 1e6 * settling_time(model["time"], model["v_ax"], STEP_TIME, STEP)
    slope = np.max(np.abs(np.diff(model["v_ax"]) / np.diff(model["time"])))
    print(f"model: amplifier output slope at most {slope / 1e6:.3f} V/us in the step, "
          f"against its slew limit of {model_runs.SLEW_V_PER_US:g} V/us")
    print(f"transistor_fast_us = {transistor_us:.3f}")
    print(f"model_fast_us = {model_us:.3f}")
    print(f"transistor_overshoot_mv = "
          f"{1e3 * overshoot(transistor['time'], transistor['v(ax)'], STEP_TIME, STEP):.2f}")
    print(f"model_overshoot_mv = {1e3 * overshoot(model['time'], model['v_ax'], STEP_TIME, STEP):.2f}")

    # static centroid error of the model on the channel testbench's spots
    times, sums, stop = schedule()
    for label, ispot in SPOT_CURRENTS:
        print(f"model: channel testbench spots at {label}A")
        write_schedule(os.path.join(run, f"spots_{label}.txt"),
                       spot_schedule(times, sums, ispot, STEP_EDGE))
        model_runs.run_model(run, program, dict(parameters, step_ns=SPOT_NS),
                             [weights_argument, f"+currents=spots_{label}.txt",
                              f"+stop_us={stop * 1e6:.3f}", "+record_ns=100",
                              f"+codes=codes_{label}.txt"])
        errors = spot_errors(read_codes(os.path.join(run, f"codes_{label}.txt")), times, sums, stop)
        (spot, axis), figure = worst(errors)
        print(f"worst model centroid at {label}A: spot {spot} {axis}")
        print(f"model_error_{label}_pct = {figure:.3f}")

    print(f"settle_agree_pct = {agreement_pct(model_us, transistor_us):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationOutputError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
