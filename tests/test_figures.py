"""Figures read from ngspice logs."""

import pytest

from measure.figures import FigureError, figures, needed


def test_figures_known_answer():
    text = "note\nanalog_uw = 71.9\n  ref_uw=-5.2e-2 \nlevel  =  1.0 at=  2e-06\n"
    assert figures(text) == {"analog_uw": 71.9, "ref_uw": -0.052}


def test_needed_keeps_the_order_asked():
    found = {"a": 1.0, "b": -2.0}
    assert needed(found, ["b", "a"], "test") == [-2.0, 1.0]
    assert needed(found, ["a", "b"], "test") == [1.0, -2.0]


def test_needed_names_what_is_missing():
    with pytest.raises(FigureError, match="slow run printed no b"):
        needed({"a": 1.0}, ["a", "b"], "slow")


def test_needed_raises_the_error_given():
    class BenchError(Exception):
        pass

    with pytest.raises(BenchError):
        needed({}, ["a"], "model", BenchError)


def test_garbled_figure_is_not_read():
    assert figures("fast_uw = 7x.3\nslow_uw = nan\n") == {}
