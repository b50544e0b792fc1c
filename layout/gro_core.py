# Layout of gro_core
import math
import sys

import klayout.db as db

# Return plate of the Vc decap, "VSS" or "VDD"
DECAP_RETURN = "VSS"

# Device sizes as in the schematics: total width, fingers, length in um
SIZES = {
    # gro_cell
    "pair": (2.0, 2, 0.15),               # XM1, XM2
    "switch": (4.0, 4, 0.15),             # XM0
    "cross": (2.4, 2, 0.15),              # XM3, XM4
    "load": (3.5, 2, 0.35),               # XM5, XM6, low Vt
    "triode": (0.42, 1, 1.0),             # XM7, XM8
    # phase_out
    "clamp_input": (2.0, 2, 0.15),        # XLP1, XLN1
    "clamp_switch": (4.0, 4, 0.15),       # XLP2, XLN2
    "clamp_strength": (1.0, 1, 0.15),     # XLN3
    "converter_n": (1.0, 1, 0.15),        # XDA, XDC
    "converter_p": (1.0, 1, 0.15),        # XDB, XDD
    "inverter_n": (0.5, 1, 0.15),         # XI2
    "inverter_p": (1.0, 1, 0.15),         # XI1
    # gro_core
    "dts_load_n": (5.84, 4, 0.15),        # XL1N to XL3N
    "dts_load_p": (4.0, 4, 0.15),         # XL1P to XL3P
    "driver_first_n": (56.0, 14, 0.15),   # XE2
    "driver_first_p": (1.0, 2, 0.15),     # XE1
    "driver_second_p": (48.0, 12, 0.15),  # XE3
    "driver_second_n": (1.0, 2, 0.15),    # XE4
    "decap": (22.2, 4, 22.2),             # XCV1 to XCV4
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
}
LABELS = {"met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}
PINS = {"met1": (68, 16), "met2": (69, 16), "met3": (70, 16), "met4": (71, 16)}

# Geometry in um
REGION = 0.40        # source or drain width, one contact and its spacing to the gate
SLOT = 0.50          # pitch of the straps beside a band
TRACK = 0.50         # pitch of the vertical met2 tracks
STRIP_GAP = 0.45     # diffusion gap between strips of one band
CELL_MARGIN = 0.45   # from a cell's edge to its outermost diffusion or track
CHANNEL_PITCH = 1.0  # pitch of the met3 tracks between the rows
CHANNEL_TRACKS = 13

SUPPLIES = ("VSS", "VDD")
RING = ["P0", "N0", "P1", "N1", "P2", "N2", "P3", "N3"]

# Ring connections in the channel's pairs of tracks, counted from the lower row
CHANNEL_ORDER = [1, 0, 2, 3]


def snap(value):
    """Round to the 5 nm grid."""
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("gro_core")
        self.layer = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_layer = {name: self.layout.layer(*spec) for name, spec in LABELS.items()}
        self.pin_layer = {name: self.layout.layer(*spec) for name, spec in PINS.items()}
        self.gate_count = 0
        self.frame = db.DTrans()

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(left, bottom, right, top).transformed(self.frame))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x1, y1, x2, y2, name):
        pin = db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)).transformed(self.frame)
        self.top.shapes(self.pin_layer[layer]).insert(pin)
        text = db.DText(name, db.DTrans(pin.center().x, pin.center().y))
        self.top.shapes(self.label_layer[layer]).insert(text)

    def strap(self, xs, y):
        """A thin met1 strap through the pads at xs, filled where two pads nearly meet."""
        xs = sorted(xs)
        self.box("met1", xs[0], y - 0.085, xs[-1], y + 0.085)
        for left, right in zip(xs, xs[1:]):
            if right - left < 0.6:
                self.box("met1", left, y - 0.145, right, y + 0.145)

    # Cut stacks, each with the enclosures of the kit's rules
    def mcon(self, x, y):
        self.square("li", x, y, 0.33)
        self.square("mcon", x, y, 0.17)
        self.square("met1", x, y, 0.29)

    def via1(self, x, y):
        self.square("met1", x, y, 0.32)
        self.square("via1", x, y, 0.15)
        self.square("met2", x, y, 0.32)

    def via2(self, x, y):
        self.square("met2", x, y, 0.37)
        self.square("via2", x, y, 0.20)
        self.square("met3", x, y, 0.37)

    def via3(self, x, y):
        self.square("met3", x, y, 0.38)
        self.square("via3", x, y, 0.20)
        self.square("met4", x, y, 0.33)


