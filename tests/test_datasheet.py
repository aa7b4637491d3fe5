"""Readers and statistics of the datasheet, and its plot script."""

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure import datasheet
from measure.datasheet import RecordError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def sample_log(x0, x1, x2, y0, y1, y2):
    values = {"x0": x0, "x1": x1, "x2": x2, "y0": y0, "y1": y1, "y2": y2}
    worst = max(values.values(), key=abs)
    lines = ["comparator trip point 1.5625 mV (TOP above VREF)"]
    lines += [f"offset_mv_{name} = {value}" for name, value in values.items()]
    lines.append(f"offset_mv = {worst}")
    return "\n".join(lines) + "\n"


def test_offset_sample_reads_each_position():
    found = datasheet.offset_sample(sample_log(0.6, 0.7, -0.9, -0.8, 0.9, 1.7))
    assert found == {"x0": 0.6, "x1": 0.7, "x2": -0.9, "y0": -0.8, "y1": 0.9, "y2": 1.7,
                     "worst": 1.7}


@pytest.mark.parametrize("text", [
    sample_log(0.6, 0.7, -0.9, -0.8, 0.9, 1.7).replace("offset_mv_y2 = 1.7\n", ""),
    sample_log(0.6, 0.7, -0.9, -0.8, 0.9, 1.7) + "offset_mv_x1 = 0.2\n",
    sample_log(0.6, 0.7, -0.9, -0.8, 0.9, 1.7).replace("= 0.7", "= 0.7.1"),
    sample_log(0.6, 0.7, -0.9, -0.8, 0.9, 1.7).replace("= 0.7", "= nan"),
    "",
])
def test_offset_sample_refuses_a_short_or_garbled_log(text):
    with pytest.raises(RecordError):
        datasheet.offset_sample(text)


def test_three_sigma_uses_the_sample_sigma():
    # four values of +-1 about a zero mean: sigma = sqrt(4 / 3)
    assert datasheet.three_sigma([1, -1, 1, -1]) == pytest.approx(3 * np.sqrt(4 / 3))
    assert datasheet.three_sigma([5, 3, 5, 3]) == pytest.approx(3 * np.sqrt(4 / 3))
    with pytest.raises(RecordError):
        datasheet.three_sigma([1.0])


def test_calibration_subtracts_the_centre_of_its_own_axis():
    sample = datasheet.offset_sample(sample_log(1.0, 0.25, -0.5, 2.0, -1.0, 0.5))
    assert datasheet.calibrated(sample) == pytest.approx(
        {"x0": 0.75, "x2": -0.75, "y0": 3.0, "y2": 1.5})


def test_offset_statistics_known_answer():
    # X common part +-1 mV cancels; Y0 keeps its own +-0.5 mV after calibration
    samples = [datasheet.offset_sample(sample_log(common, common, common,
                                                  common + own, common, common))
               for common, own in [(1, 0.5), (-1, -0.5), (1, -0.5), (-1, 0.5)]]
    statistics = datasheet.offset_statistics(samples)
    sigma = np.sqrt(4 / 3)
    assert statistics["before"]["x0"] == pytest.approx(3 * sigma)
    assert statistics["after"]["x0"] == pytest.approx(0)
    assert statistics["after"]["y0"] == pytest.approx(3 * 0.5 * sigma)
    assert statistics["worst_after"] == ("y0", pytest.approx(1.5 * sigma))
    assert set(statistics["after"]) == {"x0", "x2", "y0", "y2"}


@pytest.mark.parametrize("values", [{"x0": 2.0, "y2": 3.0}, {"y2": 3.0, "x0": 2.0}])
def test_largest_in_either_order(values):
    assert datasheet.largest(values) == ("y2", 3.0)


def loop_log(count=16):
    lines = []
    cases = [(axis, speed, current, column)
             for speed, currents in (("fast", ("5E-08", "5E-07")), ("slow", ("2E-09", "5E-08")))
             for current in currents for axis in (0, 1) for column in (0, 1)]
    for index, (axis, speed, current, column) in enumerate(cases[:count]):
        lines.append(f"loop (0 = X, 1 = Y) {axis}, {speed} bias, {current} A, "
                     f"spot on column or row {column}")
        lines.append(f"loop_pm_deg = {50 + index}")
    return "\n".join(lines) + "\n"


