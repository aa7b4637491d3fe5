"""Block simulations and model runs shared by the model and linearity testbenches."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model_fit  # noqa: E402
from measure.linearity import dac_weights  # noqa: E402
from measure.figures import figures, needed as needed_figures  # noqa: E402,F401
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402


# the operating point of the extraction: the 50 nA spot on column 0, as the step starts
EXTRACTION_CURRENTS = [52e-9, 3e-9, 3e-9]

# The slew rate is the design's estimate (4.5 uA into the 0.65 pF compensation capacitor,
# 11 uA into the 2.5 pF converter load) and is not extracted, because no record comes near it.
SLEW_V_PER_US = 5.0

# bottom plates move by 0.6 V in the DAC deck
DAC_STEP = 0.6

# The model testbench's extraction at tt on nominal devices with the drawn core, before
# the drain nodes entered the model (C_d 0), and the nominal DAC. The logic testbench and
# the tests run the model with these values.
TYPICAL = {
    "kappa": 0.696, "source_slope": 1.167, "c_out_f": 0.741e-12, "amp_c_in_f": 0.242e-12,
    "c_tail_f": 0.411e-12, "c_gate_f": 0.044e-12, "c_mirror_f": 1.213e-12, "c_drain_f": 0.0,
    "tap_low_v": 0.885, "tap_mid_v": 0.900, "tap_high_v": 0.915, "vref_v": 0.900,
    "vrefp_v": 1.2, "vrefn_v": 0.6, "temp_c": 27.0, "amp_a0": 43400.0, "amp_ratio": 15.99,
    "amp_gbw_fast_hz": 12.2e6, "amp_gbw_slow_hz": 2.9e6, "amp_offset_v": 0.03e-3,
    "amp_slew_v_per_us": SLEW_V_PER_US, "top_share": 0.949,
}
NOMINAL_WEIGHTS = [128, 64, 32, 16, 8, 4, 2, 1, 1]


class BenchError(Exception):
    pass


def prepare(run):
    """One thread a run, and the kit's own ngspice settings."""
    with open(os.path.join(run, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")


def write_deck(run, name, title, includes, body):
    """A deck in the run folder: title, includes, then a body from benches/."""
    text = open(os.path.join(ROOT, "benches", body)).read()
    lines = [f"* {title}"] + [f".include {path}" for path in includes]
    path = os.path.join(run, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n" + text)
    return path


def ngspice(run, name):
    """Run a deck of the run folder and return its log, or raise if it failed."""
    log_path = os.path.join(run, f"{name}.log")
    with open(log_path, "w") as log:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = open(log_path).read()
    if status != 0 or re.search(r"^Error|simulation\(s\) aborted", text, re.MULTILINE):
        raise BenchError(f"the {name} run failed, see {name}.log")
    return text


def needed(found, names, run):
    return needed_figures(found, names, run, BenchError)


def complex_columns(path, pairs):
    """Frequency and complex columns of an AC wrdata file, from (real, imag) name pairs."""
    names = [name for pair in pairs for name in pair]
    columns = read_wrdata(path, ["frequency"] + names)
    return columns["frequency"], [columns[real] + 1j * columns[imag] for real, imag in pairs]


def channel_parameters(run, found, temp_c):
    """Model parameters from the AC runs of the channel deck at its operating point.

    found holds the deck's operating-point figures. The network's parameters
    come from its output impedance and its lit tail, the amplifier's from its
    closed-loop gain at both biases. Returns the parameters and the network
    fit's rms error in %.
    """
    v_cx, v_ax, ladl, ladh, vref, vrefp, vrefn = needed(
        found, ["op_v_cx", "op_v_ax", "op_v_ladl", "op_v_ladh", "op_v_ref", "op_v_refp",
                "op_v_refn"], "channel")
    ut = model_fit.thermal_voltage(temp_c)
    taps = [ladl, 0.5 * (ladl + ladh), ladh]

    freq, (out, amp, minus) = complex_columns(
        os.path.join(run, "model_out.dat"),
        [("out_re", "out_im"), ("amp_re", "amp_im"), ("minus_re", "minus_im")])
    tail_freq, (tail, tail_cx) = complex_columns(os.path.join(run, "model_tail.dat"),
                                                 [("tail_re", "tail_im"), ("cx_re", "cx_im")])
    if not np.array_equal(freq, tail_freq):
        raise SimulationOutputError("the AC runs do not share their frequencies")
    kappa = model_fit.kappa_from_conductance((1.0 / out[0]).real, EXTRACTION_CURRENTS, taps,
                                             v_cx, ut)
    c_tail = model_fit.tail_capacitance(freq, tail)
    slope = model_fit.source_slope_from_dc(abs(tail[0]), kappa, EXTRACTION_CURRENTS, taps,
                                           v_cx, ut)
    network, error = model_fit.fit_network(
        freq, out, minus / out, tail_cx, {"kappa": kappa, "source_slope": slope, "c_tail": c_tail},
        EXTRACTION_CURRENTS, taps, v_cx, ut)
    a0, ratio, gbw_fast = model_fit.amplifier_from_response(freq, amp / out, minus / out)
    slow_freq, (slow_out, slow_amp, slow_minus) = complex_columns(
        os.path.join(run, "model_slow.dat"),
        [("out_re", "out_im"), ("amp_re", "amp_im"), ("minus_re", "minus_im")])
    _, _, gbw_slow = model_fit.amplifier_from_response(slow_freq, slow_amp / slow_out,
                                                       slow_minus / slow_out)
    offset = model_fit.amplifier_offset(v_cx, v_ax, vref, a0, ratio)

    print(f"network: kappa {kappa:.4f}, source slope {slope:.4f}, C_out {network['c_out'] * 1e15:.1f} fF, "
          f"C_in {network['c_input'] * 1e15:.1f} fF, C_tail {c_tail * 1e15:.1f} fF, "
          f"C_gs {network['c_gate'] * 1e15:.1f} fF, C_mirror {network['c_mirror'] * 1e15:.1f} fF, "
          f"C_drain {network['c_drain'] * 1e15:.1f} fF (fit {error:.1f} % rms)")
    print(f"network: G {(1.0 / out[0]).real * 1e6:.4f} uS at {EXTRACTION_CURRENTS[0] * 1e9:.0f} nA "
          f"on column 0, output {v_cx:.5f} V")
    print(f"amplifier: A0 {a0:.0f}, gain network {ratio:.4f}, GBW {gbw_fast / 1e6:.2f} MHz fast "
          f"and {gbw_slow / 1e6:.2f} MHz slow, input offset {offset * 1e3:+.3f} mV")
    parameters = {
        "kappa": kappa, "source_slope": slope, "c_out_f": network["c_out"],
        "amp_c_in_f": network["c_input"], "c_tail_f": c_tail, "c_gate_f": network["c_gate"],
        "c_mirror_f": network["c_mirror"], "c_drain_f": network["c_drain"],
        "tap_low_v": taps[0], "tap_mid_v": taps[1], "tap_high_v": taps[2], "vref_v": vref,
        "vrefp_v": vrefp, "vrefn_v": vrefn, "temp_c": temp_c, "amp_a0": a0, "amp_ratio": ratio,
        "amp_gbw_fast_hz": gbw_fast, "amp_gbw_slow_hz": gbw_slow, "amp_offset_v": offset,
        "amp_slew_v_per_us": SLEW_V_PER_US,
    }
    return parameters, error


def dac_parameters(found):
    """Weights, top-plate share and their checks from the DAC deck's figures."""
    names = ["dac_charge_7_pc", "dac_charge_6_pc", "dac_charge_5_pc", "dac_charge_4_pc",
             "dac_charge_3_pc", "dac_charge_2_pc", "dac_charge_1_pc", "dac_charge_0_pc",
             "dac_charge_dummy_pc"]
    charges = needed(found, names, "dac")
    bottoms = needed(found, ["dac_bottom_dummy", "dac_bottom_0", "dac_bottom_7"], "dac")
    if any(abs(bottom - 0.6) > 1e-3 for bottom in bottoms):
        raise BenchError("a bottom plate had not reached VREFN at the end of its window")
    top, angle = needed(found, ["dac_top_f", "dac_top_deg"], "dac")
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


def write_weights(path, weights):
    with open(path, "w") as handle:
        handle.write("\n".join(f"{weight:.9f}" for weight in weights) + "\n")


def compile_model(run, testbench):
    """Compile a model testbench with the model and the controller."""
    program = os.path.join(run, os.path.splitext(os.path.basename(testbench))[0] + ".vvp")
    result = subprocess.run(
        ["iverilog", "-g2012", "-s", os.path.splitext(os.path.basename(testbench))[0], "-o", program,
         os.path.join(ROOT, testbench),
         os.path.join(ROOT, "model", "channel_model.sv"), os.path.join(ROOT, "rtl", "sar_ctrl.sv")],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {testbench}: {result.stderr.strip()}")
    return program


def plusargs(parameters):
    """Plusargs of the model for a dict of its parameters."""
    return [f"+{name}={value:.9g}" for name, value in parameters.items()]


def run_model(run, program, parameters, extra):
    """Run a compiled model testbench with the parameters as plusargs."""
    arguments = plusargs(parameters) + extra
    result = subprocess.run(["vvp", "-n", program] + arguments, cwd=run, capture_output=True,
                            text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stdout.lower():
        raise BenchError(f"the model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    return result.stdout
