"""Tests of the DNL group split"""
import importlib.util
import math
import os

import pytest

from measure.common import MeasureError

SPEC = importlib.util.spec_from_file_location(
    "dnl_groups", os.path.join(os.path.dirname(__file__), "..", "scripts", "dnl_groups.py"))
groups = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(groups)

LSB = 125e-12

CELLS = """* cells
.subckt gro_core VC EN P0 N0 P1 N1 P2 N2 P3 N3 DTS0 VDD VSS
X0 N0 N3 x0_tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.4 ps=2.8 w=1 l=0.15
X1 VDD N0 P0 VDD sky130_fd_pr__pfet_01v8 ad=0.24 pd=2 as=0.24 ps=2 w=0.6 l=0.15
X2 N1 VC VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.35 pd=2.15 as=0.7 ps=4.3 w=1.75 l=0.35
X3 VDD VSS N2 VDD sky130_fd_pr__pfet_01v8 ad=0.168 pd=1.64 as=0.168 ps=1.64 w=0.42 l=1
X4 VSS eni x1_tail VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.2 ps=1.4 w=1 l=0.15
X5 xo0_lp VDD P0 VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.4 ps=2.8 w=1 l=0.15
X6 VSS N0 xo0_x VSS sky130_fd_pr__nfet_01v8 ad=0.2 pd=1.4 as=0.4 ps=2.8 w=1 l=0.15
X7 enb EN VSS VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=4.4 as=0.8 ps=4.4 w=4 l=0.15
X8 VSS dts1 VSS VSS sky130_fd_pr__nfet_01v8 ad=0.3 pd=1.9 as=0 ps=0 w=1.46 l=0.15
X9 VC VSS sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
.ends gro_core
.subckt sampler_latch INP INN CK OUT VDD VSS
XM1 xl INP tail VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt sampler CK P0 N0 P1 N1 P2 N2 P3 N3 F0 F1 F2 F3 VDD VSS
XF0 P0 N0 CK F0 VDD VSS sampler_latch
XF1 P1 N1 CK F1 VDD VSS sampler_latch
XF2 P2 N2 CK F2 VDD VSS sampler_latch
XF3 P3 N3 CK F3 VDD VSS sampler_latch
.ends
"""


def uniform(count=17, start=2e-9, lsb=LSB):
    return [start + index * lsb for index in range(count)]


def test_code_dnl_known():
    print("one code 10 % long, the next 10 % short")
    boundaries = uniform()
    boundaries[2] += 0.1 * LSB
    dnl, lsb, settling = groups.code_dnl(boundaries)
    assert lsb == pytest.approx(LSB)
    assert dnl == pytest.approx([0, 0.1, -0.1, 0, 0, 0, 0, 0], abs=1e-9)
    assert settling == pytest.approx(0.1)


def test_code_dnl_garbled():
    with pytest.raises(MeasureError):
        groups.code_dnl(uniform(8))
    with pytest.raises(MeasureError):
        groups.code_dnl(list(reversed(uniform(9))))
    bad = uniform(9)
    bad[3] = float("nan")
    with pytest.raises(MeasureError):
        groups.code_dnl(bad)
    wide = uniform(9)
    wide[1] = wide[0] + 0.1 * LSB
    with pytest.raises(MeasureError):
        groups.code_dnl(wide)


def test_ring_boundaries_from_waves():
    print("four sine stages 125 ps apart, stage 2 late by 10 ps")
    period = 8 * LSB
    delays = [0, LSB, 2 * LSB + 10e-12, 3 * LSB]
    times = [index * 1e-12 for index in range(4000)]
    stages = [[math.sin(2 * math.pi * (moment - 0.3e-9 - delay) / period) for moment in times]
              for delay in delays]
    boundaries = groups.ring_boundaries(times, stages)
    assert boundaries[0] == pytest.approx(0.3e-9 + period, abs=0.05e-12)
    assert boundaries[2] - boundaries[0] == pytest.approx(2 * LSB + 10e-12, abs=0.05e-12)
    assert boundaries[4] - boundaries[0] == pytest.approx(4 * LSB, abs=0.05e-12)
    assert boundaries[6] - boundaries[0] == pytest.approx(6 * LSB + 10e-12, abs=0.05e-12)
    dnl, _, _ = groups.code_dnl(boundaries)
    assert dnl[1] == pytest.approx(0.08, abs=1e-3)
    assert dnl[2] == pytest.approx(-0.08, abs=1e-3)


