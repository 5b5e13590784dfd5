import os
import stat

import pytest

from bench import deck

FAKE = """#!/bin/sh
# stands in for ngspice: FAKE_MODE picks what it does
case "$FAKE_MODE" in
  hang) exec sleep 30 ;;
  hang_once) if [ -e hung ]; then echo "x = 1"; exit 0; fi; touch hung; exec sleep 30 ;;
  error) echo "Error: no such vector"; exit 0 ;;
  *) echo "x = 1.5"; exit 0 ;;
esac
"""


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    binary = tmp_path / "bin"
    binary.mkdir()
    path = binary / "ngspice"
    path.write_text(FAKE)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{binary}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    fast = deck.simulate

    def quick(deck_path, folder, poll=0.05, stalled=6, timeout=20):
        return fast(deck_path, folder, poll, stalled, timeout)

    monkeypatch.setattr(deck, "simulate", quick)
    return tmp_path


def test_clean_run(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "ok")
    output = deck.run("one", "* title\n.end\n", str(fake_ngspice / "run"))
    assert deck.figure(output, "x") == 1.5


def test_hang_is_started_again(fake_ngspice, monkeypatch, capsys):
    monkeypatch.setenv("FAKE_MODE", "hang_once")
    output = deck.run("one", "* title\n.end\n", str(fake_ngspice / "run"))
    assert deck.figure(output, "x") == 1.0
    assert "hung" in capsys.readouterr().err


def test_second_hang_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "hang")
    with pytest.raises(deck.SimulationError, match="hung twice"):
        deck.run("one", "* title\n.end\n", str(fake_ngspice / "run"))


def test_error_line_fails(fake_ngspice, monkeypatch):
    monkeypatch.setenv("FAKE_MODE", "error")
    with pytest.raises(deck.SimulationError, match="no such vector"):
        deck.run("one", "* title\n.end\n", str(fake_ngspice / "run"))


def test_missing_figure_fails():
    with pytest.raises(deck.SimulationError, match="no line 'gain_db = number'"):
        deck.figure("gain = 3\n", "gain_db")


def test_cosim_file_is_linked(tmp_path):
    compiled = tmp_path / "build" / "tac.vvp"
    compiled.parent.mkdir()
    compiled.write_text("vvp")
    folder = tmp_path / "run"
    folder.mkdir()
    text = deck.local_cosim(f'.model a d_cosim simulation="ivlng" sim_args=["{compiled}"]\n', str(folder))
    assert 'sim_args=["./tac.vvp"]' in text
    assert os.path.realpath(folder / "tac.vvp") == str(compiled)


def test_missing_cosim_file_fails(tmp_path):
    with pytest.raises(deck.SimulationError, match="make tac"):
        deck.local_cosim(f'sim_args=["{tmp_path}/build/tac.vvp"]\n', str(tmp_path))


def test_command_exits_on_failure(capsys):
    def broken():
        raise deck.SimulationError("ngspice failed")

    with pytest.raises(SystemExit) as stop:
        deck.command("bench", broken)
    assert stop.value.code == 1
    assert "bench: ngspice failed" in capsys.readouterr().err


def test_corner_supplies_win(tmp_path, monkeypatch):
    bench = signoff_files(tmp_path, monkeypatch, ".lib models.lib mos_ss\n.param vdd=1.08\n.param vdd33=3.0\n",
                          ".subckt cell a b\n.ends\n",
                          "* bench\n.param vdd=1.2 vdd33=3.3\nV1 a 0 {vdd33}\n.control\nrun\n.endc\n.end\n")
    text = deck.compose(bench, {"code": 6})
    control = text.index(".control")
    assert text.rindex(".param vdd=1.08", 0, control) > text.index(".param vdd=1.2 vdd33=3.3")
    assert text.rindex(".param vdd33=3.0", 0, control) > text.index(".param vdd=1.2 vdd33=3.3")
    assert text.rindex(".param code=6", 0, control) > text.rindex(".param vdd33=3.0", 0, control)


