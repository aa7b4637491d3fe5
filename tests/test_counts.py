"""Counts read from the Icarus testbenches' logs."""

from pathlib import Path

import pytest

from measure.counts import CountError, read_counts

CASES = Path(__file__).resolve().parent / "cases"


def test_counts_of_the_channel_log():
    text = (CASES / "logic_channel.log").read_text()
    assert read_counts(text, ["failures", "checked"]) == {"failures": 3, "checked": 2077}


def test_a_count_is_not_read_from_a_longer_name():
    text = "first_failures = 9\nfailures = 0\n"
    assert read_counts(text, ["failures"]) == {"failures": 0}


@pytest.mark.parametrize("text", [
    "checked = 2077\n",                     # failures never printed: the run stopped
    "failures = 0\nfailures = 2\n",         # printed twice
    "failures = -1\n",                      # negative
    "failures = 2.5\n",                     # not a count
    "failures = x\n",                       # unknown
    "failures =\n",                         # empty
    "",                                     # no log
])
def test_a_missing_or_garbled_count_fails(text):
    with pytest.raises(CountError):
        read_counts(text, ["failures"])