class Strip:
    """One diffusion with its gates: regions[i] and regions[i+1] sit either side of gates[i]."""

    def __init__(self, regions, gates, width, length=0.15):
        assert len(regions) == len(gates) + 1
        self.regions = regions
        self.gates = gates
        self.width = width
        self.length = length

    @property
    def extent(self):
        return len(self.regions) * REGION + len(self.gates) * self.length

    def region_x(self, i):
        return i * (REGION + self.length) + REGION / 2

    def gate_x(self, i):
        return (i + 1) * REGION + i * self.length + self.length / 2


def fingers(outer, inner, gate, size):
    """One device as a strip of fingers, outer regions at both ends for an even count."""
    width, count, length = SIZES[size]
    regions = [outer if i % 2 == 0 else inner for i in range(count + 1)]
    return Strip(regions, [gate] * count, width / count, length)


def halves(common, left, right, gates, size):
    """Two devices as mirror images either side of the axis, common regions innermost."""
    width, count, length = SIZES[size]
    regions = [common if (count - i) % 2 == 0 else left for i in range(count + 1)]
    mirror = [common if i % 2 == 0 else right for i in range(count + 1)]
    return [Strip(regions, [gates[0]] * count, width / count, length),
            Strip(mirror, [gates[1]] * count, width / count, length)]


class Band:
    """A row of strips of one type, gate straps below, drain straps over the diffusion and above."""

    def __init__(self, kind, strips):
        self.kind = kind            # "n", "p" or "plvt"
        self.strips = strips

    @property
    def extent(self):
        return sum(s.extent for s in self.strips) + STRIP_GAP * (len(self.strips) - 1)


def pack(spans, partner, gap=0.35):
    """Assign (key, left, right) spans to slots, left edge first, a span's mirror in its slot."""
    by_key = {key: (left, right) for key, left, right in spans}
    slots, placed = [], {}

    def fits(used, left, right):
        return all(right + gap <= low or high + gap <= left for low, high in used)

    for key, left, right in sorted(spans, key=lambda s: (s[1], s[0])):
        if key in placed:
            continue
        unit = [key]
        other = partner.get(key)
        if other in by_key and other != key and other not in placed:
            low, high = by_key[other]
            if right + gap <= low or high + gap <= left:
                unit.append(other)
        for index, used in enumerate(slots + [[]]):
            if all(fits(used, *by_key[k]) for k in unit):
                if index == len(slots):
                    slots.append([])
                slots[index] += [by_key[k] for k in unit]
                placed.update({k: index for k in unit})
                break
    return placed, len(slots)


