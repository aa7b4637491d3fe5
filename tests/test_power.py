"""The power testbench's waveform, figures and checks."""

import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import power  # noqa: E402

ANALOG = {"analog_uw": 71.9, "ref_uw": -0.05, "analog_code_x": 214, "analog_code_y": 128,
          "analog_valid_x_us": 31.9, "analog_track_uw": 69.9}
LOGIC = {"logic_uw": 3.45, "logic_code_x": 214, "logic_code_y": 128, "logic_x_first": 1,
         "logic_unflagged": 1, "logic_conversion_uw": 3.6, "logic_slow_track_uw": 2.8,
         "logic_slow_count": 5, "logic_slow_selx": 1.8, "logic_slow_speedi": 0.0,
         "logic_slow_strobe_max": 0.0}
SLOW = {"slow_track_uw": 20.0, "slow_first_uw": 20.01, "slow_last_uw": 19.99,
        "slow_speedi_max": 0.0, "slow_selx_min": 1.8, "slow_sely_max": 0.0,
        "slow_strobe_max": 0.0, "slow_ax": 1.103, "slow_ay": 0.901}


def edges(wave):
    values = [float(field) for field in wave.split()]
    points = list(zip(values[::2], values[1::2]))
    return [(round(points[i + 1][0] * 1e9), points[i + 1][1])
            for i in range(len(points) - 1) if points[i][1] != points[i + 1][1]]


def test_comparator_wave_gives_each_bit_at_its_strobe():
    # 214 is 1101 0110: the comparator reads 1 at the strobes of bits 5, 3 and 0,
    # clocks 9, 11 and 14 of the slot that starts at 2.5 us, 5 ns after each edge
    wave = power.comparator_wave([214], 1.8)
    assert edges(wave) == [(8131, 1.8), (8756, 0.0), (9381, 1.8), (10006, 0.0), (11256, 1.8)]


def test_comparator_wave_second_slot_starts_ten_us_later():
    # 128 then 128: the MSB strobe of each slot gives 0, the other seven give 1
    wave = power.comparator_wave([128, 128], 1.8)
    assert edges(wave) == [(7506, 1.8), (16881, 0.0), (17506, 1.8)]


def test_combine_sums_the_runs():
    found = power.combine(ANALOG, LOGIC, SLOW, 1.8)
    assert found["fast_uw"] == pytest.approx(75.35)
    assert found["logic_uw"] == pytest.approx(3.45)


def test_slow_slot_known_answer():
    # analog: 20 uW in track, and 2 uW above track over 16 clocks spread over 400
    # logic: 389 clocks at 2.8 uW and 11 at 3.6 uW
    found = power.combine(ANALOG, LOGIC, SLOW, 1.8)
    assert found["slow_analog_conversion_uw"] == pytest.approx(0.08)
    assert found["slow_analog_uw"] == pytest.approx(20.08)
    assert found["slow_logic_track_uw"] == pytest.approx(2.723)
    assert found["slow_logic_conversion_uw"] == pytest.approx(0.099)
    assert found["slow_logic_uw"] == pytest.approx(2.822)
    assert found["slow_uw"] == pytest.approx(22.902)


def test_slow_slot_follows_each_part():
    # doubling one part moves the figure by that part alone
    base = power.compose_slow(71.9, 69.9, 20.0, 3.6, 2.8)["slow_uw"]
    assert power.compose_slow(71.9, 69.9, 40.0, 3.6, 2.8)["slow_uw"] == pytest.approx(base + 20)
    assert power.compose_slow(73.9, 69.9, 20.0, 3.6, 2.8)["slow_uw"] == pytest.approx(base + 0.08)
    assert power.compose_slow(71.9, 69.9, 20.0, 3.6, 5.6)["slow_uw"] == pytest.approx(base + 2.723)
    assert power.compose_slow(71.9, 69.9, 20.0, 7.2, 2.8)["slow_uw"] == pytest.approx(base + 0.099)