def test_ring_boundaries_stopped_ring():
    times = [index * 1e-12 for index in range(1000)]
    with pytest.raises(MeasureError):
        groups.ring_boundaries(times, [[1.0] * 1000] * 4)


def test_device_groups():
    print("one device of each group")
    _, counts, members = groups.wrap_cells(CELLS)
    expected = {"x0": "pair", "x1": "cross", "x2": "vc_load", "x3": "triode", "x4": "switch",
                "x5": "clamp", "x6": "converter", "x7": "en_driver", "x8": "rest", "x9": "rest"}
    for name, group in expected.items():
        assert members[f"xcore.{name}"] == group
    assert counts["latch"][0] == 4
    assert counts["en_driver"] == [1, 4.0]


def test_wrapped_lines():
    text, _, _ = groups.wrap_cells(CELLS, "", ("pair", "N0", 0.01))
    assert "X0 N0 x0_shifted x0_tail VSS sky130_fd_pr__nfet_01v8_mm" in text
    assert "VX0_shift x0_shifted N3 0.01" in text
    assert "MC_MM_SWITCH={mm_pair}" in text
    assert "XF2 P2 N2 CK F2 VDD VSS sampler_latch_mm MC_MM_SWITCH={mm_latch}" in text
    assert ".subckt sampler_latch_mm INP INN CK OUT VDD VSS MC_MM_SWITCH=0" in text


def test_latch_shift():
    text, _, _ = groups.wrap_cells(CELLS, "", ("latch", "XM1", 0.01))
    assert "VXM1_shift xm1_shifted INP 0.01\nXM1 xl xm1_shifted tail VSS" in text
    with pytest.raises(MeasureError):
        groups.wrap_cells(CELLS, "", ("latch", "XM9", 0.01))


def test_wrap_rejects_odd_netlists():
    with pytest.raises(MeasureError):
        groups.wrap_cells(CELLS.replace("XF3 P3 N3 CK F3 VDD VSS sampler_latch\n", ""))
    with pytest.raises(MeasureError):
        groups.wrap_cells(CELLS.replace("pfet_01v8_lvt", "pfet_01v8_hvt"))
    with pytest.raises(MeasureError):
        groups.wrap_cells(CELLS.replace("X8 VSS dts1 VSS", "X8 VSS dts1 P3"))
    with pytest.raises(MeasureError):
        groups.wrap_cells(CELLS, "", ("pair", "N2", 0.01))