class Column:
    """One cell of a row: bands over the VSS rail, tracks in met2, straps in met1."""

    def __init__(self, name, cell, nets=None, dummy=False):
        n_bands, p_bands, slots, mirror = cell
        self.name = name
        self.nets = dict(nets or {})
        if dummy:
            n_bands = [Band(b.kind, [self._tie(s, "VSS") for s in b.strips]) for b in n_bands]
            p_bands = [Band(b.kind, [self._tie(s, "VDD") for s in b.strips]) for b in p_bands]
            slots, mirror = ["VSS", "VDD"], []
        self.n_bands, self.p_bands = n_bands, p_bands
        self.slots = [slot if isinstance(slot, tuple) else (slot,) if slot else ()
                      for slot in slots]
        self.mirror = [(self.key(a), self.key(b)) for a, b in mirror]
        extents = [b.extent for b in n_bands + p_bands]
        extents.append((len(self.slots) - 1) * TRACK + 0.32)
        # Even tenths keep the cell's axis on the grid, so that both halves mirror exactly
        self.width = math.ceil((max(extents) + 2 * CELL_MARGIN) / 0.1 - 1e-6) * 0.1
        self.x = 0.0
        self.track_x = {}
        self.track_span = {}
        self.track_extent = {}

    @staticmethod
    def _tie(strip, rail):
        return Strip([rail] * len(strip.regions), [rail] * len(strip.gates),
                     strip.width, strip.length)

    def key(self, role):
        # A role tied to a supply keeps its own strap and track, so that every copy of a cell
        # has the same wiring near the ring; a role mapped onto a signal joins that signal
        net = self.nets.get(role, role)
        return role if net != role and net in SUPPLIES else net

    def net(self, key):
        return self.nets.get(key, key)

    @property
    def axis(self):
        return self.x + self.width / 2

    def place_tracks(self):
        start = self.axis - (len(self.slots) - 1) * TRACK / 2
        owner = {}
        for i, roles in enumerate(self.slots):
            for role in roles:
                key = self.key(role)
                if owner.setdefault(key, role) == role:
                    self.track_x.setdefault(key, []).append(snap(start + i * TRACK))

    def connect(self, key, y, x=None):
        """Extend the key's tracks, or the one at x, to y."""
        for tx in self.track_x[key]:
            if x is None or abs(tx - x) < 1e-6:
                self.track_span.setdefault((key, tx), []).append(y)

    def height(self, bands):
        return sum(self._layout_band(band, None, 0) for band in bands)

    def draw_band(self, drawing, band, bottom):
        return self._layout_band(band, drawing, bottom)

    def _layout_band(self, band, drawing, bottom):
        left = snap(self.axis - band.extent / 2)
        diff_width = max(s.width for s in band.strips)
        partner = dict(self.mirror + [(b, a) for a, b in self.mirror])

        # Terminals: gates below the diffusion, sources and drains above
        gates, regions = [], []
        x = left
        for strip in band.strips:
            for i, role in enumerate(strip.gates):
                gates.append((self.key(role), x + strip.gate_x(i), strip))
            for i, role in enumerate(strip.regions):
                regions.append((self.key(role), x + strip.region_x(i), strip))
            x += strip.extent + STRIP_GAP

        def spans(terminals):
            by_key = {}
            for key, tx, _ in terminals:
                by_key.setdefault(key, []).append(tx)
            for key, xs in by_key.items():
                xs += self.track_x.get(key, [])
            return [(key, min(xs) - 0.16, max(xs) + 0.16) for key, xs in by_key.items()]

        gate_slots, gate_count = pack(spans(gates), partner)
        region_slots, region_count = pack(spans(regions), partner)
        gate_line = {key: bottom + 0.25 + (gate_count - 1 - slot) * SLOT
                     for key, slot in gate_slots.items()}
        pad_y = bottom + 0.25 + (gate_count - 1) * SLOT + 0.5
        diff_y = pad_y + 0.335
        # Drain straps run over the diffusion where it has room, so that the li stays short
        over = max(1, int((diff_width - 0.5) / SLOT + 1e-6) + 1)
        slot_y = [diff_y + 0.25 + k * SLOT if k < over
                  else diff_y + diff_width + 0.4 + (k - over) * SLOT for k in range(region_count)]
        region_line = {key: slot_y[slot] for key, slot in region_slots.items()}
        top = max(slot_y[-1] + 0.25, diff_y + diff_width + 0.2)
        if drawing is None:
            return top - bottom

        # Diffusion, gates and contacts
        x = left
        for strip in band.strips:
            drawing.box("diff", x, diff_y, x + strip.extent, diff_y + strip.width)
            contacts = max(1, int((strip.width - 0.12 - 0.17) / 0.34 + 1e-6) + 1)
            first = snap(diff_y + (strip.width - (contacts - 1) * 0.34) / 2)
            for i in range(len(strip.regions)):
                cx = x + strip.region_x(i)
                for k in range(contacts):
                    drawing.square("licon", cx, first + k * 0.34, 0.17)
            for i in range(len(strip.gates)):
                gx = x + strip.gate_x(i)
                half = strip.length / 2
                pad_half = max(half, 0.135)
                drawing.box("poly", gx - half, pad_y, gx + half, diff_y + strip.width + 0.13)
                drawing.box("poly", gx - pad_half, pad_y - 0.165, gx + pad_half, pad_y + 0.165)
                drawing.square("licon", gx, pad_y, 0.17)
                drawing.gate_count += 1
            if band.kind == "plvt":
                drawing.box("lvtn", x - 0.3, pad_y - 0.3, x + strip.extent + 0.3,
                            diff_y + strip.width + 0.3)
            x += strip.extent + STRIP_GAP
        drawing.box("npc", left - 0.05, pad_y - 0.185, left + band.extent + 0.05, pad_y + 0.185)

        # Straps to the tracks
        for key, gx, _ in gates:
            y = gate_line[key]
            drawing.square("li", gx, pad_y, 0.33)
            drawing.box("li", gx - 0.085, y, gx + 0.085, pad_y)
            drawing.mcon(gx, y)
        for key, rx, strip in regions:
            y = region_line[key]
            drawing.box("li", rx - 0.165, min(diff_y + 0.04, y - 0.165), rx + 0.165,
                        max(diff_y + strip.width - 0.04, y + 0.165))
            drawing.mcon(rx, y)
        for lines, terminals in ((gate_line, gates), (region_line, regions)):
            for key, y in lines.items():
                xs = [tx for k, tx, _ in terminals if k == key]
                for tx in self.track_x.get(key, []):
                    xs.append(tx)
                    drawing.via1(tx, y)
                    self.connect(key, y, tx)
                drawing.strap(xs, y)
        return top - bottom

    def draw_tracks(self, drawing):
        # A mirror pair of ring tracks spans the same height, so that both carry the same metal
        for a, b in self.mirror:
            if a in RING and b in RING:
                ys = self.track_span[(a, self.track_x[a][0])] + \
                     self.track_span[(b, self.track_x[b][0])]
                self.track_extent[a] = self.track_extent[b] = (min(ys), max(ys))
        for (key, x), ys in self.track_span.items():
            ys = sorted(ys)
            low, high = self.track_extent.get(key, (ys[0], ys[-1]))
            drawing.box("met2", x - 0.1, low - 0.16, x + 0.1, high + 0.16)

            # Fill between pads that nearly meet, to avoid a notch
            for below, above in zip(ys, ys[1:]):
                if above - below < 0.6:
                    drawing.box("met2", x - 0.16, below, x + 0.16, above)


