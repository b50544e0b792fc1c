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


LSB = PERIOD / 8
SUPPLY = 1.8
SIGNS = {code: signs for signs, code in ring.PHASE_STATE.items()}


def code_at(stop, boundaries):
    """Fine code read at a stop, for boundaries 0 to 8 of one period."""
    if stop < boundaries[0]:
        return 7
    if stop >= boundaries[8]:
        return 0
    return max(k for k in range(8) if stop >= boundaries[k])


def conversion(boundary, stop, boundaries, first_rise=1.0e-9):
    levels = [SUPPLY * sign for sign in SIGNS[code_at(stop, boundaries)]]
    return {"boundary": boundary, "stop": stop, "first_rise": first_rise, "levels": levels}


def bracketing(boundaries, below=1e-12, above=2e-12):
    """Two conversions a boundary, one just before it and one just after."""
    rows = []
    for k, moment in enumerate(boundaries):
        rows.append(conversion(k, moment - below, boundaries))
        rows.append(conversion(k, moment + above, boundaries))
    return rows


def even_boundaries(start=2e-9):
    return [start + k * LSB for k in range(9)]


def test_fine_code_johnson_invalid_and_unresolved():
    assert ring.fine_code([1.8, 0, 0, 0], SUPPLY) == 0
    assert ring.fine_code([0, 1.8, 1.8, 1.8], SUPPLY) == 4
    assert ring.fine_code([0, 0, 0, 0], SUPPLY) == 7
    with pytest.raises(MeasureError):
        ring.fine_code([1.8, 0, 1.8, 0], SUPPLY)
    with pytest.raises(MeasureError):
        ring.fine_code([1.8, 0.9, 0, 0], SUPPLY)


def test_code_dnl_even():
    print("equal codes, brackets of 1 ps and 3 ps")
    boundaries = even_boundaries()
    brackets = [(moment - 0.5e-12, moment + 0.5e-12) for moment in boundaries]
    brackets[4] = (boundaries[4] - 1.5e-12, boundaries[4] + 1.5e-12)
    dnl, resolution = ring.code_dnl(brackets)
    assert max(abs(value) for value in dnl) == pytest.approx(0, abs=1e-9)
    assert resolution == pytest.approx(3e-12 / LSB)


def test_code_dnl_wide_then_narrow_and_reverse():
    print("code 3 a quarter LSB wide and code 4 as much narrow, then the reverse")
    boundaries = even_boundaries()
    boundaries[4] += 0.25 * LSB
    dnl, _ = ring.code_dnl([(moment, moment + 1e-13) for moment in boundaries])
    assert dnl[3] == pytest.approx(0.25)
    assert dnl[4] == pytest.approx(-0.25)
    assert max(abs(value) for value in dnl) == pytest.approx(0.25)
    boundaries = even_boundaries()
    boundaries[4] -= 0.3 * LSB
    dnl, _ = ring.code_dnl([(moment, moment + 1e-13) for moment in boundaries])
    assert dnl[3] == pytest.approx(-0.3)
    assert dnl[4] == pytest.approx(0.3)
    assert max(abs(value) for value in dnl) == pytest.approx(0.3)


def test_code_dnl_period_sets_lsb():
    print("a period 2% long leaves every code at zero DNL")
    boundaries = [2e-9 + k * 1.02 * LSB for k in range(9)]
    dnl, _ = ring.code_dnl([(moment, moment + 1e-13) for moment in boundaries])
    assert max(abs(value) for value in dnl) == pytest.approx(0, abs=1e-9)


def test_code_dnl_faults():
    boundaries = even_boundaries()
    with pytest.raises(MeasureError):
        ring.code_dnl([(moment, moment) for moment in boundaries[:8]])
    swapped = list(boundaries)
    swapped[2], swapped[3] = swapped[3], swapped[2]
    with pytest.raises(MeasureError):
        ring.code_dnl([(moment, moment) for moment in swapped])


def test_brackets_from_conversions():
    print("conversions 1 ps before and 2 ps after each boundary")
    boundaries = even_boundaries()
    boundaries[5] += 10e-12
    brackets = ring.boundary_brackets(bracketing(boundaries), SUPPLY)
    for (low, high), moment in zip(brackets, boundaries):
        assert low == pytest.approx(moment - 1e-12)
        assert high == pytest.approx(moment + 2e-12)
    dnl, resolution = ring.code_dnl(brackets)
    assert dnl[4] == pytest.approx(10e-12 / LSB)
    assert dnl[5] == pytest.approx(-10e-12 / LSB)
    assert resolution == pytest.approx(3e-12 / LSB)


def test_brackets_from_far_stops():
    print("stops two codes before and three codes after boundary 5")
    boundaries = even_boundaries()
    rows = bracketing(boundaries)
    rows.append(conversion(5, boundaries[3] + 1e-12, boundaries))
    rows.append(conversion(5, boundaries[8] - 1e-12, boundaries))
    low, high = ring.boundary_brackets(rows, SUPPLY)[5]
    assert low == pytest.approx(boundaries[5] - 1e-12)
    assert high == pytest.approx(boundaries[5] + 2e-12)


