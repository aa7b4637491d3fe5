#!/usr/bin/env python3
"""Write the short bench records that the post-script tests read."""

import os
import sys

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..")
sys.path.insert(0, ROOT)

from measure.centroid import (VREF, axis_sums, ideal_output,  # noqa: E402
                              ideal_position, pixel_map)
from measure.conversion import ideal_code  # noqa: E402
from tools.channel_spots import (CLOCK, EDGE, FIRST_SLOT, SLOT,  # noqa: E402
                                 schedule)

HERE = os.path.dirname(os.path.abspath(__file__))
VDD = 1.8
STEP = 0.98 / 1.16 * 0.24


def write(name, header, rows):
    with open(os.path.join(HERE, name), "w") as out:
        out.write(" ".join(header) + "\n")
        for row in rows:
            out.write(" ".join(f"{value:.9g}" for value in row) + "\n")


def settle_records(scale=1.0, directions=(1, 1, -1, -1)):
    """Single-pole steps of STEP in the given directions, fast tau 1 us every 60 us from
    20 us, slow tau 20 us every 450 us from 30 us."""
    records = {}
    for name, first, spacing, grid, tau in (("fast", 20e-6, 60e-6, 0.1e-6, 1e-6),
                                            ("slow", 30e-6, 450e-6, 1e-6, 20e-6)):
        time = np.arange(0, first + len(directions) * spacing + 1e-12, grid)
        value = np.full_like(time, 0.9 - STEP)
        for index, direction in enumerate(directions):
            t_step = first + index * spacing
            after = time >= t_step
            value[after] += scale * direction * STEP * (1 - np.exp(-(time[after] - t_step) / tau))
        outputs = ["axfx", "ayfy"] if name == "fast" else ["axsx", "aysy"]
        records[name] = (["time", *outputs], [[now, level, level] for now, level in zip(time, value)])
    return records


def startup_record(fast_final=None, slow_final=None, lit=((0, 0), (2, 2)), dead=()):
    """Start-up of the two channels, fast at 50 nA and slow at 2 nA.

    Each output rises as a single pole to the ideal output of its spot, fast
    with tau 5 us and slow with 30 us, unless a final value is given. The
    outputs of a channel named in `dead` follow VREF as it ramps over 10 us.
    The grid is finer where the outputs move.
    """
    microseconds = np.concatenate([np.arange(0, 120) * 0.5, np.arange(30, 150) * 2.0,
                                   np.arange(15, 51) * 20.0])
    time = microseconds * 1e-6
    channels = []
    for name, pixel, ispot, final, tau in (("fast", lit[0], 50e-9, fast_final, 5e-6),
                                           ("slow", lit[1], 2e-9, slow_final, 30e-6)):
        columns, rows = axis_sums(pixel_map([pixel], ispot))
        finals = [ideal_output(columns), ideal_output(rows)] if final is None else [final] * 2
        if name in dead:
            outputs = [VREF * np.minimum(time / 10e-6, 1.0)] * 2
        else:
            outputs = [level * (1 - np.exp(-time / tau)) for level in finals]
        channels.append((outputs, list(columns) + list(rows)))
    rows = []
    for index, now in enumerate(time):
        row = [now]
        for outputs, _ in channels:
            row += [output[index] for output in outputs]
        for _, currents in channels:
            row += currents
        rows.append(row)
    header = ["time", "AXF", "AYF", "AXS", "AYS"]
    for suffix in ("F", "S"):
        header += [f"@ICOL{index}{suffix}[current]" for index in range(3)]
        header += [f"@IROW{index}{suffix}[current]" for index in range(3)]
    return header, rows