def gro_cell():
    # Each pair as two mirror halves, the half driving OUTN left of the axis
    pair = halves("TAIL", "OUTN", "OUTP", ("INP", "INN"), "pair")
    switch = fingers("VSS", "TAIL", "EN", "switch")
    cross = halves("VDD", "OUTN", "OUTP", ("OUTP", "OUTN"), "cross")
    triode = halves("VDD", "OUTN", "OUTP", ("VSS", "VSS"), "triode")
    load = halves("VDD", "OUTN", "OUTP", ("VC", "VC"), "load")
    n_bands = [Band("n", pair), Band("n", [switch])]
    p_bands = [Band("p", cross), Band("p", triode), Band("plvt", load)]
    # Empty slots keep the ring tracks a micron from their neighbours, which roughly halves their
    # sidewall capacitance
    slots = ["VDD", "EN", "VSS", "INP", None, "OUTN", None, ("TAIL", "VC"), None, "OUTP", None,
             "INN", "VSS", "EN", "VDD"]
    return n_bands, p_bands, slots, [("INP", "INN"), ("OUTN", "OUTP")]


def phase_out():
    # Clamps and converter inputs next to the channel, P on the left and N mirrored on the right
    clamp_p = fingers("P", "LP", "VDD", "clamp_input")
    clamp_n = fingers("N", "LN", "VDD", "clamp_input")
    converter_n = halves("VSS", "O", "X", ("P", "N"), "converter_n")
    switch_p = fingers("VSS", "LP", "LOWP", "clamp_switch")
    switch_n = fingers("LS", "LN", "LOWN", "clamp_switch")
    strength = fingers("LS", "VSS", "VDD", "clamp_strength")
    inverter_n = fingers("OUT", "VSS", "O", "inverter_n")
    load_n = fingers("VSS", "VSS", "LOADN", "dts_load_n")
    converter_p = halves("VDD", "O", "X", ("X", "X"), "converter_p")
    inverter_p = fingers("OUT", "VDD", "O", "inverter_p")
    load_p = fingers("VDD", "VDD", "LOADP", "dts_load_p")
    n_bands = [Band("n", [clamp_p] + converter_n + [clamp_n]), Band("n", [switch_p, switch_n]),
               Band("n", [strength, inverter_n, load_n])]
    p_bands = [Band("p", converter_p + [inverter_p]), Band("p", [load_p])]
    # P and N two tracks in from the edges, clear of the ring tracks of the stages beside
    slots = ["LOWP", "LP", "P", "VSS", "O", "VDD", "OUT", ("LOADN", "LOADP"), "X", "LS", "N", "LN",
             "LOWN"]
    return n_bands, p_bands, slots, [("P", "N"), ("LP", "LN"), ("LOWP", "LOWN"), ("O", "X")]


def driver():
    first_n = fingers("VSS", "ENB", "EN", "driver_first_n")
    second_n = fingers("ENI", "VSS", "ENB", "driver_second_n")
    first_p = fingers("VDD", "ENB", "EN", "driver_first_p")
    second_p = fingers("VDD", "ENI", "ENB", "driver_second_p")
    n_bands = [Band("n", [first_n]), Band("n", [second_n])]
    p_bands = [Band("p", [first_p]), Band("p", [second_p])]
    return n_bands, p_bands, ["EN", "VDD", "ENB", "ENI", "VSS"], []