def test_brackets_take_the_nearest_stops():
    boundaries = even_boundaries()
    rows = bracketing(boundaries, below=5e-12, above=5e-12)
    rows.append(conversion(3, boundaries[3] - 1e-12, boundaries))
    rows.append(conversion(3, boundaries[3] + 0.5e-12, boundaries))
    low, high = ring.boundary_brackets(rows, SUPPLY)[3]
    assert low == pytest.approx(boundaries[3] - 1e-12)
    assert high == pytest.approx(boundaries[3] + 0.5e-12)


def test_brackets_faults():
    boundaries = even_boundaries()
    rows = [row for row in bracketing(boundaries) if not (row["boundary"] == 6 and row["stop"] > boundaries[6])]
    with pytest.raises(MeasureError):
        ring.boundary_brackets(rows, SUPPLY)

    # a stop past the boundary that reads the code before it
    rows = bracketing(boundaries)
    rows.append(dict(conversion(2, boundaries[2] - 3e-12, boundaries), stop=boundaries[2] + 4e-12))
    with pytest.raises(MeasureError):
        ring.boundary_brackets(rows, SUPPLY)

    # a conversion that reads a code three steps past the boundary it tests, but stops before it
    rows = bracketing(boundaries)
    rows.append(dict(conversion(1, boundaries[3] + 1e-12, boundaries), stop=boundaries[1] - 2e-12))
    with pytest.raises(MeasureError):
        ring.boundary_brackets(rows, SUPPLY)

    rows = bracketing(boundaries)
    rows.append(dict(conversion(9, boundaries[8], boundaries)))
    with pytest.raises(MeasureError):
        ring.boundary_brackets(rows, SUPPLY)


def test_free_run_settling():
    print("the next period's code 2 is 1 ps longer")
    crossings = [2e-9 + k * LSB for k in range(17)]
    for k in range(11, 17):
        crossings[k] += 1e-12
    assert ring.free_run_settling(crossings) == pytest.approx(1e-12 / LSB)
    with pytest.raises(MeasureError):
        ring.free_run_settling(crossings[:16])
    crossings[5], crossings[6] = crossings[6], crossings[5]
    with pytest.raises(MeasureError):
        ring.free_run_settling(crossings)


def write_dnl_run(folder, rows, crossings, supply=SUPPLY, count=None):
    lines = [" ".join(ring.DNL_COLUMNS)]
    for index, row in enumerate(rows):
        levels = " ".join(f"{level:g}" for level in row["levels"])
        lines.append(f"{index + 2} {row['boundary']} {row['stop'] * 1e12:.6f} "
                     f"{row['first_rise'] * 1e12:.6f} {levels}")
    (folder / "dnl.txt").write_text("\n".join(lines) + "\n")
    count = len(rows) if count is None else count
    (folder / "dnl_figures.txt").write_text(f"supply = {supply}\nconversions = {count}\n")
    free = {"period": 2}
    free.update({f"crossing_{k}": moment for k, moment in enumerate(crossings)})
    write_figures(folder / "dnl_free.txt", free)
    (folder / "cpu_time.txt").write_text("12.5\n")


def test_dnl_files(tmp_path, capsys):
    print("a dnl run with code 6 a fifth of an LSB short")
    boundaries = even_boundaries()
    boundaries[7] -= 0.2 * LSB
    crossings = [2.1e-9 + k * LSB for k in range(17)]
    write_dnl_run(tmp_path, bracketing(boundaries), crossings)
    ring.dnl(str(tmp_path))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.2, rel=1e-3)
    assert float(printed["dnl_code_6_lsb"]) == pytest.approx(-0.2, rel=1e-3)
    assert float(printed["dnl_code_7_lsb"]) == pytest.approx(0.2, rel=1e-3)
    assert float(printed["dnl_resolution_lsb"]) == pytest.approx(3e-12 / LSB, rel=1e-2)
    assert float(printed["conversions"]) == 18
    assert float(printed["measured_period"]) == 2


def test_dnl_files_faults(tmp_path):
    boundaries = even_boundaries()
    crossings = [2.1e-9 + k * LSB for k in range(17)]
    with pytest.raises(MeasureError):
        ring.dnl(str(tmp_path))

    # a conversion count that the table does not hold
    write_dnl_run(tmp_path, bracketing(boundaries), crossings, count=20)
    with pytest.raises(MeasureError):
        ring.dnl(str(tmp_path))

    # one conversion that did not start from the held state
    rows = bracketing(boundaries)
    rows[3]["first_rise"] += 0.6e-12
    write_dnl_run(tmp_path, rows, crossings)
    with pytest.raises(MeasureError):
        ring.dnl(str(tmp_path))

    # a free run that has not settled
    unsettled = list(crossings)
    unsettled[12] += 2e-12
    write_dnl_run(tmp_path, bracketing(boundaries), unsettled)
    with pytest.raises(MeasureError):
        ring.dnl(str(tmp_path))

    # a garbled line
    write_dnl_run(tmp_path, bracketing(boundaries), crossings)
    text = (tmp_path / "dnl.txt").read_text().replace("1.8", "1.8x", 1)
    (tmp_path / "dnl.txt").write_text(text)
    with pytest.raises(MeasureError):
        ring.dnl(str(tmp_path))


def test_main_usage():
    assert ring.main([]) == 2
    assert ring.main(["nonesuch"]) == 2
