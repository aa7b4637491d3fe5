#!/usr/bin/env python3
"""Datasheet plots from a finished sign-off run."""

import argparse
import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.centroid import LSB_PER_PITCH, MID_CODE  # noqa: E402
from measure.datasheet import (RecordError, calibrated, channel_spots,  # noqa: E402
                               loop_margins, offset_sample, offset_statistics,
                               read_dnl)
from measure.settling import settling_time  # noqa: E402
from measure.wrdata import SimulationOutputError, read_wrdata  # noqa: E402
from tools.channel_spots import schedule  # noqa: E402

CORNERS = ["tt", "ss", "ff"]
COLOURS = {"tt": "tab:blue", "ss": "tab:green", "ff": "tab:red"}
SIZE = (6.4, 3.4)
DPI = 80
# the settling testbench's steps, as in its post script
SETTLE_STEP = 0.98 / 1.16 * 0.24
# output, label, first step, time to the next step
SETTLE_CASES = [("axfx", "fast X", 20e-6, 60e-6), ("ayfy", "fast Y", 20e-6, 60e-6),
                ("axsx", "slow X", 30e-6, 450e-6), ("aysy", "slow Y", 30e-6, 450e-6)]


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error


def save(figure, path, run):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={
        "Software": "doc/plots.py", "Description": f"written by doc/plots.py from {run}"})
    plt.close(figure)
    print(f"plots: wrote {path} ({os.path.getsize(path) // 1024} kB)")


def plot_codes(build, run, out):
    """Code against the ideal spot position, 50 nA, at each corner."""
    spots = len(schedule()[1])
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    line = np.linspace(-1, 1, 3)
    top.plot(line, MID_CODE - 0.5 + LSB_PER_PITCH * line, color="grey", lw=0.8,
             label="ideal")
    for corner in CORNERS:
        text = read(os.path.join(build, "spec", "channel", f"{corner}_ispot_50n", "post.log"))
        cases = channel_spots(text, spots)
        ideal = np.array([case[2] for case in cases])
        code = np.array([case[3] for case in cases])
        error = 100 * ((code + 0.5 - MID_CODE) / LSB_PER_PITCH - ideal)
        top.plot(ideal, code, "o", ms=4, mfc="none", color=COLOURS[corner], label=corner)
        bottom.plot(ideal, error, "o", ms=4, mfc="none", color=COLOURS[corner])
    for limit in (-8, 8):
        bottom.axhline(limit, color="black", lw=0.8, ls="--")
    top.set_ylabel("code")
    top.legend(loc="upper left", fontsize=8)
    top.set_title(f"Code against spot position, 50 nA, X and Y, channel testbench, {run}",
                  fontsize=9)
    bottom.set_ylabel("error, % of pitch")
    bottom.set_xlabel("intensity-weighted spot position (pitch)")
    bottom.set_ylim(-10, 10)
    save(figure, os.path.join(out, "plot_codes.png"), run)


def plot_settle(build, run, out):
    """Fast and slow step responses at the amplifier outputs, each corner."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        for name, label, step, spacing in SETTLE_CASES:
            fast = label.startswith("fast")
            record = "settle_fast.dat" if fast else "settle_slow.dat"
            columns = read_wrdata(os.path.join(build, "spec", "settle", corner, record),
                                  ["time", name])
            time = columns["time"]
            axis = axes[0] if fast else axes[1]
            window = time <= step + spacing
            settle = settling_time(time[window], columns[name][window], step, SETTLE_STEP)
            before, after = (2e-6, 15e-6) if fast else (20e-6, 250e-6)
            shown = (time > step - before) & (time < step + after)
            style = "-" if label.endswith("X") else ":"
            axis.plot((time[shown] - step) * 1e6, columns[name][shown], style,
                      color=COLOURS[corner], lw=1,
                      label=f"{corner} {label[-1]}, {settle * 1e6:.1f} us")
    axes[0].set_title("fast, 50 nA", fontsize=9)
    axes[1].set_title("slow, 2 nA", fontsize=9)
    for axis in axes:
        axis.set_xlabel("time after the step (us)")
        axis.legend(fontsize=7, title="2 % settling", title_fontsize=7)
    axes[0].set_ylabel("amplifier output (V)")
    figure.suptitle(f"First step, edge to centre, settle testbench, {run}", fontsize=9)
    save(figure, os.path.join(out, "plot_settle.png"), run)


def plot_loop_margin(build, run, out):
    """Worst centroid-loop phase margin against spot current, each corner and range."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        cases = loop_margins(read(os.path.join(build, "spec", "stability", corner, "run.log")))
        for speed, marker in (("fast", "o"), ("slow", "s")):
            currents = sorted({case[2] for case in cases if case[1] == speed})
            worst = [min(case[4] for case in cases if case[1] == speed and case[2] == current)
                     for current in currents]
            axis.plot(np.array(currents) * 1e9, worst, marker + "-", color=COLOURS[corner],
                      mfc="none" if speed == "slow" else COLOURS[corner], ms=5, lw=0.8,
                      label=f"{corner} {speed}")
    axis.axhline(50, color="black", lw=0.8, ls="--")
    axis.set_xscale("log")
    axis.set_xlabel("spot current (nA)")
    axis.set_ylabel("worst loop phase margin (deg)")
    axis.legend(fontsize=7, ncol=3)
    axis.set_title(f"Centroid loop margin, both axes, stability testbench, {run}", fontsize=9)
    save(figure, os.path.join(out, "plot_loop_margin.png"), run)


