"""Tests of the DNL spread over mismatch samples."""
import math

import pytest

from measure import dnl_spread
from measure.common import MeasureError


def write_run(folder, name, values):
    run = folder / name
    run.mkdir()
    lines = [f"dnl_max_lsb = {max(abs(value) for value in values)}"]
    lines += [f"dnl_code_{code}_lsb = {value}" for code, value in enumerate(values)]
    (run / "post.log").write_text("\n".join(lines) + "\n")


def test_spread_known():
    print("code 2 at +0.1 and -0.1 LSB in two samples, every other code at zero")
    samples = {1: [0, 0, 0.1, 0, 0, 0, 0, 0], 2: [0, 0, -0.1, 0, 0, 0, 0, 0]}
    worst, sample, sigma, bound, code = dnl_spread.spread(samples)
    assert worst == pytest.approx(0.1)
    assert sample == 1
    assert code == 2
    assert bound == pytest.approx(3 * 0.1 * math.sqrt(2))
    assert sigma == pytest.approx(0.1 * math.sqrt(2) / math.sqrt(8))


def test_spread_mean_counts():
    print("code 5 sits at -0.2 LSB in every sample")
    samples = {index: [0, 0, 0, 0, 0, -0.2, 0, 0] for index in range(1, 4)}
    worst, _, sigma, bound, code = dnl_spread.spread(samples)
    assert worst == pytest.approx(0.2)
    assert sigma == pytest.approx(0)
    assert bound == pytest.approx(0.2)
    assert code == 5


def test_spread_worst_in_both_orders():
    small = [0.05, -0.05, 0, 0, 0, 0, 0, 0]
    large = [0, 0, 0, 0.3, -0.3, 0, 0, 0]
    assert dnl_spread.spread({1: small, 2: large})[:2] == (pytest.approx(0.3), 2)
    assert dnl_spread.spread({1: large, 2: small})[:2] == (pytest.approx(0.3), 1)


def test_spread_needs_two_samples():
    with pytest.raises(MeasureError):
        dnl_spread.spread({1: [0] * 8})


def test_sweep_folder(tmp_path, capsys):
    print("two samples at ss and two at tt; the nominal run is left out")
    write_run(tmp_path, "ss_sample_1", [0.1, -0.1, 0, 0, 0, 0, 0, 0])
    write_run(tmp_path, "ss_sample_2", [-0.1, 0.1, 0, 0, 0, 0, 0, 0])
    write_run(tmp_path, "tt_sample_1", [0.02, -0.02, 0, 0, 0, 0, 0, 0])
    write_run(tmp_path, "tt_sample_2", [0.02, -0.02, 0, 0, 0, 0, 0, 0])
    write_run(tmp_path, "tt", [0.5, -0.5, 0, 0, 0, 0, 0, 0])
    assert dnl_spread.main([str(tmp_path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if ": " in line and "samples" in line]
    assert lines[0].startswith("ss: 2 samples, worst |DNL| 0.100 LSB")
    assert lines[1].startswith("tt: 2 samples, worst |DNL| 0.020 LSB")


def test_sweep_faults(tmp_path):
    assert dnl_spread.main([str(tmp_path / "none")]) == 1
    assert dnl_spread.main([str(tmp_path)]) == 1
    write_run(tmp_path, "ss_sample_1", [0.1] * 8)
    (tmp_path / "ss_sample_2").mkdir()
    assert dnl_spread.main([str(tmp_path)]) == 1
    (tmp_path / "ss_sample_2" / "post.log").write_text("dnl_code_0_lsb = 0.1x\n")
    assert dnl_spread.main([str(tmp_path)]) == 1
    (tmp_path / "ss_sample_2" / "post.log").write_text("dnl_code_0_lsb = 0.1\n")
    assert dnl_spread.main([str(tmp_path)]) == 1
    assert dnl_spread.main([]) == 2
