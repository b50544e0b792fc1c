"""Tests of the sequence-bench measurement."""
import pytest

from measure import common, sequence

SUPPLY = 1.8
STEP = 0.1e-9
STOP = 300e-9
DET_RISES = [22, 62, 82.15, 110.15, 142, 156, 202, 242]
WIN = [(20, 32.3), (60, 82.1), (110, 115.35), (140, 148.1), (152, 160), (200, 212), (240, 249.7)]
RESULTS = [(32.3, 82), (82.1, 160), (115.35, 41), (148.1, 48), (249.7, 61)]


def pulse_train(times, spans):
    return [SUPPLY if any(start <= time < stop for start, stop in spans) else 0.0 for time in times]


def waves(results=RESULTS, gap_spans=((165, 205),), en_spans=((22.3, 33.5),), codes=None):
    times = [index * STEP for index in range(int(STOP / STEP))]
    nanoseconds = [time * 1e9 for time in times]
    table = {"time": times}
    table["v(win)"] = pulse_train(nanoseconds, WIN)
    table["v(det)"] = pulse_train(nanoseconds, [(rise, rise + 2) for rise in DET_RISES])
    table["v(rst)"] = pulse_train(nanoseconds, [(0, 206), (216, 400)])
    table["v(xdut.en)"] = pulse_train(nanoseconds, en_spans)
    valid = [(stop + 24, stop + 32) for stop, _ in results]
    table["v(valid)"] = pulse_train(nanoseconds, valid)
    for flag in sequence.FLAGS:
        table[f"v({flag})"] = [0.0] * len(times)
    table["v(gap)"] = pulse_train(nanoseconds, gap_spans)
    held = []
    for index, (stop, code) in enumerate(results):
        end = results[index + 1][0] + 24 if index + 1 < len(results) else 400
        held.append((stop + 24, end, code))
    for bit in range(sequence.BITS):
        table[f"v(c{bit})"] = [SUPPLY if any(start <= time < end and code >> bit & 1
                                             for start, end, code in held) else 0.0
                               for time in nanoseconds]
    return table


def test_every_case_right():
    problems, results = sequence.check(waves(), SUPPLY)
    assert problems == []
    assert results == 5


def test_wrong_code_counted():
    wrong = list(RESULTS)
    wrong[2] = (115.35, 44)
    problems, _ = sequence.check(waves(results=wrong), SUPPLY)
    assert [name for name, _ in problems] == ["DET 150 ps after WIN rises"]


def test_missing_and_extra_results():
    problems, results = sequence.check(waves(results=RESULTS[:3]), SUPPLY)
    assert results == 3
    assert len(problems) == 2
    extra = RESULTS + [(270, 5)]
    problems, _ = sequence.check(waves(results=extra), SUPPLY)
    assert [name for name, _ in problems] == ["extra result"]


def test_unflagged_gap_and_stuck_enable():
    problems, _ = sequence.check(waves(gap_spans=()), SUPPLY)
    assert [name for name, _ in problems] == ["ignored window"]
    problems, _ = sequence.check(waves(en_spans=((0, 33.5),)), SUPPLY)
    assert [name for name, _ in problems] == ["power-on clear"]
    problems, _ = sequence.check(waves(en_spans=((22.3, 33.5), (202.3, 218))), SUPPLY)
    assert [name for name, _ in problems] == ["RST_N"]


def test_missing_edges_fail():
    table = waves()
    table["v(det)"] = [0.0] * len(table["time"])
    with pytest.raises(common.MeasureError):
        sequence.check(table, SUPPLY)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "sequence_waves.txt").write_text("time v(win)\n0 0\n1 1\n")
    with pytest.raises(common.MeasureError):
        sequence.compute(str(tmp_path))