def signoff_files(tmp_path, monkeypatch, header, netlist, bench):
    """The corner's header and the netlist as signoff sets them, and a bench; the bench's path."""
    paths = {name: tmp_path / name for name in ("header.spice", "netlist.spice", "bench.sp")}
    for path, text in zip(paths.values(), (header, netlist, bench)):
        path.write_text(text)
    monkeypatch.setenv("SIGNOFF_HEADER", str(paths["header.spice"]))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(paths["netlist.spice"]))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return str(paths["bench.sp"])


def views(tmp_path, monkeypatch):
    return signoff_files(tmp_path, monkeypatch, ".lib models.lib mos_tt\n.param vdd=1.2\n",
                         ".subckt core a b\nX0 a b extracted\n.ends\n",
                         "* bench\n.subckt core a b\nX0 a b drawn\n.ends\nXdut a b core\n.control\nrun\n.endc\n.end\n")


def test_extracted_view_replaces_the_bench_cell(tmp_path, monkeypatch):
    text = deck.compose(views(tmp_path, monkeypatch))
    assert "X0 a b extracted" in text and "X0 a b drawn" not in text
    assert "cparasitic" not in text


def test_schematic_view_keeps_the_bench_cell_and_adds_loads(tmp_path, monkeypatch):
    text = deck.compose(views(tmp_path, monkeypatch), schematic=True)
    assert "X0 a b drawn" in text and "extracted" not in text
    loads = text.index("cparasitic")
    assert text.index("Xdut a b core") < loads < text.index(".control")


def corner_files(tmp_path, monkeypatch, header):
    return signoff_files(tmp_path, monkeypatch, header, ".subckt cell a b\n.ends\n",
                         "* bench\nV1 a 0 {vdd33}\n.control\nrun\n.endc\n.end\n")


def test_temperature_in_place_of_the_corners(tmp_path, monkeypatch):
    bench = corner_files(tmp_path, monkeypatch, ".lib models.lib mos_ff\n.temp -40\n.param vdd=1.32\n.param vdd33=3.6\n")
    text = deck.compose(bench, {"vdd": 1.2, "vdd33": 3.3}, temp=27.0)
    assert ".temp 27\n" in text and ".temp -40" not in text
    assert "mos_ff" in text
    control = text.index(".control")
    assert text.rindex(".param vdd33=3.3", 0, control) > text.rindex(".param vdd33=3.6", 0, control)
    assert text.rindex(".param vdd=1.2", 0, control) > text.rindex(".param vdd=1.32", 0, control)
    # without a temperature the corner's stays
    assert ".temp -40\n" in deck.compose(bench)


@pytest.mark.parametrize("header_text", [".param vdd=1.2\n", ".temp 85\n.param vdd=1.2\n.temp 27\n"])
def test_temperature_needs_one_temp_line(tmp_path, monkeypatch, header_text):
    bench = corner_files(tmp_path, monkeypatch, header_text)
    with pytest.raises(deck.SimulationError, match=".temp"):
        deck.compose(bench, temp=27.0)


def test_nominal_conditions_from_the_typical_corner(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "ss_hot"\nvdd = 1.08\ntemp = 85\nparams = {vdd33 = 3.0}\n\n'
                      '[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\nparams = {vdd33 = 3.3}\n')
    assert deck.nominal_conditions(str(limits)) == {"temp": 27.0, "vdd": 1.2, "vdd33": 3.3}
    # the project's own limits
    assert deck.nominal_conditions() == {"temp": 27.0, "vdd": 1.2, "vdd33": 3.3}


@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "ss_hot"\nvdd = 1.08\ntemp = 85\n',
    '[[corner]]\nname = "tt"\nvdd = 1.2\n',
    '[[corner]]\nname = "tt"\nvdd = "1.2"\ntemp = 27\n',
    '[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n[[corner]]\nname = "tt"\nvdd = 1.2\ntemp = 27\n',
    '[[corner]\nname = "tt"\n',
])
def test_nominal_conditions_refuse_a_bad_file(tmp_path, text):
    limits = tmp_path / "limits.toml"
    limits.write_text(text)
    with pytest.raises(deck.SimulationError):
        deck.nominal_conditions(str(limits))
    with pytest.raises(deck.SimulationError):
        deck.nominal_conditions(str(tmp_path / "missing.toml"))
