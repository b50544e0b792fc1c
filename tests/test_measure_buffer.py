"""Vc buffer measurement tests"""
import cmath
import math

import pytest

from measure import buffer
from measure.common import MeasureError


def figures(capsys, compute, folder):
    progress = capsys.readouterr().out
    compute(str(folder))
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, _, value = line.partition("=")
        printed[name.strip()] = float(value)
    print(progress, end="")
    return printed


def two_pole(gain, pole1, pole2):
    def loop(frequency):
        s = 2j * math.pi * frequency
        return gain / ((1 + s / (2 * math.pi * pole1)) * (1 + s / (2 * math.pi * pole2)))
    return loop


def exact_margin(gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_pole(gain, pole1, pole2)(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def write_loop(folder, index, level, loop):
    frequencies = [10 ** (2 + step / 40) for step in range(0, 40 * 7 + 1)]
    with open(folder / f"loop_{index}.txt", "w") as handle:
        for frequency in frequencies:
            gain = loop(frequency)
            response = gain / (1 + gain)
            handle.write(f"{frequency:.10e} {response.real:.12e} {response.imag:.12e}\n")
    (folder / f"level_{index}.txt").write_text(f"{level}\n")


def write_loops(folder, second_poles, gain=1e4, pole1=1e3):
    (folder / "supply.txt").write_text("1.8\n")
    count = len(second_poles)
    for index, pole2 in enumerate(second_poles):
        level = 0.15 + index * 1.5 / (count - 1)
        write_loop(folder, index, level, two_pole(gain, pole1, pole2))


# loop gain from the closed-loop response
def test_loop_recovers_two_pole_margin(tmp_path, capsys):
    print("checking phase margin of a known two-pole loop")
    write_loops(tmp_path, [2e7] * 7)
    unity, margin = exact_margin(1e4, 1e3, 2e7)
    printed = figures(capsys, buffer.compute_loop, tmp_path)
    assert printed["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert printed["unity_gain_mhz"] == pytest.approx(unity / 1e6, rel=0.02)
    assert printed["loop_gain_min_db"] == pytest.approx(80, abs=0.1)
    assert printed["bandwidth_spread_pct"] == pytest.approx(0, abs=0.1)


def test_loop_margin_near_45_degrees(tmp_path, capsys):
    print("checking a loop whose second pole sits at the crossover")
    write_loops(tmp_path, [1e7] * 7)
    _, margin = exact_margin(1e4, 1e3, 1e7)
    assert 40 < margin < 55
    assert figures(capsys, buffer.compute_loop, tmp_path)["phase_margin_deg"] == pytest.approx(margin, abs=0.3)


@pytest.mark.parametrize("worst_index", [0, 6])
def test_loop_reports_worst_point(tmp_path, capsys, worst_index):
    print(f"checking that the worst point is taken at index {worst_index}")
    poles = [5e7] * 7
    poles[worst_index] = 8e6
    write_loops(tmp_path, poles)
    _, margin = exact_margin(1e4, 1e3, 8e6)
    printed = figures(capsys, buffer.compute_loop, tmp_path)
    assert printed["phase_margin_deg"] == pytest.approx(margin, abs=0.3)
    assert printed["worst_vcin_v"] == pytest.approx(0.15 + worst_index * 0.25)


@pytest.mark.parametrize("order", [(1.0, 1.3), (1.3, 1.0)])
def test_loop_bandwidth_spread(tmp_path, capsys, order):
    print(f"checking the bandwidth spread for gains {order}")
    (tmp_path / "supply.txt").write_text("1.8\n")
    for index in range(7):
        scale = order[0] if index < 4 else order[1]
        write_loop(tmp_path, index, 0.15 + index * 0.25, two_pole(1e4 * scale, 1e3, 1e8))
    assert figures(capsys, buffer.compute_loop, tmp_path)["bandwidth_spread_pct"] == pytest.approx(30, abs=0.5)


def test_loop_needs_seven_points(tmp_path):
    print("checking that six points are refused")
    write_loops(tmp_path, [2e7] * 6)
    with pytest.raises(MeasureError):
        buffer.compute_loop(str(tmp_path))


def test_loop_missing_level(tmp_path):
    print("checking that a missing VCIN level fails")
    write_loops(tmp_path, [2e7] * 7)
    (tmp_path / "level_3.txt").unlink()
    with pytest.raises(MeasureError):
        buffer.compute_loop(str(tmp_path))


def test_loop_garbled_table(tmp_path):
    print("checking that a garbled loop table fails")
    write_loops(tmp_path, [2e7] * 7)
    with open(tmp_path / "loop_2.txt", "a") as handle:
        handle.write("1e9 nonsense 0\n")
    with pytest.raises(MeasureError):
        buffer.compute_loop(str(tmp_path))


def test_loop_without_crossing(tmp_path):
    print("checking that a loop that never reaches unity fails")
    write_loops(tmp_path, [2e7] * 7, gain=1e12, pole1=1e3)
    with pytest.raises(MeasureError):
        buffer.compute_loop(str(tmp_path))


def test_loop_range_too_narrow(tmp_path):
    print("checking that points short of the VCIN range fail")
    write_loops(tmp_path, [2e7] * 7)
    (tmp_path / "supply.txt").write_text("1.98\n")
    with pytest.raises(MeasureError):
        buffer.compute_loop(str(tmp_path))


# tracking sweep
def write_track(folder, error_of, supply=1.8, low=0.15, high=None, gm_of=lambda vcin: 1e-4):
    high = supply - 0.15 if high is None else high
    with open(folder / "track.txt", "w") as handle:
        for step in range(301):
            vcin = low + step * (high - low) / 300
            share = 1 / (1 + math.exp(-(vcin - 0.7) / 0.03))
            ptail = 8e-6 * (1 - share)
            ntail = 6e-6 * share
            current = 120e-6 + 20e-6 * share
            handle.write(f"{step * 0.5e-6:.6e} {vcin:.6e} {error_of(vcin):.6e} "
                         f"{ptail:.6e} {ntail:.6e} {current:.6e} {supply:.6e} {gm_of(vcin):.6e}\n")


def test_track_known_error(tmp_path, capsys):
    print("checking tracking figures of a known error line")
    write_track(tmp_path, lambda vcin: 1e-3 + 2e-3 * (vcin - 0.15))
    printed = figures(capsys, buffer.compute_track, tmp_path)
    assert printed["error_max_mv"] == pytest.approx(4.0, rel=1e-3)
    assert printed["offset_mv"] == pytest.approx(2.5, rel=1e-2)
    assert printed["gain_error_mv"] == pytest.approx(3.0, rel=1e-3)
    assert printed["p_tail_ua"] == pytest.approx(8.0, rel=1e-2)
    assert printed["n_tail_ua"] == pytest.approx(6.0, rel=1e-2)
    assert printed["overlap_vcin_v"] == pytest.approx(0.708, abs=0.01)
    assert printed["quiescent_ua"] == pytest.approx(140, rel=1e-2)
    assert printed["power_mw"] == pytest.approx(0.252, rel=1e-2)
    assert printed["gm_spread_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("low_end", [True, False])
def test_track_gm_spread(tmp_path, capsys, low_end):
    print(f"checking the input gm spread with the peak {'low' if low_end else 'high'} in the range")
    peak = 0.3 if low_end else 1.5
    write_track(tmp_path, lambda vcin: 0.0, gm_of=lambda vcin: 1.2e-4 if abs(vcin - peak) < 0.01 else 1e-4)
    assert figures(capsys, buffer.compute_track, tmp_path)["gm_spread_pct"] == pytest.approx(20, abs=0.01)


def test_track_dead_gm(tmp_path):
    print("checking that a zero input gm fails")
    write_track(tmp_path, lambda vcin: 0.0, gm_of=lambda vcin: 0.0 if vcin > 1.6 else 1e-4)
    with pytest.raises(MeasureError):
        buffer.compute_track(str(tmp_path))


@pytest.mark.parametrize("sign", [1, -1])
def test_track_takes_largest_magnitude(tmp_path, capsys, sign):
    print(f"checking the worst error with sign {sign}")
    write_track(tmp_path, lambda vcin: sign * (5e-3 if abs(vcin - 1.2) < 0.01 else 1e-3))
    assert figures(capsys, buffer.compute_track, tmp_path)["error_max_mv"] == pytest.approx(5.0)


def test_track_short_sweep(tmp_path):
    print("checking that a sweep short of the range fails")
    write_track(tmp_path, lambda vcin: 0.0, high=1.2)
    with pytest.raises(MeasureError):
        buffer.compute_track(str(tmp_path))


def test_track_missing_file(tmp_path):
    print("checking that a missing sweep fails")
    with pytest.raises(MeasureError):
        buffer.compute_track(str(tmp_path))


def test_track_garbled_row(tmp_path):
    print("checking that a short row fails")
    write_track(tmp_path, lambda vcin: 0.0)
    with open(tmp_path / "track.txt", "a") as handle:
        handle.write("1 2 3\n")
    with pytest.raises(MeasureError):
        buffer.compute_track(str(tmp_path))


# bias start-up
def write_bias(folder, bias_of, supply=1.8, end=40e-6):
    with open(folder / "bias.txt", "w") as handle:
        for step in range(int(end / 20e-9) + 1):
            time = step * 20e-9
            level = supply * min(time / 10e-6, 1.0)
            handle.write(f"{time:.6e} {level:.6e} {bias_of(time):.6e}\n")


def test_bias_known_settling(tmp_path, capsys):
    print("checking a bias that settles 3 us after the supply reaches 90%")
    # 5e-6 * (1 - exp(-(t - t0)/tau)) enters the 5% band at t0 + tau * ln(20)
    tau = 1e-6
    start = 9e-6 + 3e-6 - tau * math.log(20)
    write_bias(tmp_path, lambda time: 5e-6 * (1 - math.exp(-(time - start) / tau)) if time > start else 0.0)
    printed = figures(capsys, buffer.compute_bias, tmp_path)
    assert printed["settle_us"] == pytest.approx(3.0, abs=0.03)
    assert printed["in_band_us"] == pytest.approx(12.0, abs=0.03)
    assert printed["bias_ua"] == pytest.approx(5.0, rel=1e-3)


def test_bias_overshoot_from_above(tmp_path, capsys):
    print("checking a bias that falls into the band from above")
    write_bias(tmp_path, lambda time: 5e-6 * (1 + 0.5 * math.exp(-(time - 9e-6) / 1e-6)) if time > 9e-6 else 7.5e-6)
    printed = figures(capsys, buffer.compute_bias, tmp_path)
    assert printed["settle_us"] == pytest.approx(1e6 * 1e-6 * math.log(10), abs=0.03)


def test_bias_already_settled(tmp_path, capsys):
    print("checking a bias that is settled before the supply reaches 90%")
    write_bias(tmp_path, lambda time: 5e-6 if time > 7e-6 else 0.0)
    printed = figures(capsys, buffer.compute_bias, tmp_path)
    assert printed["settle_us"] == 0.0
    assert printed["in_band_us"] == pytest.approx(7.0, abs=0.03)


def test_bias_never_started(tmp_path):
    print("checking that a dead bias fails")
    write_bias(tmp_path, lambda time: 1e-9)
    with pytest.raises(MeasureError):
        buffer.compute_bias(str(tmp_path))


def test_bias_still_moving(tmp_path):
    print("checking that a bias outside the band at the end fails")
    write_bias(tmp_path, lambda time: 5e-6 * (1 + (time > 39.9e-6)))
    with pytest.raises(MeasureError):
        buffer.compute_bias(str(tmp_path))


def test_bias_garbled(tmp_path):
    print("checking that a garbled bias table fails")
    (tmp_path / "bias.txt").write_text("0 0 0\n1e-6 x 0\n")
    with pytest.raises(MeasureError):
        buffer.compute_bias(str(tmp_path))


def test_command_line_rejects_unknown_bench():
    print("checking the command line")
    assert buffer.main(["buffer", "nonsense"]) == 2


def test_loop_gain_identity():
    print("checking T = H / (1 - H) on one point")
    loop = 3 - 4j
    response = loop / (1 + loop)
    [(frequency, recovered)] = buffer.loop_gain([(1e6, response.real, response.imag)])
    assert frequency == 1e6
    assert cmath.isclose(recovered, loop, rel_tol=1e-12)