def test_deck_header(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("* run at ss\n.param MC_MM_SWITCH=0\n.option seed=1 \n.include cells.spice\n")
    header = groups.deck_header(str(path), 7)
    assert ".param MC_MM_SWITCH=1" in header and ".option seed=7" in header
    path.write_text("* run at ss\n.param MC_MM_SWITCH=0\n.include cells.spice\n")
    with pytest.raises(MeasureError):
        groups.deck_header(str(path), 7)
    with pytest.raises(MeasureError):
        groups.deck_header(str(tmp_path / "missing.sp"), 7)


def test_bisect_known():
    print("two boundaries at 3.3 and -1.7")
    places = [3.3, -1.7]
    found = groups.bisect(lambda stops: [stop > place for stop, place in zip(stops, places)],
                          [0, -10], [10, 0], 16)
    assert found == pytest.approx(places, abs=1e-3)


def test_bisect_outside():
    with pytest.raises(MeasureError):
        groups.bisect(lambda stops: [stop > 20 for stop in stops], [0], [10], 8)
    with pytest.raises(MeasureError):
        groups.bisect(lambda stops: [stop > -5 for stop in stops], [0], [10], 8)


def test_search_vc_known():
    print("period 0.8 ns at 0.2 V, 2.5 ns/V, dead above 1.2 V")

    def period_at(vc):
        return None if vc > 1.2 else 0.8e-9 + 2.5e-9 * (vc - 0.2)

    assert groups.search_vc(period_at, 0.2, 1.5) == pytest.approx(0.28, abs=1e-4)


def test_search_vc_no_bracket():
    with pytest.raises(MeasureError):
        groups.search_vc(lambda vc: 1.2e-9, 0.2, 1.5)
    with pytest.raises(MeasureError):
        groups.search_vc(lambda vc: 0.8e-9 + 2.5e-9 * (vc - 0.2), 0.2, 1.5, trials=1)


def test_group_table_known():
    print("pair moves code 0 by 0.3, clamp by 0.1 and 0.2; all is both")
    nominal = [0.05] + [0.0] * 7
    runs = {
        "all": {1: [0.35 + 0.1] + [0.0] * 7, 2: [0.05 - 0.3 + 0.2] + [0.0] * 7},
        "only_pair": {1: [0.35] + [0.0] * 7, 2: [-0.25] + [0.0] * 7},
        "only_clamp": {1: [0.15] + [0.0] * 7, 2: [0.25] + [0.0] * 7},
    }
    table = groups.group_table(runs, nominal)
    assert table["only_pair"]["sigma"] == pytest.approx(0.3 / math.sqrt(8))
    assert table["only_pair"]["codes"][0] == pytest.approx(0.3)
    assert table["only_clamp"]["codes"][0] == pytest.approx(math.sqrt(0.025))
    assert table["all"]["codes"][0] == pytest.approx(math.sqrt((0.16 + 0.01) / 2))
    assert table["only_pair"]["share"] == pytest.approx(100 * 0.09 / 0.085)


def test_group_table_garbled():
    with pytest.raises(MeasureError):
        groups.group_table({"only_pair": {1: [0.0] * 8}}, [0.0] * 8)
    with pytest.raises(MeasureError):
        groups.group_table({"all": {1: [0.1] * 8}, "only_pair": {2: [0.1] * 8}}, [0.0] * 8)


def test_worst_both_orders():
    low = [0.1, -0.2, 0, 0, 0, 0, 0, 0]
    high = [0, 0, 0, 0, 0, 0.3, 0, -0.25]
    assert groups.worst({1: low, 2: high}) == (2, 5, 0.3)
    assert groups.worst({1: high, 2: low}) == (1, 5, 0.3)
    assert groups.worst({4: [0, 0, -0.4, 0, 0, 0, 0, 0.1], 3: low}) == (4, 2, -0.4)
    with pytest.raises(MeasureError):
        groups.worst({})


def test_pattern_alternating_and_white():
    alternating, _, share = groups.pattern([[(-1) ** k * 0.1 for k in range(8)]])
    assert alternating == pytest.approx(-1)
    assert share == pytest.approx(1)
    next_code, half, share = groups.pattern([[0.2, 0, 0, 0, 0, 0, 0, 0]])
    assert (next_code, half, share) == pytest.approx((0, 0, 1 / 8))
    with pytest.raises(MeasureError):
        groups.pattern([[0.0] * 8])


def test_latch_dnl_known():
    print("latch 0 samples 2.5 ps late on both edges")
    nominal = [index * 125.0 for index in range(8)]
    moved = list(nominal)
    moved[0] += 2.5
    moved[4] += 2.5
    dnl = groups.latch_dnl(moved, nominal, 125.0)
    assert dnl == pytest.approx([-0.02, 0, 0, 0.02, -0.02, 0, 0, 0.02])
    with pytest.raises(MeasureError):
        groups.latch_dnl(moved[:7], nominal, 125.0)


def test_read_levels(tmp_path):
    (tmp_path / "levels.txt").write_text("1.62 0.01 1.6 3e-9\n")
    assert groups.read_levels(str(tmp_path), 1.62) == [1, 0, 1, 0]
    (tmp_path / "levels.txt").write_text("1.62 0.01 1.6\n")
    with pytest.raises(MeasureError):
        groups.read_levels(str(tmp_path), 1.62)
    (tmp_path / "levels.txt").write_text("1.62 0.01 level0 1.6\n")
    with pytest.raises(MeasureError):
        groups.read_levels(str(tmp_path), 1.62)
    with pytest.raises(MeasureError):
        groups.read_levels(str(tmp_path / "none"), 1.62)


def test_read_show(tmp_path):
    path = tmp_path / "delvto.txt"
    path.write_text(" BSIM4\n     device m.a m.b\n      model x y\n     delvto 0.1 -0.2\n")
    assert groups.read_show(str(path), "delvto") == [("m.a", 0.1), ("m.b", -0.2)]
    path.write_text(" BSIM4\n     device m.a m.b\n     delvto 0.1\n")
    with pytest.raises(MeasureError):
        groups.read_show(str(path), "delvto")
    path.write_text("nothing\n")
    with pytest.raises(MeasureError):
        groups.read_show(str(path), "delvto")
