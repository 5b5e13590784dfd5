import pytest

from bench import logic_run
from bench.deck import SimulationError

NAMES = ("failures", "checks")
GOOD = """STRAY word pair with lost edges: R 0 1 _1 1 1 0 0 0 0: sel 00000001 (at 13009506 ns)
cases = 12
failures = 3
checks = 480
/work/bench/tac_bench.sv:246: $finish called at 188052481000 (1ps)
"""


def test_good_output():
    assert logic_run.parse(GOOD, NAMES, ("checks",)) == {"failures": 3, "checks": 480}


def test_missing_figure_fails():
    with pytest.raises(SimulationError, match="0 lines 'failures = N'"):
        logic_run.parse(GOOD.replace("failures = 3\n", ""), NAMES)


def test_repeated_figure_fails():
    with pytest.raises(SimulationError, match="2 lines 'checks = N'"):
        logic_run.parse(GOOD.replace("cases = 12", "checks = 12"), NAMES)


@pytest.mark.parametrize("value", ["", "x", "3x", "1.5", "-1", "3 4", "nan"])
def test_garbled_number_fails(value):
    with pytest.raises(SimulationError, match="not a count"):
        logic_run.parse(GOOD.replace("failures = 3", f"failures = {value}"), NAMES)


@pytest.mark.parametrize("length", [0, GOOD.index("checks"), GOOD.index("checks") + 12, GOOD.index("/work")])
def test_truncated_output_fails(length):
    with pytest.raises(SimulationError):
        logic_run.parse(GOOD[:length], NAMES)


def test_finish_before_figures_fails():
    early = "the bench ran past 10 ns without finishing\nx.sv:3: $finish called at 10 (1ps)\n"
    with pytest.raises(SimulationError, match="did not reach its end"):
        logic_run.parse(early + "failures = 0\nchecks = 4\n", NAMES)


def test_nothing_checked_fails():
    with pytest.raises(SimulationError, match="checked nothing"):
        logic_run.parse(GOOD.replace("checks = 480", "checks = 0"), NAMES, ("checks",))


def test_failed_tool_raises(tmp_path):
    with pytest.raises(SimulationError, match="exited with 1"):
        logic_run.execute(["false"], str(tmp_path), "false.log")
    assert (tmp_path / "false.log").exists()
