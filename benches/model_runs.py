"""Block simulations and model runs shared by the model and linearity testbenches."""

import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure import model_fit  # noqa: E402
from measure.figures import figures, needed as needed_figures  # noqa: E402,F401
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402


# the operating point of the extraction: the 50 nA spot on column 0, as the step starts
EXTRACTION_CURRENTS = [52e-9, 3e-9, 3e-9]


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


def channel_parameters(run, found, temp_c, slow=True):
    """Model parameters from the AC runs of the channel deck at its operating point.

    found holds the deck's operating-point figures. The network's parameters
    come from its output impedance and its lit tail, the amplifier's from its
    closed-loop gain, at both biases when slow is set and else in fast mode
    alone.
    """
    v_cx, v_ax, ladl, ladh, vref = needed(
        found, ["op_v_cx", "op_v_ax", "op_v_ladl", "op_v_ladh", "op_v_ref"], "channel")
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
    gbw_slow = None
    if slow:
        slow_freq, (slow_out, slow_amp, slow_minus) = complex_columns(
            os.path.join(run, "model_slow.dat"),
            [("out_re", "out_im"), ("amp_re", "amp_im"), ("minus_re", "minus_im")])
        _, _, gbw_slow = model_fit.amplifier_from_response(slow_freq, slow_amp / slow_out,
                                                           slow_minus / slow_out)
    offset = model_fit.amplifier_offset(v_cx, v_ax, vref, a0, ratio)

    print(f"network: kappa {kappa:.4f}, source slope {slope:.4f}, C_out {network['c_out'] * 1e15:.1f} fF, "
          f"C_in {network['c_input'] * 1e15:.1f} fF, C_tail {c_tail * 1e15:.1f} fF, "
          f"C_gs {network['c_gate'] * 1e15:.1f} fF, C_mirror {network['c_mirror'] * 1e15:.1f} fF "
          f"(fit {100 * error:.1f} % rms)")
    print(f"network: G {(1.0 / out[0]).real * 1e6:.4f} uS at {EXTRACTION_CURRENTS[0] * 1e9:.0f} nA "
          f"on column 0, output {v_cx:.5f} V")
    slow_text = f" and {gbw_slow / 1e6:.2f} MHz slow" if slow else ""
    print(f"amplifier: A0 {a0:.0f}, gain network {ratio:.4f}, GBW {gbw_fast / 1e6:.2f} MHz fast{slow_text}, "
          f"input offset {offset * 1e3:+.3f} mV")
    parameters = {
        "kappa": kappa, "source_slope": slope, "c_out_f": network["c_out"],
        "amp_c_in_f": network["c_input"], "c_tail_f": c_tail, "c_gate_f": network["c_gate"],
        "c_mirror_f": network["c_mirror"], "tap_low_v": taps[0], "tap_mid_v": taps[1],
        "tap_high_v": taps[2], "vref_v": vref, "temp_c": temp_c, "amp_a0": a0, "amp_ratio": ratio,
        "amp_gbw_fast_hz": gbw_fast, "amp_offset_v": offset,
    }
    if slow:
        parameters["amp_gbw_slow_hz"] = gbw_slow
    return parameters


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


def run_model(run, program, parameters, extra):
    """Run a compiled model testbench with the parameters as plusargs."""
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()] + extra
    result = subprocess.run(["vvp", "-n", program] + arguments, cwd=run, capture_output=True,
                            text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "error" in result.stdout.lower():
        raise BenchError(f"the model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    return result.stdout


def loop_noise_argument(parameters, rms, currents):
    """loop_noise_v for the model that gives CX the rms that .noise gave, at a centred spot."""
    network = {"kappa": parameters["kappa"], "source_slope": parameters["source_slope"],
               "c_out": parameters["c_out_f"], "c_input": parameters["amp_c_in_f"],
               "c_tail": parameters["c_tail_f"], "c_gate": parameters["c_gate_f"],
               "c_mirror": parameters["c_mirror_f"]}
    amplifier = {"a0": parameters["amp_a0"], "ratio": parameters["amp_ratio"],
                 "gbw_hz": parameters["amp_gbw_fast_hz"]}
    taps = [parameters["tap_low_v"], parameters["tap_mid_v"], parameters["tap_high_v"]]
    ut = model_fit.thermal_voltage(parameters["temp_c"])
    return rms * model_fit.loop_noise_scale(network, amplifier, currents, taps,
                                            parameters["tap_mid_v"], ut)
