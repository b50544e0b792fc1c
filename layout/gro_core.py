# Layout of gro_core
import sys

import klayout.db as db

# Return plate of the Vc decap, "VSS" or "VDD"
DECAP_RETURN = "VSS"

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
CHANNEL_PITCH = 1.4
MIM_SIDE = 22.2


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

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((snap(x1), snap(x2)))
        bottom, top = sorted((snap(y1), snap(y2)))
        self.top.shapes(self.layer[layer]).insert(
            db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, size):
        x, y = snap(x), snap(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, x1, y1, x2, y2, name):
        self.top.shapes(self.pin_layer[layer]).insert(db.DBox(x1, y1, x2, y2))
        text = db.DText(name, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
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

    def mapped(self, nets):
        return Strip([nets.get(n, n) for n in self.regions],
                     [nets.get(n, n) for n in self.gates], self.width, self.length)


class Band:
    """A row of strips of one type, gate straps below, drain straps over the diffusion and above."""

    def __init__(self, kind, strips):
        self.kind = kind            # "n", "p" or "plvt"
        self.strips = strips

    @property
    def extent(self):
        return sum(s.extent for s in self.strips) + STRIP_GAP * (len(self.strips) - 1)


def pack(spans, gap=0.35):
    """Assign (net, left, right) spans to slots, left edge first, nets never sharing room."""
    slots = []
    placed = {}
    for net, left, right in sorted(spans, key=lambda s: s[1]):
        for index, end in enumerate(slots):
            if end + gap <= left:
                slots[index] = right
                placed[(net, left)] = index
                break
        else:
            slots.append(right)
            placed[(net, left)] = len(slots) - 1
    return placed, len(slots)


class Column:
    """One cell of the row: bands stacked over the VSS rail, tracks in met2, straps in met1."""

    def __init__(self, name, n_bands, p_bands, tracks, nets=None, dummy=False):
        self.name = name
        nets = nets or {}
        if dummy:
            self.n_bands = [Band(b.kind, [self._tie(s, "VSS") for s in b.strips]) for b in n_bands]
            self.p_bands = [Band(b.kind, [self._tie(s, "VDD") for s in b.strips]) for b in p_bands]
            tracks = ["VSS", "VDD"]
        else:
            self.n_bands = [Band(b.kind, [s.mapped(nets) for s in b.strips]) for b in n_bands]
            self.p_bands = [Band(b.kind, [s.mapped(nets) for s in b.strips]) for b in p_bands]
            tracks = [nets.get(t, t) for t in tracks]
        # A net mapped onto another keeps an empty slot, so that every copy has the same tracks
        self.track_names = []
        for net in tracks:
            self.track_names.append(None if net in self.track_names else net)
        extents = [b.extent for b in self.n_bands + self.p_bands]
        extents.append((len(self.track_names) - 1) * TRACK + 0.32)
        self.width = round((max(extents) + 2 * CELL_MARGIN) / 0.05 + 0.499) * 0.05
        self.x = 0.0
        self.track_x = {}
        self.track_span = {}

    @staticmethod
    def _tie(strip, rail):
        return Strip([rail] * len(strip.regions), [rail] * len(strip.gates),
                     strip.width, strip.length)

    def place_tracks(self):
        span = (len(self.track_names) - 1) * TRACK
        start = self.x + round((self.width - span) / 2 / 0.05) * 0.05
        for i, net in enumerate(self.track_names):
            if net is not None:
                self.track_x[net] = start + i * TRACK

    def connect(self, net, y):
        self.track_span.setdefault(net, []).append(y)

    def band_height(self, band):
        return self._layout_band(band, None, self.x, 0, self)

    def height(self, bands):
        return sum(self.band_height(band) for band in bands)

    def draw_band(self, drawing, band, bottom):
        return self._layout_band(band, drawing, self.x, bottom, self)

    @staticmethod
    def _layout_band(band, drawing, x0, bottom, column):
        left = x0 + round((column.width - band.extent) / 2 / 0.05) * 0.05
        diff_width = max(s.width for s in band.strips)

        # Terminals: gates below the diffusion, sources and drains above
        gates, regions = [], []
        x = left
        for strip in band.strips:
            for i, net in enumerate(strip.gates):
                gates.append((net, x + strip.gate_x(i), strip))
            for i, net in enumerate(strip.regions):
                regions.append((net, x + strip.region_x(i), strip))
            x += strip.extent + STRIP_GAP

        def spans(terminals):
            by_net = {}
            for net, tx, _ in terminals:
                xs = by_net.setdefault(net, [])
                xs.append(tx)
                if net in column.track_x:
                    xs.append(column.track_x[net])
            return [(net, min(xs) - 0.16, max(xs) + 0.16) for net, xs in by_net.items()]

        gate_slots, gate_count = pack(spans(gates))
        region_slots, region_count = pack(spans(regions))
        gate_line = {net: bottom + 0.25 + (gate_count - 1 - slot) * SLOT
                     for (net, _), slot in gate_slots.items()}
        pad_y = bottom + 0.25 + (gate_count - 1) * SLOT + 0.5
        diff_y = pad_y + 0.335
        # Drain straps run over the diffusion where it has room, so that the li stays short
        over = max(1, int((diff_width - 0.5) / SLOT + 1e-6) + 1)
        slot_y = [diff_y + 0.25 + k * SLOT if k < over
                  else diff_y + diff_width + 0.4 + (k - over) * SLOT for k in range(region_count)]
        region_line = {net: slot_y[slot] for (net, _), slot in region_slots.items()}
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
        for net, gx, _ in gates:
            y = gate_line[net]
            drawing.square("li", gx, pad_y, 0.33)
            drawing.box("li", gx - 0.085, y, gx + 0.085, pad_y)
            drawing.mcon(gx, y)
        for net, rx, strip in regions:
            y = region_line[net]
            drawing.box("li", rx - 0.165, min(diff_y + 0.04, y - 0.165), rx + 0.165,
                        max(diff_y + strip.width - 0.04, y + 0.165))
            drawing.mcon(rx, y)
        for lines, terminals in ((gate_line, gates), (region_line, regions)):
            for net, y in lines.items():
                xs = [tx for n, tx, _ in terminals if n == net]
                if net in column.track_x:
                    xs.append(column.track_x[net])
                    drawing.via1(column.track_x[net], y)
                    column.connect(net, y)
                drawing.strap(xs, y)
        return top - bottom


def gro_cell_bands():
    # Pairs as ABBA rows, P and N mirrored about the cell's axis
    pair_a = Strip(["OUTN", "TAIL", "OUTP"], ["INP", "INN"], 1.0)
    pair_b = Strip(["OUTP", "TAIL", "OUTN"], ["INN", "INP"], 1.0)
    switch = Strip(["VSS", "TAIL", "VSS", "TAIL", "VSS"], ["EN"] * 4, 1.0)
    cross = Strip(["OUTN", "VDD", "OUTP"], ["OUTP", "OUTN"], 0.6)
    load_a = Strip(["OUTN", "VDD", "OUTP"], ["VC", "VC"], 1.75, 0.35)
    load_b = Strip(["OUTP", "VDD", "OUTN"], ["VC", "VC"], 1.75, 0.35)
    triode = Strip(["OUTN", "VDD", "OUTP"], ["VSS", "VSS"], 0.42, 1.0)
    n_bands = [Band("n", [switch]), Band("n", [pair_a, pair_b])]
    p_bands = [Band("plvt", [load_a, load_b]), Band("p", [cross]), Band("p", [triode])]
    # Each ring net between two quiet tracks, and the N side mirroring the P side
    tracks = ["INP", "VSS", "OUTN", "VDD", "TAIL", "VC", "OUTP", "EN", "INN"]
    return n_bands, p_bands, tracks


def phase_out_bands():
    # clamps, P side on the left and N side mirrored on the right
    clamp_in_p = Strip(["P", "LP", "P"], ["VDD", "VDD"], 1.0)
    clamp_in_n = Strip(["N", "LN", "N"], ["VDD", "VDD"], 1.0)
    clamp_gate_p = Strip(["VSS", "LP", "VSS", "LP", "VSS"], ["LOWP"] * 4, 1.0)
    clamp_gate_n = Strip(["LS", "LN", "LS", "LN", "LS"], ["LOWN"] * 4, 1.0)
    clamp_strength = Strip(["LS", "VSS"], ["VDD"], 1.0)
    converter_n = Strip(["X", "VSS", "O"], ["N", "P"], 1.0)
    inverter_n = Strip(["OUT", "VSS"], ["O"], 0.5)
    load_n = Strip(["VSS"] * 5, ["LOADN"] * 4, 1.46)
    converter_p = Strip(["X", "VDD", "O"], ["X", "X"], 1.0)
    inverter_p = Strip(["OUT", "VDD"], ["O"], 1.0)
    load_p = Strip(["VDD"] * 5, ["LOADP"] * 4, 1.0)
    n_bands = [Band("n", [load_n]), Band("n", [clamp_gate_p, clamp_gate_n]),
               Band("n", [clamp_strength, converter_n, inverter_n]),
               Band("n", [clamp_in_p, clamp_in_n])]
    p_bands = [Band("p", [load_p]), Band("p", [converter_p, inverter_p])]
    tracks = ["P", "LOWP", "LP", "O", "VDD", "X", "OUT", "VSS", "LS", "LN", "LOWN", "N"]
    return n_bands, p_bands, tracks


def driver_bands():
    first_n = Strip(["VSS", "ENB"] * 7 + ["VSS"], ["EN"] * 14, 4.0)
    second_n = Strip(["ENI", "VSS", "ENI"], ["ENB", "ENB"], 0.5)
    first_p = Strip(["VDD", "ENB", "VDD"], ["EN", "EN"], 0.5)
    second_p = Strip(["VDD", "ENI"] * 6 + ["VDD"], ["ENB"] * 12, 4.0)
    n_bands = [Band("n", [first_n]), Band("n", [second_n])]
    p_bands = [Band("p", [first_p]), Band("p", [second_p])]
    return n_bands, p_bands, ["EN", "VDD", "ENB", "ENI", "VSS"]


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
    """Stack each column's bands between the VSS rail at base and the VDD rail; return the y's."""
    for column in columns:
        column.place_tracks()
    n_height = max(c.height(c.n_bands) for c in columns)
    p_height = max(c.height(c.p_bands) for c in columns)
    n_bottom = base + 0.5
    n_top = n_bottom + n_height
    mid_y = n_top + 0.45
    p_bottom = n_top + 1.25
    p_top = p_bottom + p_height
    vdd_y = p_top + 0.6
    left = columns[0].x
    right = columns[-1].x + columns[-1].width

    # Wells, implants and rails, with a second substrate tap above the NMOS to keep every
    # NMOS within the latch-up distance of a tap
    drawing.box("nsdm", left, base + 0.275, right, mid_y - 0.275)
    drawing.box("psdm", left, mid_y + 0.275, right, vdd_y - 0.275)
    drawing.box("nwell", left - 0.3, mid_y + 0.5, right + 0.3, vdd_y + 0.6)
    rail(drawing, base, left, right, "VSS")
    rail(drawing, mid_y, left, right, "VSS")
    rail(drawing, vdd_y, left, right, "VDD")

    # NMOS stacked down from the middle and PMOS up from it, so that the ring's bands sit
    # next to the channel
    for column in columns:
        y = n_top - column.height(column.n_bands)
        for band in column.n_bands:
            y += column.draw_band(drawing, band, y)
        y = p_bottom
        for band in column.p_bands:
            y += column.draw_band(drawing, band, y)
        for net, y in (("VSS", base), ("VSS", mid_y), ("VDD", vdd_y)):
            if net in column.track_x:
                drawing.via1(column.track_x[net], y)
                column.connect(net, y)
    return {"n_top": n_top, "mid": mid_y, "p_bottom": p_bottom, "p_top": p_top, "vdd": vdd_y}


def draw_tracks(drawing, columns):
    for column in columns:
        for net, ys in column.track_span.items():
            x = column.track_x[net]
            ys = sorted(ys)
            drawing.box("met2", x - 0.1, ys[0] - 0.16, x + 0.1, ys[-1] + 0.16)

            # Fill between pads that nearly meet, to avoid a notch
            for low, high in zip(ys, ys[1:]):
                if high - low < 0.6:
                    drawing.box("met2", x - 0.16, low, x + 0.16, high)


def build():
    drawing = Drawing()
    gro = gro_cell_bands()
    out = phase_out_bands()

    # The row in ring order, with a dummy at each end so that every stage has the same neighbours
    ring = ["P0", "N0", "P1", "N1", "P2", "N2", "P3", "N3"]
    columns = [Column("dummy_left", *out, dummy=True)]
    for stage in range(4):
        # stage 0 takes the ring's crossed connection
        inputs = (ring[2 * stage - 2], ring[2 * stage - 1]) if stage else ("N3", "P3")
        columns.append(Column(f"stage{stage}", *gro, nets={
            "INP": inputs[0], "INN": inputs[1], "OUTP": ring[2 * stage],
            "OUTN": ring[2 * stage + 1], "EN": "ENI" if stage == 1 else "VDD"}))
        # The prescaler's clock input loads DTS0 from outside, so stage 0's replica load is tied off
        low = {0: ("VSS", "ENB"), 1: ("ENB", "VSS")}.get(stage, ("VSS", "VSS"))
        load = ("VSS", "VDD") if stage == 0 else (f"DTS{stage}", f"DTS{stage}")
        columns.append(Column(f"out{stage}", *out, nets={
            "P": ring[2 * stage], "N": ring[2 * stage + 1], "LOWP": low[0], "LOWN": low[1],
            "OUT": f"DTS{stage}", "LOADN": load[0], "LOADP": load[1]}))
    columns.append(Column("dummy_right", *gro, dummy=True))
    x = 0.0
    for column in columns:
        column.x = x
        x += column.width
    row_left, row_right = 0.0, x

    # EN driver under stage 1, its outputs on two met1 lines between it and the VSS rail
    driver = Column("driver", *driver_bands())
    driver.x = columns[3].x + round((columns[3].width - driver.width) / 2 / 0.05) * 0.05
    driver.place_tracks()
    driver_height = 2.35 + driver.height(driver.n_bands) + driver.height(driver.p_bands)
    eni_y, enb_y, driver_vdd = -0.8, -1.3, -2.1
    driver_base = driver_vdd - driver_height
    driver_levels = draw_row(drawing, [driver], driver_base)
    assert abs(driver_levels["vdd"] - driver_vdd) < 1e-6
    levels = draw_row(drawing, columns, 0.0)

    # EN inputs and outputs
    bus = {"ENI": eni_y, "ENB": enb_y}
    bus_users = [c for c in columns + [driver] if "ENI" in c.track_x or "ENB" in c.track_x]
    for net, y in bus.items():
        xs = [c.track_x[net] for c in bus_users if net in c.track_x]
        drawing.box("met1", min(xs), y - 0.16, max(xs), y + 0.16)
        for column in bus_users:
            if net in column.track_x:
                drawing.via1(column.track_x[net], y)
                column.connect(net, y)
    driver.connect("EN", driver_base + 0.6)

    # Ring channel in met3 over the middle of the row, where the taps from the NMOS and the PMOS
    # are shortest. A VSS shield lies on each side of every ring track, and every ring track spans
    # the stage 3 to stage 0 return, so all eight have the same length and the same neighbours.
    # The N nets carry more load in phase_out than the P nets, so they take the channel's
    # middle tracks, where the taps are shortest
    channel = ["VSS"]
    for net in ["P0", "N0", "N1", "N2", "N3", "P1", "P2", "P3"]:
        channel += [net, "VSS"]
    channel_bottom = levels["mid"] - (len(channel) - 1) * CHANNEL_PITCH / 2
    channel_y = {}
    for i, net in enumerate(channel):
        channel_y.setdefault(net, []).append(channel_bottom + i * CHANNEL_PITCH)
    taps = [column.track_x[net] for column in columns for net in ring if net in column.track_x]
    ring_left, ring_right = min(taps) - 0.3, max(taps) + 0.3
    for column in columns:
        for net in ring:
            if net in column.track_x:
                drawing.via2(column.track_x[net], channel_y[net][0])
                column.connect(net, channel_y[net][0])
    strap_vss, strap_vdd = row_left - 1.0, row_left - 1.6
    for net, ys in channel_y.items():
        for y in ys:
            start = strap_vss - 0.2 if net == "VSS" else ring_left
            drawing.box("met3", start, y - 0.15, ring_right, y + 0.15)
            if net == "VSS":
                drawing.via2(strap_vss, y)
            else:
                drawing.label("met3", ring_left, y - 0.15, ring_left + 0.3, y + 0.15, net)

    # VC strap over every stage, in met3 above the channel
    vc_y = channel_y["VSS"][-1] + 1.0
    for column in columns:
        if "VC" in column.track_x:
            drawing.via2(column.track_x["VC"], vc_y)
            column.connect("VC", vc_y)

    # Supply straps left of the row, joining the driver's rails and the shields
    drawing.box("met2", strap_vss - 0.1, driver_base - 0.16, strap_vss + 0.1,
                channel_y["VSS"][-1] + 0.2)
    drawing.box("met2", strap_vdd - 0.1, driver_vdd - 0.16, strap_vdd + 0.1, levels["vdd"] + 0.16)
    for y in (driver_base, 0.0):
        drawing.via1(strap_vss, y)
    for y in (driver_vdd, levels["vdd"]):
        drawing.via1(strap_vdd, y)
    for y, end in ((driver_base, driver.x), (driver_vdd, driver.x), (0.0, row_left),
                   (levels["vdd"], row_left)):
        drawing.box("met1", strap_vdd - 0.3, y - 0.25, end, y + 0.25)

    # Vc decap beside the row, its bottom plate on the return rail
    plate_left = row_right + 2.5
    plate_bottom = driver_base
    cap_pitch = MIM_SIDE + 1.2
    cap_left = plate_left + 1.2
    plate_right = cap_left + cap_pitch + MIM_SIDE + 0.3
    plate_top = plate_bottom + 0.3 + cap_pitch + MIM_SIDE + 0.3
    drawing.box("met3", plate_left, plate_bottom, plate_right, plate_top)
    for j in range(2):
        cy = plate_bottom + 0.3 + j * cap_pitch
        for i in range(2):
            cx = cap_left + i * cap_pitch
            drawing.box("capm", cx, cy, cx + MIM_SIDE, cy + MIM_SIDE)
            for k in range(20):
                drawing.square("via3", cx + 1.0 + k * 1.06, cy + MIM_SIDE / 2, 0.2)
        drawing.box("met4", cap_left + 0.5, cy + MIM_SIDE / 2 - 0.5,
                    cap_left + cap_pitch + MIM_SIDE - 0.5, cy + MIM_SIDE / 2 + 0.5)
    return_y = 0.0 if DECAP_RETURN == "VSS" else levels["vdd"]
    for y in (0.0, levels["vdd"]):
        drawing.box("met1", row_right, y - 0.25, plate_left + 0.6, y + 0.25)
    drawing.via1(plate_left + 0.4, return_y)
    drawing.via2(plate_left + 0.4, return_y)

    # VC from the strap up to met4 and across to the top plates
    vc_end = plate_left - 1.9
    drawing.box("met3", row_left, vc_y - 0.3, vc_end, vc_y + 0.3)
    drawing.via3(vc_end - 0.3, vc_y)
    drawing.box("met4", vc_end - 0.6, vc_y - 0.5, cap_left + 1.5, vc_y + 0.5)
    rows = [plate_bottom + 0.3 + MIM_SIDE / 2 + j * cap_pitch for j in range(2)]
    drawing.box("met4", cap_left + 0.5, min(rows + [vc_y]) - 0.5, cap_left + 1.5,
                max(rows + [vc_y]) + 0.5)

    draw_tracks(drawing, columns + [driver])

    # Ports
    drawing.label("met3", row_left, vc_y - 0.3, row_left + 0.6, vc_y + 0.3, "VC")
    en_x = driver.track_x["EN"]
    drawing.label("met2", en_x - 0.1, driver_base + 0.44, en_x + 0.1, driver_base + 0.76, "EN")
    dts_x = columns[2].track_x["DTS0"]
    low = min(columns[2].track_span["DTS0"])
    drawing.label("met2", dts_x - 0.1, low - 0.16, dts_x + 0.1, low + 0.16, "DTS0")
    drawing.label("met1", row_left, -0.25, row_left + 0.5, 0.25, "VSS")
    drawing.label("met1", row_left, levels["vdd"] - 0.25, row_left + 0.5, levels["vdd"] + 0.25,
                  "VDD")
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
