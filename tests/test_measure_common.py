"""Tests of the shared bench-output readers."""
import pytest

from measure import common


def test_cpu_time_known(tmp_path):
    (tmp_path / "cpu_time.txt").write_text("12.50\n")
    assert common.read_cpu_time(str(tmp_path)) == pytest.approx(12.5)


def test_cpu_time_missing(tmp_path):
    with pytest.raises(common.MeasureError):
        common.read_cpu_time(str(tmp_path))


def test_cpu_time_garbled(tmp_path):
    (tmp_path / "cpu_time.txt").write_text("twelve\n")
    with pytest.raises(common.MeasureError):
        common.read_cpu_time(str(tmp_path))


def test_columns_known(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0 2.0\n 3.0 4.5\n")
    assert common.read_columns(str(path), 2) == [[1.0, 2.0], [3.0, 4.5]]


def test_columns_wrong_count(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("1.0 2.0\n3.0\n")
    with pytest.raises(common.MeasureError):
        common.read_columns(str(path), 2)


def test_columns_garbled_and_empty(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text("1.0 nan-ish\n")
    with pytest.raises(common.MeasureError):
        common.read_columns(str(path), 2)
    path.write_text("1.0 nan\n")
    with pytest.raises(common.MeasureError):
        common.read_columns(str(path), 2)
    path.write_text("\n")
    with pytest.raises(common.MeasureError):
        common.read_columns(str(path), 2)


def test_figures_known_and_garbled(tmp_path):
    path = tmp_path / "figures.txt"
    path.write_text("t_start = 1.5e-9\nt_stop = 2.5e-9\n")
    assert common.read_figures(str(path)) == {"t_start": 1.5e-9, "t_stop": 2.5e-9}
    path.write_text("t_start 1.5e-9\n")
    with pytest.raises(common.MeasureError):
        common.read_figures(str(path))
    with pytest.raises(common.MeasureError):
        common.read_figures(str(tmp_path / "absent.txt"))


def test_value_at_interpolates_and_bounds():
    times = [0.0, 1.0, 3.0]
    values = [0.0, 2.0, 0.0]
    assert common.value_at(times, values, 0.5) == pytest.approx(1.0)
    assert common.value_at(times, values, 2.0) == pytest.approx(1.0)
    assert common.value_at(times, values, 3.0) == pytest.approx(0.0)
    with pytest.raises(common.MeasureError):
        common.value_at(times, values, 3.5)


def test_crossings_both_directions():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [-1.0, 3.0, 1.0, -3.0]
    found = common.crossings(times, values)
    assert found == [(pytest.approx(0.25), 1), (pytest.approx(2.25), -1)]


def test_crossings_level():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.8, 0.0]
    assert common.crossings(times, values, 0.9) == [(pytest.approx(0.5), 1), (pytest.approx(1.5), -1)]


def test_crossings_hysteresis_ignores_ripple():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [-1.0, 0.02, -0.02, 0.03, 1.0]
    assert common.crossings(times, values, 0.0, 0.05) == [(pytest.approx(2.4), 1)]
    assert len(common.crossings(times, values)) == 3


def test_crossings_garbled():
    with pytest.raises(common.MeasureError):
        common.crossings([0.0, 1.0], [1.0])


def test_table_known(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a)\n0 0.5\n1e-9 1.5\n")
    table = common.read_table(str(path), ["time", "v(a)"])
    assert table["v(a)"] == [0.5, 1.5]


def test_table_wrong_header(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(b)\n0 0.5\n1e-9 1.5\n")
    with pytest.raises(common.MeasureError):
        common.read_table(str(path), ["time", "v(a)"])


def test_table_missing(tmp_path):
    with pytest.raises(common.MeasureError):
        common.read_table(str(tmp_path / "none.txt"), ["time"])
