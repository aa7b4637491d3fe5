"""The logic command bench's handling of its testbenches."""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))

import logic  # noqa: E402


def test_a_missing_source_stops_the_bench(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.simulate("channel_tb", [str(tmp_path / "channel_model.sv")], [], str(tmp_path))


def test_a_testbench_that_does_not_compile_stops_the_bench(tmp_path):
    source = tmp_path / "broken_tb.sv"
    source.write_text("module broken_tb; initial begin $display(\"failures = 0\") end\n")
    with pytest.raises(logic.BenchError):
        logic.simulate("broken_tb", [str(source)], [], str(tmp_path))


def test_a_testbench_that_stops_with_an_error_stops_the_bench(tmp_path):
    source = tmp_path / "fatal_tb.sv"
    source.write_text("module fatal_tb; initial begin $display(\"failures = 0\"); "
                      "$fatal(1, \"model failed\"); end endmodule\n")
    with pytest.raises(logic.BenchError):
        logic.simulate("fatal_tb", [str(source)], [], str(tmp_path))


def test_the_log_is_echoed_without_its_counts(capsys):
    logic.echo("channel_tb: codes X 38 to 217\nfailures = 0\nchecked = 2077\n",
               ["failures", "checked"])
    printed = capsys.readouterr().out
    assert "codes X 38 to 217" in printed
    assert "failures" not in printed and "checked" not in printed
