import os
import re

import pytest

from bench import tester, trim_rule, trimread_run
from bench.deck import SimulationError
from tests_common import parse_figures

# Figures as ngspice prints them, each value distinct so that a name read into another shows
READING_MEAS = {
    "tp_zero": 6.6e-07, "tp_vss": 2.35e-03, "tp_cal": 3.44e-02, "tp_vg1": 0.5165,
    "tp_vg2": 1.1954, "tp_vs1": 0.8981, "tp_vs2": 0.9228, "tp_vcas": 2.8259,
    "node_vcal": 3.21e-02, "node_vg1": 0.5164, "node_vg2": 1.1953, "node_vs1": 0.8982,
    "node_vs2": 0.9229, "node_vcasdc": 2.8258,
}
READING_PRINT = {
    "cal_r_ohm": 1069.6, "i_drv_inferred_ma": 4.198, "i_drv_actual_ma": 4.154,
    "i_out_inferred_ma": 21.57, "i_out_actual_ma": 21.43, "err_drv_pct": 1.062,
    "err_out_pct": 0.6473, "trim_d_code": 6.0, "trim_o_code": 8.0,
}
QUIESCENT_PRINT = {
    "driver_ma": 4.16, "output_ma": 21.44, "vdd12_mw": 9.2, "vdd33_mw": 77.6, "pdc_mw": 86.8,
    "trim_d_code": 14.0, "trim_o_code": 8.0,
}


def meas_line(name, value):
    return f"{name:<20s}=  {value:.6e} from=  2.300000e-05 to=  2.350000e-05"


def print_line(name, value):
    return f"{name} = {value:.10e}"


def reading_output(meas=READING_MEAS, printed=READING_PRINT):
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", ""]
    lines += [meas_line(name, value) for name, value in meas.items()]
    lines += [print_line(name, value) for name, value in printed.items()]
    return "\n".join(lines) + "\n"


def quiescent_output(printed=QUIESCENT_PRINT):
    return "\n".join(print_line(name, value) for name, value in printed.items()) + "\n"


# Readings

def test_good_reading():
    values = trimread_run.parse_reading(reading_output())
    for name, value in {**READING_MEAS, **READING_PRINT}.items():
        assert values[name] == pytest.approx(value, rel=1e-6), name
    assert (values["trim_d_code"], values["trim_o_code"]) == (6, 8)
    assert all(type(values[name]) is int for name in trimread_run.CODES)


@pytest.mark.parametrize("name", list(READING_MEAS) + list(READING_PRINT))
def test_missing_figure(name):
    text = "\n".join(line for line in reading_output().splitlines() if not line.lstrip().startswith(name + " "))
    assert text != reading_output().rstrip("\n")
    with pytest.raises(SimulationError, match=name):
        trimread_run.parse_reading(text)


@pytest.mark.parametrize("garbled", ["8.98e-01x", "8.98.1", "nan", "inf", "-", "e-01"])
def test_garbled_number(garbled):
    text = reading_output().replace("tp_vs1              =  8.981000e-01", f"tp_vs1 = {garbled}")
    assert garbled in text
    with pytest.raises(SimulationError, match="tp_vs1"):
        trimread_run.parse_reading(text)


def test_truncated_output():
    text = reading_output()
    with pytest.raises(SimulationError):
        trimread_run.parse_reading(text[:text.index("tp_vcas") + 12])


def test_figure_printed_twice():
    text = reading_output() + print_line("cal_r_ohm", 2000.0) + "\n"
    with pytest.raises(SimulationError, match="cal_r_ohm"):
        trimread_run.parse_reading(text)


@pytest.mark.parametrize("value", [14.5, 16.0, -1.0])
def test_bad_code(value):
    with pytest.raises(SimulationError, match="trim_o_code"):
        trimread_run.parse_reading(reading_output(printed={**READING_PRINT, "trim_o_code": value}))


