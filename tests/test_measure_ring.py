"""Tests of the ring oscillator figures."""
import math

import pytest

from measure import ring
from measure.common import MeasureError

PERIOD = 1e-9


def write_figures(path, figures):
    path.write_text("".join(f"{name} = {value!r}\n" for name, value in figures.items()))


def ring_crossings(count, start=2e-9, period=PERIOD):
    return [start + index * period for index in range(count)]


def test_mean_step_known():
    print("mean step over 16 periods of 1 ns")
    assert ring.mean_step(ring_crossings(17)) == pytest.approx(125e-12)
    assert ring.mean_step(ring_crossings(17, period=1.02e-9)) == pytest.approx(127.5e-12)


def test_mean_step_out_of_order():
    with pytest.raises(MeasureError):
        ring.mean_step([3e-9, 2e-9])
    with pytest.raises(MeasureError):
        ring.mean_step([2e-9])


def test_first_period_long_and_short():
    print("first period 3% long, then 2% short")
    crossings = ring_crossings(6, start=1e-9 + 1.03 * PERIOD)
    first, settled, error = ring.first_period_error(1e-9, crossings)
    assert first == pytest.approx(1.03e-9)
    assert settled == pytest.approx(PERIOD)
    assert error == pytest.approx(3.0)
    crossings = ring_crossings(6, start=1e-9 + 0.98 * PERIOD)
    assert ring.first_period_error(1e-9, crossings)[2] == pytest.approx(2.0)


def test_first_period_faults():
    with pytest.raises(MeasureError):
        ring.first_period_error(3e-9, ring_crossings(6))
    unsettled = ring_crossings(4) + [6e-9, 7.2e-9]
    with pytest.raises(MeasureError):
        ring.first_period_error(1e-9, unsettled)


