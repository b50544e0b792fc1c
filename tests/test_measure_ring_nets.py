"""Tests of the ring-net capacitance report."""
import pytest

from measure import ring_nets
from measure.common import MeasureError


def netlist(ground, couplings=()):
    """An extracted netlist with each ring net's capacitance to VSS and some couplings in fF."""
    lines = ["* gro_core, extracted by Magic", ".subckt gro_core VC EN VSS VDD"]
    for index, (net, value) in enumerate(ground.items()):
        lines.append(f"Cw{index} {net} VSS {value * 1e-15!r}")
    for index, (first, second, value) in enumerate(couplings):
        lines.append(f"Cx{index} {first} {second} {value}f")
    lines.append(".ends gro_core")
    return "\n".join(lines) + "\n"


def equal_ring(value=10.0):
    return {net: value for net in ring_nets.RING}


def test_known_totals(tmp_path):
    print("every ring net 10 fF to VSS, P0 with 2 fF to N0, 1 fF to VDD and 0.5 fF to EN")
    path = tmp_path / "gro_core.spice"
    path.write_text(netlist(equal_ring(), [("P0", "N0", 2), ("VDD", "P0", 1), ("P0", "EN", 0.5)]))
    loads = ring_nets.ring_loads(ring_nets.read_capacitors(str(path)))
    assert loads["P0"][0] == pytest.approx(11e-15)
    assert loads["P0"][1] == pytest.approx(2.5e-15)
    assert loads["N0"] == pytest.approx((10e-15, 2e-15))
    assert loads["P3"] == pytest.approx((10e-15, 0.0))


def test_scale_letters():
    assert ring_nets.farads("1.5f") == pytest.approx(1.5e-15)
    assert ring_nets.farads("250a") == pytest.approx(0.25e-15)
    assert ring_nets.farads("1.5e-16") == pytest.approx(0.15e-15)


def test_spread_both_orders():
    print("spread of 12 fF over 10 fF, largest first and last")
    totals = equal_ring()
    totals["N1"], totals["P2"] = 12.0, 10.0
    assert ring_nets.spread(totals) == (pytest.approx(0.2), "N1", "P0")
    reverse = dict(reversed(list(totals.items())))
    ratio, largest, _ = ring_nets.spread(reverse)
    assert ratio == pytest.approx(0.2) and largest == "N1"
    totals["P0"] = 9.0
    assert ring_nets.spread(totals)[:3] == (pytest.approx(12 / 9 - 1), "N1", "P0")


def test_missing_net(tmp_path):
    ground = equal_ring()
    del ground["N3"]
    path = tmp_path / "gro_core.spice"
    path.write_text(netlist(ground))
    with pytest.raises(MeasureError, match="N3"):
        ring_nets.ring_loads(ring_nets.read_capacitors(str(path)))


def test_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        ring_nets.read_capacitors(str(tmp_path / "none.spice"))
    path = tmp_path / "gro_core.spice"
    for text in ["Cw0 P0 VSS ten\n", "Cw0 P0 VSS\n", "Cw0 P0 VSS 1e-15 extra\n",
                 "Cw0 P0 VSS nan\n", "Cw0 P0 VSS -1e-15\n", "Cw0 P0 VSS\n+ 1e-15\n",
                 "* no capacitors\n", ""]:
        path.write_text(text)
        with pytest.raises(MeasureError):
            ring_nets.read_capacitors(str(path))


def test_main_report(tmp_path, capsys):
    path = tmp_path / "gro_core.spice"
    totals = equal_ring()
    totals["P1"] = 10.2
    path.write_text(netlist(totals))
    assert ring_nets.main([str(path)]) == 0
    output = capsys.readouterr().out
    assert "P1 10.200 10.200 0.000".split() in [line.split() for line in output.splitlines()]
    assert "spread = 2.00 % (P1 over P0)" in output
    assert ring_nets.main([str(tmp_path / "none.spice")]) == 1