@pytest.fixture
def rule(monkeypatch):
    # a driver rule of one reading: code 3 at tp_vg2 = 1.1954, two codes more for each 0.1 V
    driver = {"intercept": 3 - 20 * 1.1954, "slopes": {"vg2": 20.0}}
    monkeypatch.setattr(trim_rule, "load", lambda: driver)
    monkeypatch.setattr(trimread_run, "nominal_codes", lambda: (6, 8))


def test_codes_follow_the_rule(rule):
    values = trimread_run.parse_reading(reading_output())
    assert trimread_run.codes(values) == (3, 8)
    # an output stage 7% over the target's current and a higher vg2
    other = trimread_run.parse_reading(reading_output(
        meas={**READING_MEAS, "tp_vg2": 1.3954},
        printed={**READING_PRINT, "i_out_inferred_ma": 21.57 * 45 / 42}))
    assert trimread_run.codes(other) == (7, 11)


def test_codes_need_the_nominal_read_codes(rule):
    values = trimread_run.parse_reading(reading_output(printed={**READING_PRINT, "trim_d_code": 8.0}))
    with pytest.raises(SimulationError, match="nominal"):
        trimread_run.codes(values)


# DC run

def test_good_quiescent():
    values = trimread_run.parse_quiescent(quiescent_output(), 14, 8)
    assert values == pytest.approx({name: QUIESCENT_PRINT[name] for name in trimread_run.QUIESCENT})


def test_quiescent_at_other_codes():
    with pytest.raises(SimulationError, match="simulated codes"):
        trimread_run.parse_quiescent(quiescent_output(), 8, 14)


@pytest.mark.parametrize("name", trimread_run.QUIESCENT)
def test_quiescent_sign(name):
    with pytest.raises(SimulationError, match=name):
        trimread_run.parse_quiescent(quiescent_output({**QUIESCENT_PRINT, name: -QUIESCENT_PRINT[name]}), 14, 8)


@pytest.mark.parametrize("name", list(QUIESCENT_PRINT))
def test_quiescent_missing(name):
    printed = {key: value for key, value in QUIESCENT_PRINT.items() if key != name}
    with pytest.raises(SimulationError, match=name):
        trimread_run.parse_quiescent(quiescent_output(printed), 14, 8)


# The bench end to end, ngspice replaced by the outputs above

def test_bench_runs_dc_at_picked_codes(rule, monkeypatch, tmp_path, capsys):
    decks = {}

    def fake_run(name, text, folder=None):
        decks[name] = text
        if name == "trimread":
            return reading_output(printed={**READING_PRINT, "i_out_inferred_ma": 21.57 * 45 / 42})
        return quiescent_output({**QUIESCENT_PRINT, "trim_d_code": 3.0, "trim_o_code": 11.0})

    def fake_compose(bench, params=None, schematic=False):
        with open(bench) as handle:
            body = handle.read()
        return body + "".join(f".param {key}={value}\n" for key, value in (params or {}).items())

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(trimread_run, "run", fake_run)
    monkeypatch.setattr(trimread_run, "compose", fake_compose)
    trimread_run.main()
    figures = parse_figures("\n".join(line for line in capsys.readouterr().out.splitlines()
                                      if not line.startswith("#")))
    assert decks["quiescent"].endswith(".param trim_d_code=3\n.param trim_o_code=11\n")
    assert (figures["trim_d_code"], figures["trim_o_code"]) == (3, 11)
    assert (figures["read_d_code"], figures["read_o_code"]) == (6, 8)
    assert figures["tp_cal"] == pytest.approx(READING_MEAS["tp_cal"], rel=1e-6)
    assert figures["dc_output_ma"] == pytest.approx(QUIESCENT_PRINT["output_ma"])
    assert figures["dc_pdc_mw"] == pytest.approx(QUIESCENT_PRINT["pdc_mw"])


# The deck's windows against the tester's words

