#!/usr/bin/env python3
"""DNL and SNDR of the channel on the real-number model.

Block simulations at the corner and mismatch sample give the model the DAC's
capacitor weights (the charge of each group), the top plate's charge share,
the comparator's input noise, the noise at the amplifier output (both
estimates from .noise), and the network's and amplifier's parameters. The
model's converter then converts a slow ramp for the DNL, and the whole model
converts a spot whose own centroid swings sinusoidally for the SNDR.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import model_runs  # noqa: E402
from model_runs import BenchError  # noqa: E402
from measure.linearity import (dnl_from_codes, sampled_noise_rms, sndr_db,  # noqa: E402
                               swinging_spot, worst_dnl)
from measure.model_run import read_codes, write_schedule  # noqa: E402
from measure.wrdata import SimulationOutputError  # noqa: E402

LSB = 0.6 / 256

# ramp from 4 LSB below to 4 LSB above the range, 32 conversions a code
RAMP_MARGIN = 4 * LSB
RAMP_HITS = 32
SLOT = 10e-6

# Sine: the spot's own centroid swings over +-0.9 pitch at 1 kHz, and the
# first 501 X codes flagged valid (10 ms, ten periods and a sample) are fitted.
# The schedule has a row and the model takes its currents every 1 us. At a 100 ns
# step the held inputs of a noiseless run lay within 0.05 LSB rms of a 10 ns run at
# 500 nA, where C_out / g is near 130 ns, and within 0.03 LSB at 50 nA.
SINE_FREQUENCY = 1e3
SINE_AMPLITUDE = 0.9
SINE_PERIODS = 10
SINE_CODES = 501
SINE_STOP_US = 10060
SINE_ROW = 1e-6
SINE_STEP_NS = 100
SINE_CURRENTS = [("50n", 50e-9), ("500n", 500e-9)]

# seed of the model's draws on nominal devices, where signoff gives none
NOMINAL_SEED = 1


def run_seed():
    """The run's mismatch seed, or the nominal seed for a run without mismatch."""
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        print(f"linearity: nominal devices, model seed {NOMINAL_SEED}")
        return NOMINAL_SEED
    try:
        return int(text)
    except ValueError as error:
        raise BenchError(f"the seed '{text}' is not a whole number") from error


def x_samples(path):
    """Sample time, code and held input of every X conversion in a codes file."""
    return [(time, code, held) for time, axis, code, held in read_codes(path) if axis == "X"]


