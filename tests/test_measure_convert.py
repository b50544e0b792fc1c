"""Tests of the whole-circuit conversion figures."""
import math

import pytest

from measure import common, convert

STEP = 125e-12
STAGES = 4


def square_ring(start, count, span):
    """Stage signals whose crossings fall exactly every STEP after start, stage by stage."""
    crossings = [start + (index + 1) * STEP for index in range(count)]
    times = []
    for crossing in crossings:
        times += [crossing - 1e-12, crossing + 1e-12]
    times = [0.0] + times + [span]
    stages = []
    for stage in range(STAGES):
        mine = [time for index, time in enumerate(crossings) if index % STAGES == stage]
        values = []
        for time in times:
            flips = sum(1 for crossing in mine if crossing <= time)
            level = 0.3 if stage == 0 else -0.3
            values.append(level * (-1) ** flips)
        stages.append(values)
    return times, stages


def test_crossings_interpolated():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [-0.2, -0.1, 0.3, 0.4]
    assert convert.zero_crossings(times, values) == [pytest.approx(1.25)]


def test_crossings_need_hysteresis():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.2, -0.01, 0.02, -0.01, 0.2]
    assert convert.zero_crossings(times, values) == []


def test_ring_steps_known_count():
    times, stages = square_ring(1e-9, 40, 8e-9)
    assert convert.ring_steps(times, stages, 1e-9, 1e-9 + 10.5 * STEP) == 10
    assert convert.ring_steps(times, stages, 1e-9, 1e-9 + 9.5 * STEP) == 9
    assert convert.ring_steps(times, stages, 1e-9, 8e-9) == 40


def test_ring_steps_stop_before_start():
    times, stages = square_ring(1e-9, 8, 4e-9)
    with pytest.raises(common.MeasureError):
        convert.ring_steps(times, stages, 2e-9, 1e-9)


def test_read_code_bit_order():
    assert convert.read_code([1.8, 0, 0, 0, 0, 0, 0, 0, 0, 0], 1.8) == 1
    assert convert.read_code([0, 0, 0, 0, 0, 0, 0, 0, 0, 1.8], 1.8) == 512
    assert convert.read_code([1.8, 1.8, 0, 1.8, 0, 0, 0, 0, 0, 0], 1.8) == 11


def test_read_code_rejects_midlevel():
    with pytest.raises(common.MeasureError):
        convert.read_code([0.9] + [0] * 9, 1.8)


def write_run(folder, codes, intervals, steps_start, ivdd=-1e-3, extra="",
              idle=(-1.3e-3, 80e-9, 90e-9)):
    times, stages = square_ring(steps_start, 120, 20e-9)
    with open(folder / "convert_waves.txt", "w") as handle:
        for index, time in enumerate(times):
            row = [time] + [stage[index] for stage in stages]
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    lines = ["vdd = 1.8", f"ivdd = {ivdd}"]
    if idle is not None:
        lines += [f"iidle = {idle[0]}", f"idle_from = {idle[1]}", f"idle_to = {idle[2]}"]
    for window, (code, interval) in enumerate(zip(codes, intervals), 1):
        lines += [f"w{window}_t_en = {steps_start}",
                  f"w{window}_t_stop = {steps_start + interval}",
                  f"w{window}_interval = {interval}",
                  f"w{window}_nohit = 0", f"w{window}_ovf = 0"]
        lines += [f"w{window}_c{bit} = {1.8 if code >> bit & 1 else 0.0}" for bit in range(10)]
    (folder / "convert_figures.txt").write_text("\n".join(lines) + "\n" + extra)


def test_compute_known_error_and_power(tmp_path, capsys):
    write_run(tmp_path, [21], [20.5 * STEP], 1e-9, ivdd=-2e-3)
    convert.compute(str(tmp_path), 1)
    out = capsys.readouterr().out
    assert "code_error_lsb = 1\n" in out
    assert "active_power_mw = 3.6\n" in out


def test_compute_zero_error(tmp_path, capsys):
    write_run(tmp_path, [20], [20.5 * STEP], 1e-9)
    convert.compute(str(tmp_path), 1)
    assert "code_error_lsb = 0\n" in capsys.readouterr().out


def test_compute_missing_window(tmp_path):
    write_run(tmp_path, [20], [20.5 * STEP], 1e-9)
    with pytest.raises(common.MeasureError):
        convert.compute(str(tmp_path), 2)


def test_compute_garbled_waves(tmp_path):
    write_run(tmp_path, [20], [20.5 * STEP], 1e-9)
    (tmp_path / "convert_waves.txt").write_text("0 1 2\n")
    with pytest.raises(common.MeasureError):
        convert.compute(str(tmp_path), 1)


def test_compute_nonpositive_power(tmp_path):
    write_run(tmp_path, [20], [20.5 * STEP], 1e-9, ivdd=1e-3)
    with pytest.raises(common.MeasureError):
        convert.compute(str(tmp_path), 1)


def test_worst_window_either_order(tmp_path, capsys):
    for codes in ([23, 20], [20, 23]):
        write_run(tmp_path, codes, [20.5 * STEP, 20.5 * STEP], 1e-9)
        convert.compute(str(tmp_path), 2)
        out = capsys.readouterr().out
        assert "code_error_lsb = 3\n" in out
        assert "latency_offset_lsb = 3\n" in out


def test_idle_current_known_answer(tmp_path, capsys):
    write_run(tmp_path, [20, 20], [20.5 * STEP, 20.5 * STEP], 1e-9, ivdd=-2e-3)
    convert.compute(str(tmp_path), 2)
    out = capsys.readouterr().out
    assert "idle_current_ua = 1300\n" in out
    assert "active_power_mw = 3.6\n" in out


def test_idle_current_only_with_two_windows(tmp_path, capsys):
    write_run(tmp_path, [20], [20.5 * STEP], 1e-9, idle=None)
    convert.compute(str(tmp_path), 1)
    assert "idle_current_ua" not in capsys.readouterr().out


def test_idle_current_missing(tmp_path):
    write_run(tmp_path, [20, 20], [20.5 * STEP, 20.5 * STEP], 1e-9, idle=None)
    with pytest.raises(common.MeasureError):
        convert.compute(str(tmp_path), 2)


def test_idle_current_short_span(tmp_path):
    write_run(tmp_path, [20, 20], [20.5 * STEP, 20.5 * STEP], 1e-9, idle=(-1.3e-3, 80e-9, 83e-9))
    with pytest.raises(common.MeasureError):
        convert.compute(str(tmp_path), 2)


def test_idle_current_wrong_sign(tmp_path):
    write_run(tmp_path, [20, 20], [20.5 * STEP, 20.5 * STEP], 1e-9, idle=(1.3e-3, 80e-9, 90e-9))
    with pytest.raises(common.MeasureError):
        convert.compute(str(tmp_path), 2)