def rail(drawing, y, left, right, kind):
    """A met1 rail over a tap strip, ptap for VSS and ntap for VDD."""
    implant = "psdm" if kind == "VSS" else "nsdm"
    drawing.box("tap", left, y - 0.15, right, y + 0.15)
    drawing.box(implant, left - 0.125, y - 0.275, right + 0.125, y + 0.275)
    drawing.box("li", left, y - 0.165, right, y + 0.165)
    x = left + 0.25
    while x < right - 0.2:
        drawing.square("licon", x, y, 0.17)
        drawing.square("mcon", x, y, 0.17)
        x += 0.5
    drawing.box("met1", left, y - 0.25, right, y + 0.25)


def draw_row(drawing, columns, base):
    """Stack each column's NMOS up from the VSS rail at base and its PMOS on; return the y's."""
    x = columns[0].x
    for column in columns:
        column.x = x
        column.place_tracks()
        x += column.width
    n_height = max(c.height(c.n_bands) for c in columns)
    p_height = max(c.height(c.p_bands) for c in columns)
    mid_y = base + 0.5 + n_height + 0.45
    p_bottom = mid_y + 0.8
    vdd_y = p_bottom + p_height + 0.6
    left, right = columns[0].x, x

    # Wells, implants and rails, with a second substrate tap above the NMOS to keep every
    # NMOS within the latch-up distance of a tap
    drawing.box("nsdm", left, base + 0.275, right, mid_y - 0.275)
    drawing.box("psdm", left, mid_y + 0.275, right, vdd_y - 0.275)
    drawing.box("nwell", left - 0.3, mid_y + 0.5, right + 0.3, vdd_y + 0.6)
    rail(drawing, base, left, right, "VSS")
    rail(drawing, mid_y, left, right, "VSS")
    rail(drawing, vdd_y, left, right, "VDD")

    # NMOS from the outer rail, where the channel is, and PMOS from the middle
    for column in columns:
        y = base + 0.5
        for band in column.n_bands:
            y += column.draw_band(drawing, band, y)
        y = p_bottom
        for band in column.p_bands:
            y += column.draw_band(drawing, band, y)

        # Supplies to their rails, roles tied to a supply away from the channel
        for key, xs in column.track_x.items():
            rails = {"VSS": [mid_y], "VDD": [vdd_y]}.get(column.net(key), [])
            for x in xs:
                for y in rails:
                    drawing.via1(x, y)
                    column.connect(key, y, x)
    return {"base": base, "mid": mid_y, "vdd": vdd_y, "left": left, "right": right}


class Row:
    """A row of cells drawn in its own frame, the channel below its base rail."""

    def __init__(self, frame, columns):
        self.frame = frame
        self.columns = columns

    def draw(self, drawing, base):
        drawing.frame = self.frame
        self.levels = draw_row(drawing, self.columns, base)
        drawing.frame = db.DTrans()
        return self.levels

    def to_actual(self, x, y):
        point = self.frame * db.DPoint(x, y)
        return point.x, point.y

    def to_own(self, x, y):
        point = self.frame.inverted() * db.DPoint(x, y)
        return point.x, point.y

    def taps(self):
        """(net, actual x, column, own x) for every ring track of the row."""
        found = []
        for column in self.columns:
            for key, xs in column.track_x.items():
                if key in RING:
                    for x in xs:
                        found.append((key, self.to_actual(x, 0)[0], column, x))
        return found


def ring_columns(stages, nets):
    """A row in ring order, with a dummy at each end so that every stage has the same neighbours."""
    gro, out = gro_cell(), phase_out()
    columns = [Column("dummy_left", out, dummy=True)]
    for stage in stages:
        columns.append(Column(f"stage{stage}", gro, nets[f"stage{stage}"]))
        columns.append(Column(f"out{stage}", out, nets[f"out{stage}"]))
    columns.append(Column("dummy_right", gro, dummy=True))
    return columns


def ring_nets():
    nets = {}
    for stage in range(4):
        # stage 0 takes the ring's crossed connection
        inputs = (RING[2 * stage - 2], RING[2 * stage - 1]) if stage else ("N3", "P3")
        nets[f"stage{stage}"] = {"INP": inputs[0], "INN": inputs[1], "OUTP": RING[2 * stage],
                                 "OUTN": RING[2 * stage + 1],
                                 "EN": "ENI" if stage == 1 else "VDD"}
        # The prescaler's clock input loads DTS0 from outside, so stage 0's replica load is tied off
        low = {0: ("VSS", "ENB"), 1: ("ENB", "VSS")}.get(stage, ("VSS", "VSS"))
        load = ("VSS", "VDD") if stage == 0 else (f"DTS{stage}", f"DTS{stage}")
        nets[f"out{stage}"] = {"P": RING[2 * stage], "N": RING[2 * stage + 1], "LOWP": low[0],
                               "LOWN": low[1], "OUT": f"DTS{stage}", "LOADN": load[0],
                               "LOADP": load[1]}
    return nets


