"""Wiring capacitance of the ring nets in the extracted gro_core."""
import math
import sys

from measure.common import MeasureError

NETLIST = "build/extracted/gro_core.spice"
RING = ["P0", "N0", "P1", "N1", "P2", "N2", "P3", "N3"]
GROUNDS = ("0", "VSS", "VDD")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9}


def farads(text):
    """A SPICE capacitance, plain or with one scale letter (1.5e-16, 0.15f)."""
    number, scale = text, 1.0
    if text[-1:].lower() in SCALE:
        number, scale = text[:-1], SCALE[text[-1].lower()]
    try:
        value = float(number) * scale
    except ValueError as error:
        raise MeasureError(f"not a capacitance: {text!r}") from error
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"capacitance out of range: {text!r}")
    return value


def read_capacitors(path):
    """(node, node, farads) for every capacitor of the netlist."""
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"no extracted netlist: {error}") from error
    capacitors = []
    previous = ""
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if fields and fields[0].startswith("+") and previous[:1] in ("C", "c"):
                raise MeasureError(f"{path}:{number}: continued capacitor line")
            if fields and fields[0][0] in ("C", "c"):
                if len(fields) != 4:
                    raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected 4")
                try:
                    capacitors.append((fields[1], fields[2], farads(fields[3])))
                except MeasureError as error:
                    raise MeasureError(f"{path}:{number}: {error}") from error
            if fields:
                previous = fields[0]
    if not capacitors:
        raise MeasureError(f"{path}: no capacitors")
    return capacitors


def ring_loads(capacitors, nets=RING):
    """{net: (to ground, to other nets)} in farads, supplies counted as ground."""
    loads = {net: [0.0, 0.0, 0] for net in nets}
    for first, second, value in capacitors:
        for net, other in ((first, second), (second, first)):
            if net in loads and other != net:
                loads[net][0 if other in GROUNDS else 1] += value
                loads[net][2] += 1
    missing = [net for net, (_, _, count) in loads.items() if count == 0]
    if missing:
        raise MeasureError(f"no capacitance on {', '.join(missing)}")
    return {net: (ground, others) for net, (ground, others, _) in loads.items()}


def spread(totals):
    """Largest total over smallest, less one, with the two nets."""
    largest = max(totals, key=totals.get)
    smallest = min(totals, key=totals.get)
    if totals[smallest] <= 0:
        raise MeasureError(f"{smallest} has no capacitance")
    return totals[largest] / totals[smallest] - 1, largest, smallest


def main(arguments):
    path = arguments[0] if arguments else NETLIST
    try:
        loads = ring_loads(read_capacitors(path))
        totals = {net: sum(parts) for net, parts in loads.items()}
        ratio, largest, smallest = spread(totals)
    except MeasureError as error:
        print(f"ring_nets: {error}", file=sys.stderr)
        return 1
    print(f"ring_nets: {path}")
    print(f"{'net':<4} {'total fF':>9} {'ground fF':>10} {'others fF':>10}")
    for net, (ground, others) in loads.items():
        print(f"{net:<4} {totals[net] * 1e15:9.3f} {ground * 1e15:10.3f} {others * 1e15:10.3f}")
    print(f"spread = {ratio * 100:.2f} % ({largest} over {smallest})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