@pytest.mark.parametrize("run, name, value", [
    ("analog", "analog_code_x", 128),       # codes in the wrong registers
    ("analog", "analog_code_y", 214),
    ("analog", "analog_valid_x_us", 21.9),  # VALID on the first, unsettled slot
    ("logic", "logic_code_x", 213),         # the kit cells lost a bit
    ("logic", "logic_x_first", 0),
    ("logic", "logic_unflagged", 0),
    ("logic", "logic_uw", 0.0),             # a dead supply
    ("analog", "analog_uw", -71.9),         # a supply measured the wrong way round
    ("analog", "analog_track_uw", 72.0),    # conversions that draw nothing
    ("analog", "analog_track_uw", -69.9),
    ("slow", "slow_speedi_max", 1.8),       # the bias held in fast mode
    ("slow", "slow_track_uw", 40.0),        # the bias did not switch
    ("slow", "slow_track_uw", 0.0),
    ("slow", "slow_selx_min", 0.0),         # not tracking
    ("slow", "slow_sely_max", 1.8),
    ("slow", "slow_strobe_max", 1.8),       # a conversion inside the window
    ("slow", "slow_ax", 0.9),               # an amplifier off the spot
    ("slow", "slow_ay", 1.103),
    ("slow", "slow_last_uw", 21.0),         # not settled
    ("logic", "logic_slow_count", 3),       # the kit cells lost a count
    ("logic", "logic_slow_count", 10),
    ("logic", "logic_slow_selx", 0.0),      # track ended at clock 6, fast mode
    ("logic", "logic_slow_speedi", 1.8),
    ("logic", "logic_slow_strobe_max", 1.8),
    ("logic", "logic_slow_track_uw", 0.0),  # a dead clock
    ("logic", "logic_conversion_uw", -3.6),
])
def test_combine_refuses_a_wrong_run(run, name, value):
    runs = {"analog": dict(ANALOG), "logic": dict(LOGIC), "slow": dict(SLOW)}
    runs[run][name] = value
    with pytest.raises(power.PowerError):
        power.combine(runs["analog"], runs["logic"], runs["slow"], 1.8)


@pytest.mark.parametrize("run, name", [("logic", "logic_uw"), ("slow", "slow_track_uw"),
                                       ("analog", "analog_track_uw"),
                                       ("logic", "logic_slow_count")])
def test_combine_refuses_a_missing_figure(run, name):
    runs = {"analog": dict(ANALOG), "logic": dict(LOGIC), "slow": dict(SLOW)}
    del runs[run][name]
    with pytest.raises(power.PowerError, match=name):
        power.combine(runs["analog"], runs["logic"], runs["slow"], 1.8)


def test_count_nodes_follow_the_yosys_bits(tmp_path):
    netlist = tmp_path / "sar_ctrl.json"
    netlist.write_text(json.dumps({"modules": {"sar_ctrl": {"netnames": {
        "count": {"bits": [66, 64, 63]}, "axis_y": {"bits": [83]}}}}}))
    cells = tmp_path / "cells.spice"
    cells.write_text("XU1 n66 n64 VGND VPWR n63 sky130_fd_sc_hd__dfrtp_1\n")
    assert power.count_nodes(netlist, cells) == ["xlogic.n66", "xlogic.n64", "xlogic.n63"]
    cells.write_text("XU1 n66 n640 VGND VPWR n63 sky130_fd_sc_hd__dfrtp_1\n")
    with pytest.raises(power.PowerError, match="64"):
        power.count_nodes(netlist, cells)
    netlist.write_text("{garbled")
    with pytest.raises(power.PowerError):
        power.count_nodes(netlist, cells)


def test_figures_read_only_whole_lines():
    text = "analog_uw = 71.9\nref_uw = -5.2e-2\nanalog_code_x = \nnoise analog_uw = 3\n"
    assert power.figures(text) == {"analog_uw": 71.9, "ref_uw": -0.052}