def channel_y(track):
    """Track 0 lies over the lower row's base rail and the last over the upper row's."""
    return snap((track - (CHANNEL_TRACKS - 1) / 2) * CHANNEL_PITCH)


def plan_channel(lower, upper):
    """Each ring net's track, window and drops, in actual coordinates.

    All windows have one length and every ring track lies between its partner and a VSS shield.
    The pair next to the lower row takes the connection with two drops from it and the next
    pair the one with three, and the upper row mirrors that, so that the drops of every net
    add up to the same length. Each drop runs on to the far track of its pair.
    """
    taps = [(row, *tap) for row in (lower, upper) for tap in row.taps()]
    track = {}
    for pair, connection in enumerate(CHANNEL_ORDER):
        near, far = 3 * pair + 1, 3 * pair + 2
        positive, negative = RING[2 * connection:2 * connection + 2]
        track[positive], track[negative] = (near, far) if connection < 2 else (far, near)

    # Windows over the taps of both polarities, as long as the longest connection
    spread = {}
    for connection in range(4):
        xs = [x for _, net, x, _, _ in taps if net in RING[2 * connection:2 * connection + 2]]
        spread[connection] = (min(xs), max(xs))
    length = snap(max(high - low for low, high in spread.values()) + 0.8)
    window = {}
    for connection, (low, high) in spread.items():
        middle = snap((low + high) / 2)
        for net in RING[2 * connection:2 * connection + 2]:
            window[net] = (middle - length / 2, middle + length / 2)

    drops = []
    for row, net, x, column, own_x in taps:
        connection = RING.index(net) // 2
        pair_tracks = sorted(track[n] for n in RING[2 * connection:2 * connection + 2])
        end = pair_tracks[1] if row is lower else pair_tracks[0]
        drops.append((row, column, net, x, own_x, channel_y(track[net]), channel_y(end)))
    return track, window, drops


def colliding(drops, lower):
    """Whether a drop from the lower row would meet one from the upper row in met2."""
    ups = [(d[3], d[6]) for d in drops if d[0] is lower]
    downs = [(d[3], d[6]) for d in drops if d[0] is not lower]
    return any(abs(xa - xb) < 0.52 and top + 0.2 > bottom - 0.2
               for xa, top in ups for xb, bottom in downs)


def rows(nets, shift):
    """The upper row in place and the lower row turned about a point shifted by shift."""
    upper = Row(db.DTrans(), ring_columns((2, 3), nets))
    width = sum(c.width for c in upper.columns)
    lower = Row(db.DTrans(2, False, db.DVector(snap(width + 2 * shift), 0)),
                ring_columns((0, 1), nets))
    return lower, upper