def sine_run(run, program, parameters, label, loop_noise, name):
    """One run of the model on the swinging spot; returns its first SINE_CODES X conversions."""
    model_runs.run_model(
        run, program, dict(parameters, loop_noise_v=loop_noise),
        [f"+dac_weights={os.path.join(run, 'dac_weights.txt')}", f"+currents=sine_{label}.txt",
         f"+stop_us={SINE_STOP_US}", f"+record_ns={SINE_ROW * 1e9:.0f}", f"+codes={name}"])
    samples = x_samples(os.path.join(run, name))
    if len(samples) < SINE_CODES:
        raise BenchError(f"the {label}A run gave {len(samples)} X codes, not {SINE_CODES}")
    return samples[:SINE_CODES]


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    run = os.environ["SIGNOFF_DIR"]
    temp_c = float(os.environ["SIGNOFF_TEMP"])
    seed = run_seed()
    model_runs.prepare(run)

    # block simulations at this corner and sample
    print("linearity: DAC weights")
    model_runs.write_deck(run, "dac", "DAC weights", [header, netlist], "linearity_dac.cir")
    weights, share = model_runs.dac_parameters(model_runs.figures(model_runs.ngspice(run, "dac")))
    print("linearity: comparator noise")
    model_runs.write_deck(run, "comparator", "Comparator noise", [header, netlist],
                          "linearity_comparator.cir")
    comp_noise, window = model_runs.needed(
        model_runs.figures(model_runs.ngspice(run, "comparator")),
        ["comp_noise_v", "comp_window_s"], "comparator")
    print(f"comp_noise_uv = {comp_noise * 1e6:.2f}")
    print(f"comparator: input noise {comp_noise * 1e6:.1f} uV rms over a {window * 1e9:.2f} ns "
          "window, an estimate from .noise")
    print("linearity: network, amplifier and their noise")
    model_runs.write_deck(run, "channel", "Fast X axis: admittances and noise",
                          [header, netlist, os.path.join(model_runs.ROOT, "cells", "channel.spice")],
                          "linearity_channel.cir")
    found = model_runs.figures(model_runs.ngspice(run, "channel"))
    parameters, _ = model_runs.channel_parameters(run, found, temp_c)
    noise = {}
    for label in ("50n", "500n"):
        at_cx, at_ax = model_runs.needed(found, [f"loop_noise_{label}_v", f"amp_noise_{label}_v"],
                                         "channel")
        noise[label] = (at_cx, at_ax)
        print(f"noise of a centred spot at {label}A: {at_cx * 1e6:.1f} uV rms at CX, "
              f"{at_ax * 1e6:.1f} uV rms at AX, estimates from .noise over 100 Hz to 100 MHz")

    # Leave out the comparator's trip point: a constant offset moves neither the
    # DNL of a ramp that passes both ends nor the residual of a fitted sine.
    model_runs.write_weights(os.path.join(run, "dac_weights.txt"), weights)
    parameters.update(top_share=share, comp_offset_v=0.0, comp_noise_v=comp_noise, seed=seed)

    # DNL from a slow ramp on the converter
    start = 0.6 - RAMP_MARGIN
    stop = 1.2 + RAMP_MARGIN
    span = RAMP_HITS * (stop - start) / LSB * SLOT
    print(f"linearity: ramp over {span * 1e3:.1f} ms")
    program = model_runs.compile_model(run, "benches/model_ramp_tb.sv")
    converter = {name: parameters[name] for name in
                 ("vref_v", "vrefp_v", "vrefn_v", "top_share", "comp_offset_v", "comp_noise_v",
                  "seed")}
    model_runs.run_model(run, program, dict(converter, start_v=start, stop_v=stop,
                                            span_us=span * 1e6),
                         [f"+dac_weights={os.path.join(run, 'dac_weights.txt')}",
                          "+codes=ramp_codes.txt"])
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
    # The loop noise enters CX in the model, so its argument is scaled until the
    # inputs held on the DAC carry the noise that .noise gives at AX: a run with
    # the CX figure is compared with a noiseless run, and the model is linear in
    # its noise at this level.
    program = model_runs.compile_model(run, "benches/model_tb.sv")
    results = {}
    for label, ispot in SINE_CURRENTS:
        print(f"linearity: swinging spot at {label}A, {SINE_PERIODS} periods")
        rows = []
        for time in np.arange(0.0, SINE_STOP_US * 1e-6 + SINE_ROW, SINE_ROW):
            position = SINE_AMPLITUDE * np.sin(2 * np.pi * SINE_FREQUENCY * time)
            rows.append((time, *swinging_spot(position, ispot)))
        write_schedule(os.path.join(run, f"sine_{label}.txt"), rows)
        sine = dict(parameters, step_ns=SINE_STEP_NS)
        at_cx, at_ax = noise[label]

        clean = sine_run(run, program, sine, label, 0.0, f"sine_clean_{label}.txt")
        trial = sine_run(run, program, sine, label, at_cx, f"sine_trial_{label}.txt")
        trial_rms = sampled_noise_rms([(t, v) for t, _, v in clean], [(t, v) for t, _, v in trial])
        if not trial_rms > 0.0:
            raise BenchError(f"the loop noise left the held inputs at {label}A unchanged")
        injected = at_cx * at_ax / trial_rms
        print(f"loop noise at {label}A: {at_cx * 1e6:.1f} uV gave {trial_rms * 1e6:.1f} uV rms "
              f"on the held inputs, so {injected * 1e6:.1f} uV is injected for "
              f"{at_ax * 1e6:.1f} uV")

        final = sine_run(run, program, sine, label, injected, f"sine_codes_{label}.txt")
        held_rms = sampled_noise_rms([(t, v) for t, _, v in clean], [(t, v) for t, _, v in final])
        print(f"loop noise at {label}A: {held_rms * 1e6:.1f} uV rms on the held inputs")
        times = [time for time, _, _ in final]
        values = [code for _, code, _ in final]
        results[label] = sndr_db(times, values, SINE_FREQUENCY, least_periods=SINE_PERIODS)
        print(f"sndr_{label}_db = {results[label]:.2f}")
    print(f"sndr_db = {min(results.values()):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SimulationOutputError, KeyError, ValueError, OSError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        sys.exit(1)