def channel_record(offset_lsb=0):
    """The channel schedule at 50 nA with every code ideal, rows only around events."""
    times, sums, stop = schedule()
    ispot = 50e-9

    def spot_at(now):
        return max(index for index, start in enumerate(times) if start + EDGE <= now or index == 0)

    def outputs(now):
        planned = sums[spot_at(now)]
        return 0.9 + 0.24 * ideal_position(planned[:3]), 0.9 + 0.24 * ideal_position(planned[3:])

    # slot events: track ends at 3.75 us, reset opens half a clock earlier,
    # the code loads with VALID at 9.375 us
    events = []
    slot = 0
    while FIRST_SLOT + slot * SLOT < stop:
        start = FIRST_SLOT + slot * SLOT
        for offset in (0.05e-6, 1e-6, 3.3e-6, 3.5e-6, 3.9e-6, 8e-6, 9.3e-6, 9.45e-6,
                       9.6e-6, 9.8e-6, 9.95e-6):
            if start + offset < stop:
                events.append((start + offset, slot, offset))
        slot += 1
    for start in times[1:]:
        events.append((start - 0.1e-6, None, None))
        events.append((start + 0.3e-6, None, None))
    events.sort(key=lambda event: event[0])

    code = {"X": 0, "Y": 0}
    rows = []
    for now, slot, offset in events:
        if slot is None:
            slot = int((now - FIRST_SLOT) // SLOT)
            offset = now - FIRST_SLOT - slot * SLOT
        axis = "X" if slot % 2 == 0 else "Y"
        tracking = offset < 3.75e-6
        reset = not 3.4375e-6 <= offset < 9.0625e-6
        valid = slot >= 2 and 9.375e-6 <= offset < 9.375e-6 + CLOCK
        if 9.375e-6 <= offset:
            sample_time = FIRST_SLOT + slot * SLOT + 3.4e-6
            sampled = outputs(sample_time)[0 if axis == "X" else 1]
            code[axis] = ideal_code(sampled) + offset_lsb
        ax, ay = outputs(now)
        currents = [value * ispot for value in sums[spot_at(now)]]
        bits = [((code["X"] >> bit) & 1) * VDD for bit in range(7, -1, -1)]
        bits += [((code["Y"] >> bit) & 1) * VDD for bit in range(7, -1, -1)]
        logic = [valid * VDD, reset * VDD, (tracking and axis == "X") * VDD,
                 (tracking and axis == "Y") * VDD]
        rows.append([now] + currents + bits + logic + [ax, ay])
    header = (["time", "@ICOL0[current]", "@ICOL1[current]", "@ICOL2[current]",
               "@IROW0[current]", "@IROW1[current]", "@IROW2[current]"]
              + [f"CX{bit}" for bit in range(7, -1, -1)]
              + [f"CY{bit}" for bit in range(7, -1, -1)]
              + ["VALID", "xdut.rsttop", "xdut.selx", "xdut.sely", "xdut.ax", "xdut.ay"])
    return header, rows


def main():
    for case, scale in (("good", 1.0), ("tiny", 1e-5), ("wrong_sign", -1.0)):
        for name, record in settle_records(scale).items():
            write(f"settle_{name}_{case}.dat", *record)
    for name, record in settle_records(directions=(1, 1, 1, -1)).items():
        write(f"settle_{name}_third_reversed.dat", *record)
    for name, (header, rows) in settle_records().items():
        write(f"settle_{name}_short.dat", header, rows[:len(rows) * 9 // 10])
    write("startup_good.dat", *startup_record())
    write("startup_dead.dat", *startup_record(dead=("fast", "slow")))
    write("startup_slow_dead.dat", *startup_record(dead=("slow",)))
    write("startup_stuck.dat", *startup_record(fast_final=1.257, slow_final=1.257))
    mirrored = 2 * VREF - ideal_output(axis_sums(pixel_map([(0, 0)], 1.0))[0])
    write("startup_mirrored.dat", *startup_record(fast_final=mirrored))
    write("startup_centred.dat", *startup_record(lit=((1, 1), (1, 1))))
    header, rows = startup_record()
    write("startup_garbled.dat", header, rows[:40] + [rows[40][:9]] + rows[41:])
    header, rows = channel_record()
    write("channel_good.dat", header, rows)
    write("channel_two_spots.dat", header, [row for row in rows if row[0] < 80e-6])
    write("channel_codes_off.dat", *channel_record(offset_lsb=3))
    print(f"records written to {HERE}")


if __name__ == "__main__":
    main()