def place_rows(drawing, nets, base):
    """Draw both rows with the smallest shift between them that keeps their drops apart."""
    for step in range(120):
        shift = 0.05 * ((step + 1) // 2) * (-1) ** step
        lower, upper = rows(nets, shift)
        scratch = Drawing()
        upper.draw(scratch, base)
        lower.draw(scratch, base)
        if not colliding(plan_channel(lower, upper)[2], lower):
            break
    else:
        raise RuntimeError("no shift between the rows keeps the drops apart")
    lower, upper = rows(nets, shift)
    upper.draw(drawing, base)
    lower.draw(drawing, base)
    return lower, upper


def draw_channel(drawing, lower, upper, strap_left):
    """Drops, ring tracks, fill and shields; return the x of the VSS strap on the right."""
    track, window, drops = plan_channel(lower, upper)

    # Drops from the ring tracks, each with its via on its own track
    for row, column, net, x, own_x, own_y, end_y in drops:
        drawing.frame = row.frame
        for y in (own_y, end_y):
            column.connect(net, row.to_own(x, y)[1], own_x)
        drawing.via2(own_x, row.to_own(x, own_y)[1])
    drawing.frame = db.DTrans()

    # Ring tracks, filled between vias that nearly meet
    strap_right = snap(max(high for _, high in window.values()) + 1.4)
    for net in RING:
        low, high = window[net]
        y = channel_y(track[net])
        drawing.box("met3", low, y - 0.15, high, y + 0.15)
        drawing.label("met3", low, y - 0.15, low + 0.3, y + 0.15, net)
        vias = sorted(d[3] for d in drops if d[2] == net)
        for left, right in zip(vias, vias[1:]):
            if right - left < 0.7:
                drawing.box("met3", left, y - 0.185, right, y + 0.185)

        # Fill the rest of the row with VSS, so that every drop crosses the same tracks
        for start, end, x in ((strap_left - 0.2, low - 0.5, strap_left),
                              (high + 0.5, strap_right + 0.2, strap_right)):
            drawing.box("met3", start, y - 0.15, end, y + 0.15)
            drawing.via2(x, y)

    # Shields between the pairs and over both base rails
    for index in range(0, CHANNEL_TRACKS, 3):
        y = channel_y(index)
        drawing.box("met3", strap_left - 0.2, y - 0.15, strap_right + 0.2, y + 0.15)
        drawing.via2(strap_left, y)
        drawing.via2(strap_right, y)
    drawing.box("met2", strap_right - 0.1, channel_y(0) - 0.16, strap_right + 0.1,
                channel_y(CHANNEL_TRACKS - 1) + 0.16)
    for y in (channel_y(0), channel_y(CHANNEL_TRACKS - 1)):
        drawing.via1(strap_right, y)
    return strap_right


def draw_driver(drawing, lower):
    """EN driver beyond stage 1's supply rail, its outputs on two met1 lines between them."""
    stage1 = next(c for c in lower.columns if c.name == "stage1")
    vdd = lower.levels["vdd"]
    column = Column("driver", driver())
    column.x = snap(stage1.axis - column.width / 2)
    driver_row = Row(lower.frame, [column])
    levels = driver_row.draw(drawing, vdd + 2.1)

    # Join the EN users to the driver
    drawing.frame = lower.frame
    users = [c for c in lower.columns + [column] if "ENI" in c.track_x or "ENB" in c.track_x]
    for net, y in (("ENI", vdd + 0.8), ("ENB", vdd + 1.3)):
        xs = [x for c in users for x in c.track_x.get(net, [])]
        drawing.box("met1", min(xs), y - 0.16, max(xs), y + 0.16)
        for user in users:
            for x in user.track_x.get(net, []):
                drawing.via1(x, y)
                user.connect(net, y, x)

    # Label the EN input at the driver's outer edge
    x = column.track_x["EN"][0]
    y = levels["vdd"] + 0.6
    column.connect("EN", y, x)
    drawing.label("met2", x - 0.1, y - 0.16, x + 0.1, y + 0.16, "EN")
    drawing.frame = db.DTrans()
    return driver_row


def draw_vc(drawing, lower, upper, spine_x):
    """VC straps over every stage in met3, joined by a met4 spine; return their y's."""
    strap_ys = []
    for row in (lower, upper):
        drawing.frame = row.frame
        vdd = row.levels["vdd"]
        for column in row.columns:
            for x in column.track_x.get("VC", []):
                drawing.via2(x, vdd)
                column.connect("VC", vdd, x)
        drawing.frame = db.DTrans()
        ends = [row.to_actual(row.levels[side], vdd) for side in ("left", "right")]
        start, y = min(x for x, _ in ends), ends[0][1]
        drawing.box("met3", start, y - 0.3, spine_x + 0.3, y + 0.3)
        drawing.via3(spine_x, y)
        strap_ys.append(y)
    drawing.label("met3", start, y - 0.3, start + 0.6, y + 0.3, "VC")
    return strap_ys


def draw_supplies(drawing, lower, upper, driver_row, strap_vss, strap_vdd):
    """Supply straps left of the rows, joining the rails of both rows and of the driver."""
    def left_end(row, levels, rail):
        return min(row.to_actual(levels[side], levels[rail]) for side in ("left", "right"))

    rails_vss, rails_vdd = [], []
    for row, rails in ((upper, ("base", "mid")), (lower, ("base", "mid")),
                       (driver_row, ("base", "mid"))):
        rails_vss += [left_end(row, row.levels, rail) for rail in rails]
    for row in (upper, lower, driver_row):
        rails_vdd.append(left_end(row, row.levels, "vdd"))
    for strap, rails in ((strap_vss, rails_vss), (strap_vdd, rails_vdd)):
        for end, y in rails:
            drawing.box("met1", strap_vdd - 0.3, y - 0.25, end, y + 0.25)
            drawing.via1(strap, y)
        ys = [y for _, y in rails]
        drawing.box("met2", strap - 0.1, min(ys) - 0.16, strap + 0.1, max(ys) + 0.16)
    for name, (_, y) in (("VSS", rails_vss[0]), ("VDD", rails_vdd[0])):
        drawing.label("met1", strap_vdd - 0.3, y - 0.25, strap_vdd + 0.2, y + 0.25, name)


def draw_decap(drawing, upper, spine_x, vc_ys):
    """Vc decap beside the rows, its bottom plate on the return rail and its top on VC."""
    side, count, _ = SIZES["decap"]
    per_row = 2
    plate_left = spine_x + 2.5
    plate_top = max(vc_ys) + 0.3
    cap_pitch = side + 1.2
    cap_left = plate_left + 1.2
    plate_right = cap_left + (per_row - 1) * cap_pitch + side + 0.3
    plate_bottom = plate_top - 0.6 - (count // per_row - 1) * cap_pitch - side
    drawing.box("met3", plate_left, plate_bottom, plate_right, plate_top)
    cap_rows = []
    for j in range(count // per_row):
        cy = plate_bottom + 0.3 + j * cap_pitch
        for i in range(per_row):
            cx = cap_left + i * cap_pitch
            drawing.box("capm", cx, cy, cx + side, cy + side)
            for k in range(int((side - 1.0) / 1.06)):
                drawing.square("via3", cx + 1.0 + k * 1.06, cy + side / 2, 0.2)
        drawing.box("met4", cap_left + 0.5, cy + side / 2 - 0.5,
                    cap_left + (per_row - 1) * cap_pitch + side - 0.5, cy + side / 2 + 0.5)
        cap_rows.append(cy + side / 2)

    # Return from the upper row's rails
    mid = upper.to_actual(0, upper.levels["mid"])[1]
    vdd = upper.to_actual(0, upper.levels["vdd"])[1]
    return_y = mid if DECAP_RETURN == "VSS" else vdd
    row_right = upper.to_actual(upper.levels["right"], 0)[0]
    for y in (mid, vdd):
        drawing.box("met1", row_right, y - 0.25, plate_left + 0.6, y + 0.25)
    drawing.via1(plate_left + 0.4, return_y)
    drawing.via2(plate_left + 0.4, return_y)

    # VC down the spine and across to the top plates
    join_y = cap_rows[-1]
    drawing.box("met4", spine_x - 0.5, min(vc_ys + [join_y]) - 0.5, spine_x + 0.5,
                max(vc_ys + [join_y]) + 0.5)
    drawing.box("met4", spine_x - 0.5, join_y - 0.5, cap_left + 1.5, join_y + 0.5)
    drawing.box("met4", cap_left + 0.5, min(cap_rows) - 0.5, cap_left + 1.5, max(cap_rows) + 0.5)


def build():
    drawing = Drawing()

    # Stages 0 and 1 in the lower row turned through 180 degrees, 2 and 3 in the upper row
    lower, upper = place_rows(drawing, ring_nets(), channel_y(CHANNEL_TRACKS - 1))
    corners = [row.to_actual(row.levels[side], 0)[0]
               for row in (lower, upper) for side in ("left", "right")]
    strap_vss, strap_vdd = min(corners) - 1.0, min(corners) - 1.6

    # Channel, driver, VC, supplies and decap
    strap_right = draw_channel(drawing, lower, upper, strap_vss)
    driver_row = draw_driver(drawing, lower)
    spine_x = max(corners + [strap_right]) + 1.2
    vc_ys = draw_vc(drawing, lower, upper, spine_x)
    draw_supplies(drawing, lower, upper, driver_row, strap_vss, strap_vdd)
    draw_decap(drawing, upper, spine_x, vc_ys)

    # Tracks, with the DTS0 port on stage 0's converter output
    for row in (lower, upper, driver_row):
        drawing.frame = row.frame
        for column in row.columns:
            column.draw_tracks(drawing)
    out0 = next(c for c in lower.columns if c.name == "out0")
    x = out0.track_x["DTS0"][0]
    y = max(out0.track_span[("DTS0", x)])
    drawing.frame = lower.frame
    drawing.label("met2", x - 0.1, y - 0.16, x + 0.1, y + 0.16, "DTS0")
    drawing.frame = db.DTrans()
    return drawing


def main():
    output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/gro_core.gds"
    drawing = build()
    drawing.layout.write(output)
    box = drawing.top.dbbox()
    print(f"layout: wrote {output}, {box.width():.2f} um x {box.height():.2f} um, "
          f"{drawing.gate_count} gates")


if __name__ == "__main__":
    main()