def offset_samples(build, corner):
    paths = sorted(glob.glob(os.path.join(build, "spec", "offset", f"{corner}_sample_*",
                                          "run.log")))
    if not paths:
        raise RecordError(f"no offset samples at {corner} under {build}")
    return [offset_sample(read(path)) for path in paths]


def plot_offset(build, run, out):
    """Offsets of the six positions, before and after a zero calibration, each corner."""
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    bins = np.linspace(-8, 8, 33)
    for corner in CORNERS:
        samples = offset_samples(build, corner)
        statistics = offset_statistics(samples)
        before = [sample[position] for sample in samples for position in statistics["before"]]
        after = [value for sample in samples for value in calibrated(sample).values()]
        axes[0].hist(before, bins=bins, histtype="step", color=COLOURS[corner],
                     label=f"{corner}, worst 3 sigma {statistics['worst_before'][1]:.2f} mV")
        axes[1].hist(after, bins=bins, histtype="step", color=COLOURS[corner],
                     label=f"{corner}, worst 3 sigma {statistics['worst_after'][1]:.2f} mV")
    axes[0].set_title("six positions, before trim", fontsize=9)
    axes[1].set_title("four edge positions, centre as zero", fontsize=9)
    for axis in axes:
        axis.set_xlabel("offset at the ladder (mV)")
        axis.legend(fontsize=7)
    axes[0].set_ylabel("count")
    figure.suptitle(f"Channel offset, {len(samples)} mismatch samples a corner, "
                    f"offset testbench, {run}", fontsize=9)
    save(figure, os.path.join(out, "plot_offset.png"), run)


def plot_dnl(build, run, out):
    """DNL of the model from the linearity bench, every sample at each corner."""
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        paths = sorted(glob.glob(os.path.join(build, "spec", "linearity", f"{corner}*",
                                              "dnl.csv")))
        if not paths:
            raise RecordError(f"no dnl.csv of the linearity bench at {corner} under {build}")
        for index, path in enumerate(paths):
            codes, dnl = read_dnl(path)
            axis.plot(codes, dnl, lw=0.6, color=COLOURS[corner],
                      label=corner if index == 0 else None)
    for limit in (-0.5, 0.5):
        axis.axhline(limit, color="black", lw=0.8, ls="--")
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.legend(fontsize=7)
    axis.set_title(f"DNL on the model, each mismatch sample, linearity testbench, {run}",
                   fontsize=9)
    save(figure, os.path.join(out, "plot_dnl.png"), run)


PLOTS = {"codes": plot_codes, "settle": plot_settle, "loop_margin": plot_loop_margin,
         "offset": plot_offset, "dnl": plot_dnl}


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", nargs="?", default="build/signoff/channel",
                        help="a finished signoff build folder of channel.toml")
    parser.add_argument("--run", help="the run's name in each title (default: the folder)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"))
    parser.add_argument("--only", nargs="+", choices=sorted(PLOTS), default=list(PLOTS))
    options = parser.parse_args(arguments)
    run = options.run or options.build

    # write every plot whose record is there, then fail on any that is not
    failed = []
    for name in options.only:
        print(f"plots: {name}")
        try:
            PLOTS[name](options.build, run, options.out)
        except (RecordError, SimulationOutputError, ValueError) as error:
            print(f"plots: {name} not written: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"plots: {len(failed)} of {len(options.only)} plots not written: "
              f"{', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
