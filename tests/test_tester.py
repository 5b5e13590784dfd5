from dataclasses import replace

import pytest

from bench import tester
from bench.tester import EDGE, PERIOD, Frame, Program, WordError


def level(points, time):
    """The PWL waveform's level at time, linear between points."""
    for (start, low), (end, high) in zip(points, points[1:]):
        if start <= time <= end:
            return low if end == start else low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def rising_edges(points):
    return [start for (start, low), (end, high) in zip(points, points[1:]) if low == 0 and high == 1]


def sampled(program):
    """tdi read at the middle of each tck rise, eight bits a word."""
    edges = rising_edges(tester.tck(program))
    text = "".join(str(round(level(tester.tdi(program), edge + EDGE / 2))) for edge in edges)
    return [text[index:index + 8] for index in range(0, len(text), 8)]


def one_word(bits):
    return Program(500, (Frame(bits, 1000, reset=700, width=100),))


# Known word

def test_code_5_edges():
    program = one_word(tester.word(5))
    assert tester.word(5) == "01111101"
    assert rising_edges(tester.tck(program)) == [1000 + index * PERIOD for index in range(8)]
    assert tester.tck(program)[:5] == [(0, 0), (1000, 0), (1001, 1), (1050, 1), (1051, 0)]
    assert tester.tdi(program) == [(0, 0), (1050, 0), (1051, 1), (1550, 1), (1551, 0), (1650, 0), (1651, 1)]
    assert tester.trst(program) == [(0, 0), (500, 0), (501, 1), (700, 1), (701, 0), (800, 0), (801, 1)]


def test_tck_at_10_mhz():
    edges = rising_edges(tester.tck(one_word(tester.word(0))))
    assert {later - earlier for earlier, later in zip(edges, edges[1:])} == {100}


def test_tdi_stable_around_rising_edge():
    program = one_word(tester.word(2))
    points = tester.tdi(program)
    for edge, bit in zip(rising_edges(tester.tck(program)), tester.word(2)):
        window = range(edge - PERIOD // 2 + EDGE, edge + PERIOD // 2 + 1)
        assert {level(points, time) for time in window} == {int(bit)}


def test_msb_first():
    bits = tester.word(1)
    assert bits != bits[::-1]
    assert sampled(one_word(bits)) == [bits]


def test_lsb_first_caught(monkeypatch):
    honest = tester.tdi

    def swapped(program):
        frames = tuple(replace(frame, word=frame.word[::-1]) for frame in program.frames)
        return honest(replace(program, frames=frames))

    monkeypatch.setattr(tester, "tdi", swapped)
    assert sampled(one_word(tester.word(1))) != [tester.word(1)]


def test_one_ns_edges():
    programs = list(tester.BENCHES.values()) + [tester.select(code) for code in range(8)]
    for program in programs:
        for waveform in (tester.trst, tester.tck, tester.tdi):
            points = waveform(program)
            assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))
            steps = [later[0] - earlier[0] for earlier, later in zip(points, points[1:]) if earlier[1] != later[1]]
            assert steps and set(steps) == {1}


def test_select_rests_low():
    points = tester.tdi(tester.select(7))
    assert points[-2:] == [(5050, 1), (5051, 0)]


def test_select_pulses_reset_after_power_up():
    # released after power-up, then pulsed low, since a reset low from time zero is missed
    points = tester.trst(tester.select(4))
    assert points == [(0, 0), (3500, 0), (3501, 1), (4000, 1), (4001, 0), (4100, 0), (4101, 1)]


# Word lists

def test_bench_words():
    assert sampled(tester.TESTPIN) == ["01111000", "01111001", "01111010", "01111011", "01111100",
                                       "01111101", "01111111", "01111110", "01110100", "01011100"]
    assert sampled(tester.SENSECAL) == ["01111101", "01111111", "01111010", "01111011"]
    assert sampled(tester.CHAIN) == ["01111100", "01111110"]
    assert sampled(tester.TRIMREAD) == ["01110000", "01111101", "01111111", "01111000", "01111001",
                                        "01111010", "01111011", "01111100"]


def test_bench_times():
    assert rising_edges(tester.tck(tester.TESTPIN))[::8] == [20300 + 8000 * index for index in range(10)]
    assert rising_edges(tester.tck(tester.CHAIN))[::8] == [5750, 7250]
    assert rising_edges(tester.trst(tester.TESTPIN)) == [19000] + [20200 + 8000 * index for index in range(10)]
    assert rising_edges(tester.trst(tester.CHAIN)) == [5000, 5600, 7100]
    assert rising_edges(tester.tck(tester.TRIMREAD))[::8] == [20300 + 4000 * index for index in range(8)]
    assert rising_edges(tester.trst(tester.TRIMREAD)) == [19000] + [20200 + 4000 * index for index in range(8)]
    assert [frame.end() for frame in tester.TRIMREAD.frames] == [21051 + 4000 * index for index in range(8)]


def test_files_current():
    for bench, program in tester.BENCHES.items():
        with open(tester.path(bench)) as handle:
            assert handle.read() == tester.include(program), f"make words rewrites {tester.path(bench)}"


# Refused words and frames

@pytest.mark.parametrize("text", ["0111100", "011110000", "0111 100", "0111100x", "", 0b01111000])
def test_garbled_word(text):
    with pytest.raises(WordError):
        tester.bits(text)


@pytest.mark.parametrize("code", [8, -1, "3", 2.0, True, None])
def test_bad_code(code):
    with pytest.raises(WordError):
        tester.word(code)


def test_bad_header():
    with pytest.raises(WordError):
        tester.word(4, header="01111")


def test_garbled_frame():
    with pytest.raises(WordError):
        Frame("0111110", 1000)


def test_overlapping_frames():
    with pytest.raises(ValueError):
        Frame(tester.word(0), 1000, reset=900, width=60)
    with pytest.raises(ValueError):
        Program(500, (Frame(tester.word(0), 1000), Frame(tester.word(1), 1500)))
