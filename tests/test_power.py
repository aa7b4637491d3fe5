"""The power testbench's waveform, figures and checks."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import power  # noqa: E402

ANALOG = {"analog_uw": 71.9, "ref_uw": -0.05, "analog_code_x": 214, "analog_code_y": 128,
          "analog_valid_x_us": 31.9}
LOGIC = {"logic_uw": 3.45, "logic_code_x": 214, "logic_code_y": 128, "logic_x_first": 1,
         "logic_unflagged": 1}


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
    found = power.combine(ANALOG, LOGIC)
    assert found["fast_uw"] == pytest.approx(75.35)
    assert found["logic_uw"] == pytest.approx(3.45)


@pytest.mark.parametrize("run, name, value", [
    ("analog", "analog_code_x", 128),       # codes in the wrong registers
    ("analog", "analog_code_y", 214),
    ("analog", "analog_valid_x_us", 21.9),  # VALID on the first, unsettled slot
    ("logic", "logic_code_x", 213),         # the kit cells lost a bit
    ("logic", "logic_x_first", 0),
    ("logic", "logic_unflagged", 0),
    ("logic", "logic_uw", 0.0),             # a dead supply
    ("analog", "analog_uw", -71.9),         # a supply measured the wrong way round
])
def test_combine_refuses_a_wrong_run(run, name, value):
    analog, logic = dict(ANALOG), dict(LOGIC)
    (analog if run == "analog" else logic)[name] = value
    with pytest.raises(power.PowerError):
        power.combine(analog, logic)


def test_combine_refuses_a_missing_figure():
    logic = dict(LOGIC)
    del logic["logic_uw"]
    with pytest.raises(power.PowerError, match="logic_uw"):
        power.combine(ANALOG, logic)


def test_figures_read_only_whole_lines():
    text = "analog_uw = 71.9\nref_uw = -5.2e-2\nanalog_code_x = \nnoise analog_uw = 3\n"
    assert power.figures(text) == {"analog_uw": 71.9, "ref_uw": -0.052}
