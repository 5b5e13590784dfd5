import pytest

from bench import rulesparam_run
from bench.deck import SimulationError
from tests_common import parse_figures

# Figures as the deck prints them, each value distinct so that a name read into another shows
SPARAM_PRINT = {"s11_max_db": -8.36, "s21_min_db": 27.27, "s21_db": 28.53, "k_min": 3.519,
                "trim_d_code": 3.0, "trim_o_code": 2.0}


def meas_line(name, value):
    return f"{name:<20s}=  {value:.6e} at=  2.300000e+09"


def sparam_output(printed=SPARAM_PRINT):
    lines = [meas_line(name, value) for name, value in printed.items() if not name.startswith("trim")]
    lines += [f"{name} = {value:.10e}" for name, value in printed.items() if name.startswith("trim")]
    return "\n".join(lines) + "\n"


def test_good_sparam():
    values = rulesparam_run.parse_sparam(sparam_output(), 3, 2)
    assert values == pytest.approx({name: SPARAM_PRINT[name] for name in rulesparam_run.SPARAM})


def test_sparam_at_other_codes():
    with pytest.raises(SimulationError, match="simulated codes"):
        rulesparam_run.parse_sparam(sparam_output(), 2, 3)


@pytest.mark.parametrize("name", list(SPARAM_PRINT))
def test_sparam_missing_figure(name):
    printed = {key: value for key, value in SPARAM_PRINT.items() if key != name}
    with pytest.raises(SimulationError, match=name):
        rulesparam_run.parse_sparam(sparam_output(printed), 3, 2)


@pytest.mark.parametrize("garbled", ["-8.36x", "nan", "-", "inf"])
def test_sparam_garbled(garbled):
    text = sparam_output().replace("-8.360000e+00", garbled)
    assert garbled in text
    with pytest.raises(SimulationError, match="s11_max_db"):
        rulesparam_run.parse_sparam(text, 3, 2)


def test_sparam_truncated():
    text = sparam_output()
    with pytest.raises(SimulationError):
        rulesparam_run.parse_sparam(text[:text.index("k_min")], 3, 2)


@pytest.mark.parametrize("own, nominal, worst, read", [
    (-7.10, -7.74, -7.10, "own"),
    (-7.74, -7.10, -7.10, "nominal"),
    (-10.3, -9.8, -9.8, "nominal"),
    (-9.8, -10.3, -9.8, "own"),
])
def test_worst_s11_either_order(own, nominal, worst, read):
    assert rulesparam_run.worst_s11({"own": {"s11_max_db": own}, "nominal": {"s11_max_db": nominal}}) == (worst, read)


def test_bench_reads_twice_and_runs_each_readings_codes(monkeypatch, tmp_path, capsys):
    conditions = {"temp": 27.0, "vdd": 1.2, "vdd33": 3.3}
    read_at, runs = [], []

    def fake_reading(folder, at=None):
        read_at.append(at)
        return {"part": "read at the corner" if at is None else "read at 27 C"}

    def fake_codes(readings):
        return (1, 2) if readings["part"] == "read at the corner" else (4, 2)

    def fake_sparam(folder, driver_code, output_code):
        runs.append((driver_code, output_code))
        # the lower driver code detunes the match more
        return {"s11_max_db": -7.1 if driver_code == 1 else -8.97, "s21_min_db": 27.0,
                "s21_db": 28.0, "k_min": 3.2}

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(rulesparam_run, "nominal_conditions", lambda: conditions)
    monkeypatch.setattr(rulesparam_run, "reading", fake_reading)
    monkeypatch.setattr(rulesparam_run, "codes", fake_codes)
    monkeypatch.setattr(rulesparam_run, "sparam", fake_sparam)
    rulesparam_run.main()
    figures = parse_figures("\n".join(line for line in capsys.readouterr().out.splitlines()
                                      if not line.startswith("#")))
    assert read_at == [None, conditions]
    assert runs == [(1, 2), (4, 2)]
    assert (figures["own_trim_d_code"], figures["nominal_trim_d_code"]) == (1, 4)
    assert figures["own_s11_max_db"] == -7.1 and figures["nominal_s11_max_db"] == -8.97
    assert figures["s11_max_db"] == -7.1
