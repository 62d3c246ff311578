import pytest

from dilinkscan import spice

DECK = """pwl source into a resistor
V1 a 0 PWL({points})
R1 a 0 1k
.tran 1p 40p
.control
set num_threads=1
run
wrdata out.txt v(a)
.endc
.end
"""


def test_clean_deck_runs_and_counts_its_cpu_time(tmp_path):
    spice.run(DECK.format(points="0 0 10p 0.7 30p 0.2"), tmp_path, "clean", outputs=["out.txt"])
    assert (tmp_path / "out.txt").stat().st_size > 0
    assert spice.CPU_SECONDS[str(tmp_path / "clean")] >= 0


def test_non_increasing_pwl_time_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="non-increasing"):
        spice.run(DECK.format(points="0 0 -5p 0.3 10p 0.7"), tmp_path, "backwards", outputs=["out.txt"])


def test_missing_output_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no output"):
        spice.run(DECK.format(points="0 0 10p 0.7"), tmp_path, "missing", outputs=["other.txt"])


def test_deck_error_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.run(DECK.format(points="0 0 10p 0.7").replace("R1 a 0 1k", "X1 a 0 nothing"), tmp_path, "broken")


def test_error_lines_are_fatal_and_an_error_count_is_not():
    assert spice.FATAL.search("Error: no such vector v(x)")
    assert spice.FATAL.search("error on line 12")
    assert not spice.FATAL.search("errors = 0")
    assert not spice.FATAL.search("mode_errors = 0")