def test_gate_on_file(tmp_path, capsys):
    print("gate_on figures from a written file")
    figures = {"en_rise": 1e-9, "dts0_first": 2.2e-9, "vc_held": 0.8, "vc_low": 0.797}
    for index, moment in enumerate(ring_crossings(6, start=2.01e-9), 1):
        figures[f"crossing_{index}"] = moment
    write_figures(tmp_path / "gate_on.txt", figures)
    ring.gate_on(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["first_period_error_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(printed["first_dts0_ns"]) == pytest.approx(1.2, rel=1e-3)
    assert float(printed["vc_droop_mv"]) == pytest.approx(3.0, rel=1e-2)


def test_gate_on_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        ring.gate_on(str(tmp_path))
    write_figures(tmp_path / "gate_on.txt", {"en_rise": 1e-9, "crossing_1": 2e-9})
    with pytest.raises(MeasureError):
        ring.gate_on(str(tmp_path))
    (tmp_path / "gate_on.txt").write_text("en_rise = \ncrossing_1 = 2e-9\n")
    with pytest.raises(MeasureError):
        ring.gate_on(str(tmp_path))


def test_step_file(tmp_path, capsys):
    print("step figures from written files")
    figures = {"supply": 1.8, "core_current": -1e-3}
    for index, moment in enumerate(ring_crossings(17, period=0.98e-9), 1):
        figures[f"crossing_{index}"] = moment
    write_figures(tmp_path / "step.txt", figures)
    write_figures(tmp_path / "vc_search.txt", {"vc_v": 0.83, "tuning_gain_ghz_per_v": -1.3})
    ring.step(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["mean_step_ps"]) == pytest.approx(122.5)
    assert float(printed["vc_v"]) == pytest.approx(0.83)
    assert float(printed["tuning_gain_ghz_per_v"]) == pytest.approx(-1.3)
    assert float(printed["core_power_mw"]) == pytest.approx(1.8)


def test_step_without_search(tmp_path):
    figures = {"supply": 1.8, "core_current": -1e-3}
    for index, moment in enumerate(ring_crossings(17), 1):
        figures[f"crossing_{index}"] = moment
    write_figures(tmp_path / "step.txt", figures)
    with pytest.raises(MeasureError):
        ring.step(str(tmp_path))


def uniform_samples(boundaries, count=128, offset=0.3):
    """Phases and codes for count samples, code k starting at boundaries[k] (in periods)."""
    phases, codes = [], []
    for index in range(count):
        phase = (offset + index / count) % 1
        code = max(k for k in range(8) if (phase - boundaries[0]) % 1 >= (boundaries[k] - boundaries[0]) % 1)
        phases.append(phase)
        codes.append(code)
    return phases, codes


def test_code_dnl_ideal():
    print("ideal codes give zero DNL")
    phases, codes = uniform_samples([k / 8 + 1 / 256 for k in range(8)])
    assert max(abs(value) for value in ring.code_dnl(phases, codes)) == pytest.approx(0, abs=1e-9)


def test_code_dnl_wide_then_narrow_and_reverse():
    print("code 3 half an LSB wide and code 4 half an LSB narrow, then the reverse")
    boundaries = [k / 8 + 1 / 256 for k in range(8)]
    boundaries[4] += 1 / 16
    dnl = ring.code_dnl(*uniform_samples(boundaries))
    assert dnl[3] == pytest.approx(0.5)
    assert dnl[4] == pytest.approx(-0.5)
    boundaries = [k / 8 + 1 / 256 for k in range(8)]
    boundaries[4] -= 1 / 16
    dnl = ring.code_dnl(*uniform_samples(boundaries))
    assert dnl[3] == pytest.approx(-0.5)
    assert dnl[4] == pytest.approx(0.5)
    assert max(abs(value) for value in dnl) == pytest.approx(0.5)


def test_code_dnl_wraps_at_zero():
    boundaries = [(k / 8 + 0.96) % 1 for k in range(8)]
    dnl = ring.code_dnl(*uniform_samples(boundaries, offset=0.0))
    assert max(abs(value) for value in dnl) == pytest.approx(0, abs=1e-9)


def test_code_dnl_swapped_pair_at_boundary():
    print("a sample pair swapped across a code boundary leaves the DNL unchanged")
    boundaries = [k / 8 + 1 / 256 for k in range(8)]
    boundaries[4] += 1 / 16
    phases, codes = uniform_samples(boundaries)
    order = sorted(range(len(phases)), key=lambda index: phases[index])
    first_five = next(position for position, index in enumerate(order) if codes[index] == 5)
    last_four, first_five = order[first_five - 1], order[first_five]
    codes[last_four], codes[first_five] = codes[first_five], codes[last_four]
    dnl = ring.code_dnl(phases, codes)
    assert dnl[3] == pytest.approx(0.5)
    assert dnl[4] == pytest.approx(-0.5)


def test_code_dnl_missing_code():
    boundaries = [k / 8 + 1 / 256 for k in range(8)]
    boundaries[3] = boundaries[4]
    dnl = ring.code_dnl(*uniform_samples(boundaries))
    assert dnl[3] == pytest.approx(-1.0)
    assert dnl[2] == pytest.approx(1.0)


def test_code_dnl_faults():
    phases, codes = uniform_samples([k / 8 + 1 / 256 for k in range(8)])
    reversed_codes = [(8 - code) % 8 for code in codes]
    with pytest.raises(MeasureError):
        ring.code_dnl(phases, reversed_codes)
    with pytest.raises(MeasureError):
        ring.code_dnl(phases[:10], codes[:10])


def test_fine_code_johnson_and_invalid():
    assert ring.fine_code([1.8, 0, 0, 0], 0.9) == 0
    assert ring.fine_code([0, 1.8, 1.8, 1.8], 0.9) == 4
    assert ring.fine_code([0, 0, 0, 0], 0.9) == 7
    with pytest.raises(MeasureError):
        ring.fine_code([1.8, 0, 1.8, 0], 0.9)


def synthetic_table(boundaries, samples=ring.DNL_SAMPLES, sample_period=PERIOD * (1 + 1 / 64), step=5e-12):
    """A dnl bench table: WIN falls every sample_period, the ring runs at 1 ns, F follows code."""
    vdd = 1.8
    start = 2.5e-9
    edges = [start + index * sample_period for index in range(samples + 1)]
    stop = edges[-1] + 0.3e-9
    moments = [index * step for index in range(int(stop / step) + 1)]
    moments += [edge + offset for edge in edges for offset in (-1e-14, 1e-14)]
    rows = []
    for moment in sorted(moments):
        phase = (moment / PERIOD) % 1
        p0 = 0.9 + 0.8 * math.sin(2 * math.pi * phase)
        n0 = 0.9 - 0.8 * math.sin(2 * math.pi * phase)
        win = 0.0 if moment >= start and (moment - start) % sample_period < sample_period / 2 else vdd
        previous = [edge for edge in edges if edge <= moment]
        levels = [0.0] * 4
        if previous:
            sample_phase = (previous[-1] / PERIOD) % 1
            code = max(k for k in range(8) if (sample_phase - boundaries[0]) % 1 >= boundaries[k] - boundaries[0])
            signs = {v: k for k, v in ring.PHASE_STATE.items()}[code]
            levels = [vdd * sign for sign in signs]
        rows.append([moment, win, p0, n0] + levels)
    return rows


def test_dnl_from_table_ideal():
    print("synthetic vernier table with equal codes")
    boundaries = [k / 8 + 1 / 128 for k in range(8)]
    dnl, resolution = ring.dnl_from_table(synthetic_table(boundaries))
    assert max(abs(value) for value in dnl) <= 0.02
    assert resolution == pytest.approx(1 / 8, abs=0.005)


def test_dnl_from_table_wide_code():
    print("synthetic vernier table with code 2 one LSB wide too many")
    boundaries = [edge + 1 / 128 for edge in (0, 1 / 8, 2 / 8, 4 / 8, 5 / 8, 6 / 8, 7 / 8, 15 / 16)]
    dnl, _ = ring.dnl_from_table(synthetic_table(boundaries))
    assert dnl[2] == pytest.approx(1.0, abs=0.02)
    assert dnl[3] == pytest.approx(0.0, abs=0.02)
    assert dnl[6] == pytest.approx(-0.5, abs=0.02)


def test_dnl_too_few_samples():
    boundaries = [k / 8 + 1 / 128 for k in range(8)]
    with pytest.raises(MeasureError):
        ring.dnl_from_table(synthetic_table(boundaries, samples=40))


def test_dnl_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        ring.dnl(str(tmp_path))
    (tmp_path / "dnl.txt").write_text("0 1.8 0.9 0.9 0 0 0\n")
    with pytest.raises(MeasureError):
        ring.dnl(str(tmp_path))


def test_main_usage():
    assert ring.main([]) == 2
    assert ring.main(["nonesuch"]) == 2
