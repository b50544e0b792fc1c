"""Tests of the supply-step measurement."""
import pytest

from measure import common, supply

PERIOD = 1e-9


def ring(start, change, step_at=8e-9, stop=150e-9):
    """Rising crossings of a ring whose period changes by a fraction after step_at."""
    times = [start]
    while times[-1] < stop:
        period = PERIOD * (1 + change) if times[-1] >= step_at else PERIOD
        times.append(times[-1] + period)
    return times


def test_code_error_faster_ring():
    rising = ring(2e-9, -0.001)
    error, period, final = supply.code_error(rising, 8.5e-9)
    assert period == pytest.approx(PERIOD)
    assert final == pytest.approx(0.999 * PERIOD)
    assert error == pytest.approx(128e-9 * 0.001 / 0.999 / 125e-12, rel=0.02)


def test_code_error_slower_ring_is_negative():
    error, _, _ = supply.code_error(ring(2e-9, 0.002), 8.5e-9)
    assert error == pytest.approx(-128e-9 * 0.002 / 1.002 / 125e-12, rel=0.02)


def test_code_error_large_drift_does_not_wrap():
    error, _, _ = supply.code_error(ring(2e-9, -0.006), 8.5e-9)
    assert error == pytest.approx(128e-9 * 0.006 / 0.994 / 125e-12, rel=0.02)


def test_code_error_short_run_fails():
    with pytest.raises(common.MeasureError):
        supply.code_error(ring(2e-9, 0.001, stop=60e-9), 8.5e-9)


def test_code_error_no_reference_fails():
    with pytest.raises(common.MeasureError):
        supply.code_error(ring(6e-9, 0.001), 8.5e-9)


def test_step_time():
    times = [0.0, 2e-9, 8e-9, 8.05e-9, 10e-9]
    values = [1.8, 1.8, 1.8, 1.802, 1.802]
    start, size = supply.step_time(times, values)
    assert start == pytest.approx(8.025e-9)
    assert size == pytest.approx(0.002)


def test_step_time_without_step_fails():
    with pytest.raises(common.MeasureError):
        supply.step_time([0.0, 2e-9, 10e-9], [1.8, 1.8, 1.8])


def test_compute_garbled(tmp_path):
    (tmp_path / "supply_step_waves.txt").write_text("0 1 2\n")
    with pytest.raises(common.MeasureError):
        supply.compute(str(tmp_path))