def test_loop_margins_pair_each_case_with_its_margin():
    cases = datasheet.loop_margins(loop_log())
    assert cases[0] == ("X", "fast", 5e-8, 0, 50.0)
    assert cases[7] == ("Y", "fast", 5e-7, 1, 57.0)
    assert cases[8] == ("X", "slow", 2e-9, 0, 58.0)


@pytest.mark.parametrize("text", [
    loop_log(15),
    loop_log().replace("loop_pm_deg = 53\n", ""),
    loop_log() + "loop_pm_deg = 70\n",
    loop_log().replace("loop_pm_deg = 53", "loop_pm_deg = -x"),
])
def test_loop_margins_refuse_a_short_or_garbled_log(text):
    with pytest.raises(RecordError):
        datasheet.loop_margins(text)


SPOTS = """X sampled at 25.950 us: 0.69915 V, code 42, ideal 42
spot 1 X: ideal -0.8448 pitch, code 42, error 0.99 % of pitch
spot 1 Y: ideal -0.8448 pitch, code 42, error 0.99 % of pitch
spot 2 X: ideal +0.8448 pitch, code 214, error 0.01 % of pitch
spot 2 Y: ideal +0.0000 pitch, code 129, error 1.46 % of pitch
"""


def test_channel_spots_known_answer():
    assert datasheet.channel_spots(SPOTS, 2) == [
        (1, "X", -0.8448, 42), (1, "Y", -0.8448, 42),
        (2, "X", 0.8448, 214), (2, "Y", 0.0, 129)]


@pytest.mark.parametrize("text, spots", [
    (SPOTS, 3),
    (SPOTS.replace("spot 2 Y: ideal +0.0000 pitch, code 129", "spot 2 Y: ideal +0.0000 pitch, code x"), 2),
    (SPOTS + "spot 2 Y: ideal +0.0000 pitch, code 129, error 1.46 % of pitch\n", 2),
    (SPOTS.replace("code 214", "code 314"), 2),
])
def test_channel_spots_refuse_a_short_or_garbled_log(text, spots):
    with pytest.raises(RecordError):
        datasheet.channel_spots(text, spots)


def test_read_dnl_known_answer():
    codes, dnl = datasheet.read_dnl(CASES / "dnl_good.csv")
    assert list(codes) == [1, 2, 3, 4, 5, 6]
    assert dnl[2] == pytest.approx(0.31)
    assert dnl[3] == pytest.approx(-0.27)


def test_read_dnl_refuses_a_garbled_or_missing_file(tmp_path):
    with pytest.raises(RecordError):
        datasheet.read_dnl(CASES / "dnl_garbled.csv")
    with pytest.raises(RecordError):
        datasheet.read_dnl(tmp_path / "dnl.csv")
    (tmp_path / "falling.csv").write_text("code,dnl_lsb\n2,0.1\n1,0.1\n")
    with pytest.raises(RecordError):
        datasheet.read_dnl(tmp_path / "falling.csv")


def test_dnl_plot_from_a_written_case(tmp_path):
    from doc import plots
    build = tmp_path / "build"
    for corner in ("tt", "ss", "ff"):
        folder = build / "spec" / "linearity" / f"{corner}_sample_1"
        folder.mkdir(parents=True)
        shutil.copy(CASES / "dnl_good.csv", folder / "dnl.csv")
    assert plots.main([str(build), "--run", "case", "--out", str(tmp_path),
                       "--only", "dnl"]) == 0
    assert (tmp_path / "plot_dnl.png").stat().st_size > 1000


def test_dnl_plot_fails_without_the_linearity_bench(tmp_path, capsys):
    from doc import plots
    assert plots.main([str(tmp_path), "--out", str(tmp_path), "--only", "dnl"]) == 1
    assert "no dnl.csv" in capsys.readouterr().err
    assert not (tmp_path / "plot_dnl.png").exists()