DECK = os.path.join(os.path.dirname(trimread_run.BENCH), "trimread.sp")
CHANNELS = {"tp_zero": None, "tp_vss": 5, "tp_cal": 7, "tp_vg1": 0, "tp_vg2": 1, "tp_vs1": 2,
            "tp_vs2": 3, "tp_vcas": 4}
NODES = {"node_vcal": "tp_cal", "node_vg1": "tp_vg1", "node_vg2": "tp_vg2", "node_vs1": "tp_vs1",
         "node_vs2": "tp_vs2", "node_vcasdc": "tp_vcas", "idrv": "tp_vs1", "iout": "tp_vs2"}
# the longest settling to 0.1 mV measured after a frame (vcas, ss_hot), in ns
SETTLE = 1660


def microseconds(text):
    assert text.endswith("u"), text
    return float(text[:-1])


def windows():
    with open(DECK) as handle:
        deck = handle.read()
    found = re.findall(r"^meas tran (\w+) avg \S+ from=(\S+) to=(\S+)$", deck, re.MULTILINE)
    return {name: (microseconds(start) * 1000, microseconds(stop) * 1000) for name, start, stop in found}


def forced():
    """The tester's current as (ns, level) points, 1 while it forces."""
    with open(DECK) as handle:
        source = re.search(r"^itester 0 tp pwl\((.*)\)$", handle.read(), re.MULTILINE).group(1).split()
    return [(microseconds(time) * 1000, 0 if level == "0" else 1 if level == "{iforce}" else None)
            for time, level in zip(source[::2], source[1::2])]


def test_words_in_reading_order():
    codes = [frame.word for frame in tester.TRIMREAD.frames]
    assert codes[0][4] == "0"
    assert codes[1:] == [tester.word(code) for code in (5, 7, 0, 1, 2, 3, 4)]


def test_each_reading_after_its_frame():
    frames = tester.TRIMREAD.frames
    found = windows()
    assert list(found)[:len(CHANNELS)] == list(CHANNELS)
    for (name, code), frame, following in zip(CHANNELS.items(), frames, frames[1:] + (None,)):
        start, stop = found[name]
        assert code is None or frame.word == tester.word(code)
        assert start >= frame.end() + SETTLE, name
        assert stop > start
        if following is not None:
            assert stop < following.start(), name


def test_true_figures_where_read():
    found = windows()
    for name, reading in NODES.items():
        assert found[name] == found[reading], name


def forcing(points):
    """Each spell of forced current: where it leaves zero, where it is full, where it is back at zero."""
    spells, rise = [], None
    for (time, level), (later, next_level) in zip(points, points[1:]):
        if level == 0 and next_level:
            rise = (time, later)
        if level and next_level == 0:
            spells.append((rise[0], rise[1], time, later))
    return spells


def test_current_forced_only_on_codes_5_and_7():
    points = forced()
    assert None not in [level for _, level in points]
    assert [time for time, _ in points] == sorted(time for time, _ in points)
    assert points[0][1] == 0 and points[-1][1] == 0
    found, frames = windows(), tester.TRIMREAD.frames
    spells = forcing(points)
    assert len(spells) == 2
    for (leaves, full, last, back), name, frame, following in zip(spells, ("tp_vss", "tp_cal"), frames[1:], frames[2:]):
        assert frame.end() < leaves and back < following.start(), name
        assert full <= found[name][0] and found[name][1] <= last, name
    for name in ("tp_zero", "tp_vg1", "tp_vg2", "tp_vs1", "tp_vs2", "tp_vcas"):
        assert all(back <= found[name][0] or leaves >= found[name][1] for leaves, _, _, back in spells), name


def test_run_ends_after_last_reading():
    with open(DECK) as handle:
        stop = re.search(r"^tran \S+ (\S+)", handle.read(), re.MULTILINE).group(1)
    assert microseconds(stop) * 1000 >= max(stop for _, stop in windows().values())
