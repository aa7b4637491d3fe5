"""Generated bench files against their generators."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_channel_spots_is_current(tmp_path):
    output = tmp_path / "spots.inc"
    subprocess.run([sys.executable, str(ROOT / "tools" / "channel_spots.py"), str(output)],
                   check=True)
    assert output.read_text() == (ROOT / "benches" / "channel_spots.inc").read_text()


def test_core_spots_is_current(tmp_path):
    output = tmp_path / "core_spots.inc"
    subprocess.run([sys.executable, str(ROOT / "tools" / "channel_spots.py"), "--dc",
                    str(output)], check=True)
    assert output.read_text() == (ROOT / "benches" / "core_spots.inc").read_text()


def test_channel_spots_cover_every_sum_vector():
    sys.path.insert(0, str(ROOT / "tools"))
    import channel_spots
    from measure.centroid import axis_sums, pixel_map

    columns, rows = set(), set()
    for lit in channel_spots.SPOTS:
        x, y = axis_sums(pixel_map(lit, 1.0))
        columns.add(tuple(round(value, 6) for value in x))
        rows.add(tuple(round(value, 6) for value in y))
    assert len(columns) == 9
    assert len(rows) == 9
