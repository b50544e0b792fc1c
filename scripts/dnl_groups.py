#!/usr/bin/env python3
"""Fine-code DNL by mismatch group"""
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from measure.common import (MeasureError, crossings, read_columns, read_figures,  # noqa: E402
                            value_at)

RING_GROUPS = ["pair", "cross", "vc_load", "triode", "switch", "clamp", "converter", "en_driver",
               "rest"]
GROUPS = RING_GROUPS + ["latch", "outside"]
RING_NODES = [f"{side}{stage}" for stage in range(4) for side in "PN"]
EN_NODES = {"EN", "enb", "eni"}
MODELS = ["sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt",
          "sky130_fd_pr__cap_mim_m3_1"]
PHASE_LATCH = re.compile(r"^XF[0-3] .* sampler_latch$")
CODES = 8
SETTLING_MAX_LSB = 0.05
STEP_RANGE_LSB = (0.3, 1.7)
TARGET_PERIOD = 1e-9
SEARCH_TRIALS = 12
SEARCH_TOLERANCE = 0.05e-12

# Latch decks: a warm-up conversion sets the latches, then WIN falls at WIN_FALL (ring time: the
# stop under test) and the latches are read a chosen delay later
WARM_UP = (10e-12, 0.35e-9)
WIN_FALL = 1.4e-9
NOMINAL_SPAN = (-150e-12, 50e-12)
NOMINAL_STEPS = 12
SAMPLE_SPAN = 120e-12
SAMPLE_STEPS = 12
GRID = 5e-12
REFERENCE_END = 5.6e-9

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


# Netlist

def device_group(terminals, model):
    """The mismatch group of one extracted gro_core device, from its terminals and model."""
    if model == "sky130_fd_pr__cap_mim_m3_1":
        return "rest"
    if len(terminals) != 4:
        raise MeasureError(f"{model} with {len(terminals)} terminals")
    drain, gate, source, _ = terminals
    channel = {drain, source}
    nodes = channel | {gate}
    ring = set(RING_NODES)
    tail = any(node.endswith("_tail") for node in channel)
    if any(re.fullmatch(r"xo\d_l[pns]", node) for node in nodes):
        return "clamp"
    if any(re.fullmatch(r"xo\d_[xo]", node) for node in nodes):
        return "converter"
    if channel & ring:
        if model.endswith("pfet_01v8_lvt") and gate == "VC":
            return "vc_load"
        if model.endswith("pfet_01v8") and gate == "VSS":
            return "triode"
        if model.endswith("pfet_01v8") and gate in ring:
            return "cross"
        if model.endswith("nfet_01v8") and gate in ring and tail:
            return "pair"
    if model.endswith("nfet_01v8") and tail and gate in ("VDD", "eni"):
        return "switch"
    if nodes & EN_NODES and not channel & ring:
        return "en_driver"
    if nodes & ring or any(node.endswith("_tail") for node in nodes):
        raise MeasureError(f"{model} on {' '.join(terminals)} fits no group")
    return "rest"


def split_device(line):
    """(name, terminals, model, parameters) of an extracted device line."""
    fields = line.split()
    for index, field in enumerate(fields):
        if field in MODELS:
            return fields[0], fields[1:index], field, fields[index + 1:]
    raise MeasureError(f"unknown device: {line.strip()}")


def model_copies(header):
    """Copies of the kit's device subcircuits that take MC_MM_SWITCH as their own parameter.

    A copy replaces the kit's subcircuit at the same depth. A wrapper subcircuit around the kit's
    device adds a level, and ngspice then draws the mismatch of every device in another order.
    """
    paths = re.findall(r"(?m)^\.include (\S*/models_(?:fet|capacitors)\.spice)$", header)
    text = "".join(open(path).read() for path in paths)
    copies = []
    for model in MODELS:
        match = re.search(rf"(?ms)^\.subckt +{model} +(.*?)^\.ends {model}$", text)
        if not match:
            raise MeasureError(f"no subcircuit {model} in the kit")
        head, _, body = match.group(1).partition("\n")
        copies.append(f".subckt {model}_mm {head} MC_MM_SWITCH=0\n{body}.ends {model}_mm")
    return "\n".join(copies)


def wrap_cells(text, models="", shift=None):
    """cells.spice with each gro_core device and each phase latch on its group's switch.

    Returns the text, the device count and width of each group, and the group of each device.
    shift = (group, node, volts) drives the gates of that group's devices with the node on their
    channel (or on their gate, for a node written g:NODE) that much higher.
    """
    out = []
    counts = {group: [0, 0.0] for group in GROUPS}
    members = {}
    inside = False
    latch_copy = []
    copying = False
    shifted = 0
    for line in text.splitlines():
        if line.startswith(".subckt gro_core "):
            inside = True
        elif line.startswith(".ends gro_core"):
            inside = False
        elif inside and line.startswith("+"):
            raise MeasureError("continued line in gro_core")
        elif inside and line[:1] in ("X", "x"):
            name, terminals, model, parameters = split_device(line)
            group = device_group(terminals, model)
            width = [float(value[2:]) for value in parameters if value.startswith("w=")]
            counts[group][0] += 1
            counts[group][1] += width[0] if width else 0.0
            members[f"xcore.{name.lower()}"] = group
            if shift and group == shift[0] and shift_matches(terminals, shift[1]):
                gate = f"{name.lower()}_shifted"
                out.append(f"V{name}_shift {gate} {terminals[1]} {shift[2]}")
                terminals = [terminals[0], gate] + terminals[2:]
                shifted += 1
            line = " ".join([name, *terminals, f"{model}_mm", *parameters,
                             f"MC_MM_SWITCH={{mm_{group}}}"])
        elif PHASE_LATCH.match(line):
            counts["latch"][0] += 1
            members[f"xsamp.{line.split()[0].lower()}"] = "latch"
            line = f"{line}_mm MC_MM_SWITCH={{mm_latch}}"
        if line.startswith(".subckt sampler_latch "):
            copying = True
        if copying:
            latch_copy.append(line)
            copying = not line.startswith(".ends")
        out.append(line)
    if counts["latch"][0] != 4 or not latch_copy:
        raise MeasureError(f"{counts['latch'][0]} phase latches found, expected 4")
    for group in RING_GROUPS:
        if counts[group][0] == 0:
            raise MeasureError(f"no gro_core device in group {group}")
    latch_copy[0] = latch_copy[0].replace("sampler_latch ", "sampler_latch_mm ") + " MC_MM_SWITCH=0"
    latch_copy[-1] = ".ends sampler_latch_mm"
    if shift and shift[0] == "latch":
        for index, line in enumerate(latch_copy):
            fields = line.split()
            if fields[:1] == [shift[1]]:
                gate = f"{shift[1].lower()}_shifted"
                latch_copy[index] = " ".join([fields[0], fields[1], gate, *fields[3:]])
                latch_copy.insert(index, f"V{shift[1]}_shift {gate} {fields[2]} {shift[2]}")
                shifted += 1
                break
    if shift and not shifted:
        raise MeasureError(f"no {shift[0]} device on {shift[1]}")
    return "\n".join([models] + latch_copy + out) + "\n", counts, members


def shift_matches(terminals, node):
    if node.startswith("g:"):
        return terminals[1] == node[2:]
    return node in (terminals[0], terminals[2])


def deck_header(run_sp, seed):
    """The corner lines of a signoff run.sp, with mismatch on and the given seed."""
    try:
        text = open(run_sp).read()
    except OSError as error:
        raise MeasureError(f"no run deck: {error}") from error
    head, found, _ = text.partition(".include cells.spice")
    if not found:
        raise MeasureError(f"{run_sp}: no cells include")
    head, switch = re.subn(r"(?m)^\.param MC_MM_SWITCH=\d+", ".param MC_MM_SWITCH=1", head)
    head, seeded = re.subn(r"(?m)^\.option seed=\d+ *$", f".option seed={seed}", head)
    if switch != 1 or seeded != 1 or not head.startswith("* run at "):
        raise MeasureError(f"{run_sp}: no mismatch switch or seed line")
    return head


def bench_ring():
    """The ring subcircuit of the dnl bench, with its prescaler, sampler and logic loads."""
    text = open(os.path.join(ROOT, "bench", "dnl.sp")).read()
    match = re.search(r"(?ms)^\.subckt dnl_ring .*?^\.ends dnl_ring$", text)
    if not match:
        raise MeasureError("no dnl_ring in the dnl bench")
    return match.group(0)


def switches(config):
    """Group switches of a configuration: all, none, bare, only_GROUP or off_GROUP."""
    kind, _, group = config.partition("_")
    if config in ("all", "bare"):
        return {name: 1 for name in GROUPS}
    if config == "none" or kind == "shift":
        return {name: 0 for name in GROUPS}
    if group in GROUPS and kind in ("only", "off"):
        return {name: int((name == group) == (kind == "only")) for name in GROUPS}
    raise MeasureError(f"no configuration {config}")


def deck(header, config, cells, vc, sources, stop, control):
    """A deck of the dnl bench's ring at one Vc: EN rises at 100 ps unless sources drive the
    ring nodes. With a stop, a warm-up conversion sets the latches and WIN then falls at stop."""
    params = " ".join(f"mm_{name}={value}" for name, value in switches(config).items())
    win = "{vdd}"
    if stop is not None:
        edges = [WARM_UP[0], WARM_UP[0] + 50e-12, WARM_UP[1], WARM_UP[1] + 50e-12,
                 stop, stop + 50e-12]
        levels = ["{vdd}", "0", "0", "{vdd}", "{vdd}", "0"]
        win = "pwl(0 {vdd} " + " ".join(f"{edge:.6e} {level}"
                                        for edge, level in zip(edges, levels)) + ")"
    en = "0" if sources else "pwl(0 0 100p 0 150p {vdd})"
    lines = [header.rstrip(), f".param {params}", f".include {cells}",
             f".include {ROOT}/bench/logic_io.inc",
             "VDD vdd 0 {vdd}", f"VC vc 0 {vc:.6f}",
             f"VEN en_source 0 {en}", "REN en_source en 50",
             f"VWIN win_source 0 {win}", "RWIN win_source win 50",
             *sources, bench_ring(),
             "XRING vc en win ck p0 n0 p1 n1 p2 n2 p3 n3 f0 f1 f2 f3 vdd 0 dnl_ring",
             "+ MC_MM_SWITCH={mm_outside}",
             ".control", "set num_threads=1", "option klu", *control, "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_control(show, end=4.3e-9):
    nodes = " ".join(node.lower() for node in RING_NODES)
    lines = [f"save {nodes}", f"tran 5p {end:.6e}", "set wr_singlescale",
             f"wrdata ring.txt {' '.join(f'v({node})' for node in nodes.split())}"]
    if show:
        lines += ["show m : delvto > delvto.txt", "show c : capacitance > caps.txt"]
    return lines


def latch_control(end, read):
    return ["save f0 f1 f2 f3", f"tran 5p {end:.6e}",
            *[f"meas tran level{stage} find v(f{stage}) at={read:.6e}" for stage in range(4)],
            "echo \"$&level0 $&level1 $&level2 $&level3\" > levels.txt"]


# Measurements

def ring_boundaries(times, stages, start=100e-12, hysteresis=0.1):
    """Code boundaries 0 to 16 from the stage differentials: the second stage-0 rise after
    start, then each next stage crossing in ring order (stages 1 to 3 rising, 0 to 3 falling)."""
    found = [[(moment, sign) for moment, sign in crossings(times, values, 0.0, hysteresis)
              if moment > start] for values in stages]
    rises = [moment for moment, sign in found[0] if sign > 0]
    if len(rises) < 2:
        raise MeasureError("stage 0 rises fewer than twice")
    boundaries = [rises[1]]
    for index in range(1, 2 * CODES + 1):
        stage = index % 4
        sign = 1 if index % 8 < 4 else -1
        later = [moment for moment, edge in found[stage]
                 if edge == sign and moment > boundaries[-1]]
        if not later:
            raise MeasureError(f"no crossing for boundary {index}")
        boundaries.append(later[0])
    return boundaries


def code_dnl(boundaries):
    """DNL of codes 0 to 7 in LSB from boundaries 0 to 8, the LSB, and the largest change of a
    code width to the next period (None without boundaries 9 to 16)."""
    if len(boundaries) < CODES + 1:
        raise MeasureError(f"{len(boundaries)} boundaries, expected {CODES + 1} or more")
    if not all(math.isfinite(moment) for moment in boundaries):
        raise MeasureError("a boundary is not finite")
    widths = [later - earlier for earlier, later in zip(boundaries, boundaries[1:])]
    lsb = (boundaries[CODES] - boundaries[0]) / CODES
    if lsb <= 0:
        raise MeasureError("boundaries out of order")
    for width in widths:
        if not STEP_RANGE_LSB[0] < width / lsb < STEP_RANGE_LSB[1]:
            raise MeasureError(f"a code {width / lsb:.3g} LSB wide")
    dnl = [width / lsb - 1 for width in widths[:CODES]]
    settling = None
    if len(widths) >= 2 * CODES:
        settling = max(abs(widths[k + CODES] - widths[k]) for k in range(CODES)) / lsb
    return dnl, lsb, settling


def read_ring(folder):
    rows = read_columns(os.path.join(folder, "ring.txt"), 1 + len(RING_NODES))
    times = [row[0] for row in rows]
    waves = {node: [row[1 + index] for row in rows] for index, node in enumerate(RING_NODES)}
    return times, waves


def measure_ring(folder):
    times, waves = read_ring(folder)
    stages = [[p - n for p, n in zip(waves[f"P{stage}"], waves[f"N{stage}"])]
              for stage in range(4)]
    boundaries = ring_boundaries(times, stages)
    dnl, lsb, settling = code_dnl(boundaries)
    if settling is None or settling > SETTLING_MAX_LSB:
        raise MeasureError(f"{folder}: codes still move by {settling} LSB a period")
    with open(os.path.join(folder, "dnl.txt"), "w") as handle:
        handle.write(f"lsb_ps = {lsb * 1e12:.6f}\nsettling_lsb = {settling:.6f}\n")
        for code, value in enumerate(dnl):
            handle.write(f"dnl_code_{code}_lsb = {value:.6f}\n")
        for index, moment in enumerate(boundaries):
            handle.write(f"boundary_{index}_ps = {moment * 1e12:.4f}\n")
    return dnl, boundaries


def read_values(path, prefix, count):
    figures = read_figures(path)
    try:
        return [figures[f"{prefix}_{index}{'_lsb' if prefix == 'dnl_code' else '_ps'}"]
                for index in range(count)]
    except KeyError as error:
        raise MeasureError(f"{path}: no {error}") from error


def read_levels(folder, supply):
    """The four phase latch outputs as 0 or 1."""
    path = os.path.join(folder, "levels.txt")
    try:
        fields = open(path).read().split()
        levels = [float(field) for field in fields]
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from error
    if len(levels) != 4 or not all(math.isfinite(level) for level in levels):
        raise MeasureError(f"{path}: expected four latch levels")
    return [int(level > supply / 2) for level in levels]


# Figures

def bisect(decide, lows, highs, steps):
    """Boundaries in [low, high] of several decisions at once.

    decide(stops) gives, for each stop, whether it lies past its boundary. Every boundary must
    be seen from both sides; the result is the centre of the last bracket.
    """
    lows, highs = list(lows), list(highs)
    before = [False] * len(lows)
    after = [False] * len(lows)
    for _ in range(steps):
        stops = [(low + high) / 2 for low, high in zip(lows, highs)]
        for index, past in enumerate(decide(stops)):
            if past:
                highs[index], after[index] = stops[index], True
            else:
                lows[index], before[index] = stops[index], True
    for index in range(len(lows)):
        if not (before[index] and after[index]):
            raise MeasureError(f"boundary {index} lies outside its search interval")
    return [(low + high) / 2 for low, high in zip(lows, highs)]


def search_vc(period_at, low, high, trials=SEARCH_TRIALS, tolerance=SEARCH_TOLERANCE):
    """Vc at which period_at(vc) is TARGET_PERIOD; period_at gives None when the ring does not
    run. Regula falsi on the frequency, with the Illinois weight, limited to trials runs."""
    def error(vc):
        period = period_at(vc)
        return (0.0 if period is None else 1 / period) - 1 / TARGET_PERIOD, period

    fast, slow = error(low)[0], error(high)[0]
    if not fast > 0 > slow:
        raise MeasureError(f"Vc {low} V to {high} V does not bracket the period")
    side = 0
    for _ in range(trials):
        vc = low + fast * (high - low) / (fast - slow)
        value, period = error(vc)
        if period is not None and abs(period - TARGET_PERIOD) < tolerance:
            return vc
        if value > 0:
            low, fast = vc, value
            slow = slow / 2 if side > 0 else slow
            side = 1
        else:
            high, slow = vc, value
            fast = fast / 2 if side < 0 else fast
            side = -1
    raise MeasureError(f"no Vc within {trials} trials")


def rms(values):
    values = list(values)
    if not values:
        raise MeasureError("no values")
    return math.sqrt(sum(value * value for value in values) / len(values))


def group_table(runs, nominal):
    """Per configuration: rms DNL change over seeds and codes, its rms at each code, and its
    share of the variance with every group on. runs maps configuration to {seed: DNL list}."""
    if "all" not in runs:
        raise MeasureError("no run with every group on")
    seeds = sorted(runs["all"])
    table = {}
    for config, by_seed in runs.items():
        if sorted(by_seed) != seeds:
            raise MeasureError(f"{config} ran other seeds than all")
        changes = [[value - base for value, base in zip(by_seed[seed], nominal)] for seed in seeds]
        table[config] = {
            "sigma": rms(value for row in changes for value in row),
            "codes": [rms(row[code] for row in changes) for code in range(CODES)],
        }
    total = table["all"]["sigma"] ** 2
    for row in table.values():
        row["share"] = 100 * row["sigma"] ** 2 / total if total > 0 else float("nan")
    return table


def worst(by_seed):
    """(seed, code, DNL) of the largest |DNL|; the first seed and code win a tie."""
    best = None
    for seed in sorted(by_seed):
        for code, value in enumerate(by_seed[seed]):
            if best is None or abs(value) > abs(best[2]):
                best = (seed, code, value)
    if best is None:
        raise MeasureError("no DNL values")
    return best


def pattern(changes):
    """Pooled correlation of each code's DNL change with the next code's and with the code four
    on, and the share of the alternating mode (+ - + - + - + -)."""
    power = sum(value * value for row in changes for value in row)
    if power <= 0:
        raise MeasureError("no DNL change")
    next_code = sum(row[k] * row[(k + 1) % CODES] for row in changes for k in range(CODES))
    half = sum(row[k] * row[(k + 4) % CODES] for row in changes for k in range(CODES))
    alternating = sum(sum(value * (-1) ** k for k, value in enumerate(row)) ** 2 / CODES
                      for row in changes)
    return next_code / power, half / power, alternating / power


def latch_dnl(boundaries, nominal, lsb):
    """DNL change of each code in LSB from the latch boundaries 0 to 7 against the nominal ones;
    boundary 8 is boundary 0 of the next period, on the same latch edge."""
    if len(boundaries) != CODES or len(nominal) != CODES or not lsb > 0:
        raise MeasureError("expected eight boundaries and a positive LSB")
    shifts = [value - base for value, base in zip(boundaries, nominal)]
    return [(shifts[(code + 1) % CODES] - shifts[code]) / lsb for code in range(CODES)]


# Runs

def simulate(folder, text):
    os.makedirs(folder, exist_ok=True)
    for name, content in (("run.sp", text), (".spiceinit", SPICEINIT)):
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(content)
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=900)
    if result.returncode != 0:
        raise MeasureError(f"ngspice failed in {folder}")


def seed_list(text):
    seeds = []
    for part in text.split(","):
        low, _, high = part.partition("-")
        seeds += range(int(low), int(high or low) + 1)
    if not seeds or min(seeds) < 1:
        raise MeasureError(f"no seeds in {text!r}")
    return seeds


def read_show(path, parameter):
    """(device, value) pairs from an ngspice show listing of one parameter."""
    pairs = []
    names = []
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"no listing: {error}") from error
    with handle:
        for line in handle:
            fields = line.split()
            if fields[:1] == ["device"]:
                names = fields[1:]
            elif fields[:1] == [parameter]:
                if len(fields) - 1 != len(names):
                    raise MeasureError(f"{path}: {parameter} and device columns differ")
                try:
                    pairs += zip(names, [float(value) for value in fields[1:]])
                except ValueError as error:
                    raise MeasureError(f"{path}: {error}") from error
    if not pairs:
        raise MeasureError(f"{path}: no {parameter}")
    return pairs


def device_owner(device, members):
    """The group of a device named in a show listing (names there are cut to 20 characters)."""
    match = re.match(r"[mc]\.xring\.(xcore\.x\d+|xsamp\.xf[0-3])\.", device)
    return members.get(match.group(1)) if match else "outside"


def write_once(path, content):
    """Write a file that other runs may be reading: only if it changes, and by renaming."""
    if os.path.exists(path) and open(path).read() == content:
        return
    temporary = f"{path}.{os.getpid()}"
    with open(temporary, "w") as handle:
        handle.write(content)
    os.replace(temporary, path)


class Corner:
    """One corner: the signoff run folder it copies, and the output folder."""

    def __init__(self, source, out, jobs, shift=None, cells_folder=None):
        self.source, self.out, self.jobs = source, os.path.abspath(out), jobs
        self.run_sp = os.path.join(source, "run.sp")
        text = open(os.path.join(source, "cells.spice")).read()
        header = deck_header(self.run_sp, 1)
        self.supply = float(re.search(r"(?m)^\.param vdd=([0-9.]+)", header).group(1))
        wrapped, self.counts, self.members = wrap_cells(text, model_copies(header), shift)
        cells_folder = os.path.abspath(cells_folder or self.out)
        os.makedirs(cells_folder, exist_ok=True)
        self.cells = {"bare": os.path.join(cells_folder, "cells.spice"),
                      "wrapped": os.path.join(cells_folder, "cells_wrapped.spice")}
        for key, content in (("bare", text), ("wrapped", wrapped)):
            write_once(self.cells[key], content)

    def cells_of(self, config):
        return self.cells["bare" if config == "bare" else "wrapped"]

    def parallel(self, work, items):
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            return list(pool.map(work, items))

    def vc(self):
        path = os.path.join(self.out, "vc.txt")
        if os.path.exists(path):
            return read_figures(path)["vc_v"]
        trials = []

        def period_at(vc):
            folder = os.path.join(self.out, "search", f"trial_{len(trials) + 1}")
            trials.append(vc)
            simulate(folder, deck(deck_header(self.run_sp, 1), "none", self.cells_of("none"), vc,
                                  [], None, ring_control(False)))
            times, waves = read_ring(folder)
            stages = [[p - n for p, n in zip(waves[f"P{s}"], waves[f"N{s}"])] for s in range(4)]
            try:
                boundaries = ring_boundaries(times, stages)
            except MeasureError:
                print(f"dnl_groups: Vc {vc:.5f} V: the ring does not run a third period")
                return None
            period = boundaries[CODES] - boundaries[0]
            print(f"dnl_groups: Vc {vc:.5f} V: period {period * 1e12:.3f} ps", flush=True)
            return period

        vc = search_vc(period_at, 0.2, self.supply - 0.3)
        with open(path, "w") as handle:
            handle.write(f"vc_v = {vc:.6f}\ntrials = {len(trials)}\n")
        return vc

    def ring(self, configs, seeds, show):
        vc = self.vc()
        jobs = [("none", seeds[0])] + [(config, seed) for seed in seeds for config in configs]
        print(f"dnl_groups: Vc {vc:.6f} V, {len(jobs)} ring runs, {self.jobs} at a time")

        def one(job):
            config, seed = job
            folder = os.path.join(self.out, config, f"seed_{seed}")
            simulate(folder, deck(deck_header(self.run_sp, seed), config, self.cells_of(config),
                                  vc, [], None, ring_control(show)))
            dnl, _ = measure_ring(folder)
            print(f"dnl_groups: {config} seed {seed}: "
                  + " ".join(f"{value:+.3f}" for value in dnl), flush=True)

        self.parallel(one, jobs)

    def check(self, seed):
        """Every configuration must carry the draws of all or of none, device by device."""
        configs = ["bare", "all"] + [f"only_{group}" for group in GROUPS]
        self.ring(configs, [seed], True)
        listings = {}
        for config in ["none"] + configs:
            folder = os.path.join(self.out, config, f"seed_{seed}")
            listings[config] = (read_show(os.path.join(folder, "delvto.txt"), "delvto")
                                + read_show(os.path.join(folder, "caps.txt"), "capacitance"))
        reference = listings["all"]
        if listings["bare"] != reference:
            raise MeasureError("the wrapped netlist moves the draws of the unwrapped one")
        moved = sum(1 for (_, on), (_, off) in zip(reference, listings["none"]) if on != off)
        print(f"dnl_groups: seed {seed}: bare and all agree on {len(reference)} values, "
              f"{moved} moved by mismatch")
        for group in GROUPS:
            listing = listings[f"only_{group}"]
            if [name for name, _ in listing] != [name for name, _ in reference]:
                raise MeasureError(f"only_{group} lists other devices")
            drawn = 0
            for (name, value), (_, on), (_, off) in zip(listing, reference, listings["none"]):
                owner = device_owner(name, self.members)
                if owner is None:
                    raise MeasureError(f"{name} belongs to no group")
                if value != (on if owner == group else off):
                    raise MeasureError(f"only_{group}: {name} has {value}, not its own draw")
                drawn += owner == group and on != off
            print(f"dnl_groups: only_{group}: {drawn} own draws kept, every other device nominal")

    def latch_boundaries(self, seed, config, real, spans, read, label=None, source=None):
        """Stop times at boundaries 0 to 7 found by bisection, with the ring's own waveforms
        from ideal sources (all four latches at once) or with the running ring. The waveforms
        come from the mismatch-free ring unless another ring run is named."""
        vc = read_figures(os.path.join(self.out, "vc.txt"))["vc_v"]
        source = source or self.reference()
        times, waves = read_ring(source)
        nominal = read_values(os.path.join(source, "dnl.txt"), "boundary", CODES)
        nominal = [value * 1e-12 for value in nominal]
        header = deck_header(self.run_sp, seed)
        name = f"latch{'_real' if real else ''}_read_{read * 1e9:g}ns"
        trial = [0]

        def run(stops):
            trial[0] += 1
            folder = os.path.join(self.out, name, f"{label or config}_seed_{seed}",
                                  f"trial_{trial[0]}")
            if real:
                text = deck(header, config, self.cells_of(config), vc, [], stops[0],
                            latch_control(stops[0] + read + 50e-12, stops[0] + read))
            else:
                # Resample every source on one grid, because the sources' own points, each
                # shifted by its stop, would otherwise set eight times as many breakpoints
                grid = [index * GRID for index in range(round((WIN_FALL + read + 0.1e-9) / GRID))]
                sources = []
                for stage, stop in enumerate(stops):
                    for node in (f"P{stage}", f"N{stage}"):
                        points = [f"{moment:.6e} "
                                  f"{value_at(times, waves[node], moment - WIN_FALL + stop):.6f}"
                                  for moment in grid]
                        sources.append(f"V{node} {node.lower()} 0 pwl({' '.join(points)})")
                text = deck(header, config, self.cells_of(config), vc, sources, WIN_FALL,
                            latch_control(WIN_FALL + read + 50e-12, WIN_FALL + read))
            simulate(folder, text)
            return read_levels(folder, self.supply)

        found = [None] * CODES
        for edge in (0, 4):
            boundaries = [edge + stage for stage in range(4)]
            if real:
                for boundary in boundaries:
                    stage = boundary % 4

                    def decide(stops, stage=stage, boundary=boundary):
                        level = run(stops)[stage]
                        return [level == (1 if boundary < 4 else 0)]

                    low, high = spans[boundary]
                    found[boundary] = bisect(decide, [low], [high], SAMPLE_STEPS)[0]
            else:
                def decide(stops, edge=edge):
                    levels = run(stops)
                    return [level == (1 if edge == 0 else 0) for level in levels]

                lows = [spans[boundary][0] for boundary in boundaries]
                highs = [spans[boundary][1] for boundary in boundaries]
                steps = SAMPLE_STEPS if config != "none" else NOMINAL_STEPS
                found[edge:edge + 4] = bisect(decide, lows, highs, steps)
        folder = os.path.join(self.out, name, f"{label or config}_seed_{seed}")
        with open(os.path.join(folder, "boundaries.txt"), "w") as handle:
            for index, moment in enumerate(found):
                handle.write(f"boundary_{index}_ps = {moment * 1e12:.4f}\n")
                handle.write(f"ring_crossing_{index}_ps = {nominal[index] * 1e12:.4f}\n")
        print(f"dnl_groups: {name} {label or config} seed {seed}: stop minus crossing "
              + " ".join(f"{(moment - crossing) * 1e12:.2f}"
                         for moment, crossing in zip(found, nominal)) + " ps", flush=True)
        return found

    def reference(self):
        """The mismatch-free ring run long enough for the latest read of the latch decks."""
        folder = os.path.join(self.out, "reference")
        if not os.path.exists(os.path.join(folder, "dnl.txt")):
            simulate(folder, deck(deck_header(self.run_sp, 1), "none", self.cells_of("none"),
                                  self.vc(), [], None, ring_control(False, REFERENCE_END)))
            measure_ring(folder)
        return folder

    def latch(self, seeds, real, read):
        """Boundary times with only the phase latches' mismatch on, against none."""
        name = f"latch_read_{read * 1e9:g}ns"
        self.reference()
        nominal_path = os.path.join(self.out, name, "none_seed_1", "boundaries.txt")
        if os.path.exists(nominal_path):
            nominal = [value * 1e-12 for value in read_values(nominal_path, "boundary", CODES)]
        else:
            crossings_nominal = [value * 1e-12 for value in read_values(
                os.path.join(self.reference(), "dnl.txt"), "boundary", CODES)]
            spans = [(moment + NOMINAL_SPAN[0], moment + NOMINAL_SPAN[1])
                     for moment in crossings_nominal]
            nominal = self.latch_boundaries(1, "none", False, spans, read)
        spans = [(moment - SAMPLE_SPAN, moment + SAMPLE_SPAN) for moment in nominal]
        if real:
            jobs = [(seed, "only_latch") for seed in seeds]
            if not os.path.exists(os.path.join(self.out, f"latch_real_read_{read * 1e9:g}ns",
                                                "none_seed_1", "boundaries.txt")):
                jobs.insert(0, (1, "none"))
        else:
            jobs = [(seed, "only_latch") for seed in seeds]
        self.parallel(lambda job: self.latch_boundaries(job[0], job[1], real, spans, read), jobs)

    def latch_on_ring(self, seeds, read, config, latch_config):
        """Boundary times of the latches on the waveforms of ring runs with mismatch."""
        name = f"latch_read_{read * 1e9:g}ns"
        offsets = [value - crossing for value, crossing in zip(
            read_values(os.path.join(self.out, name, "none_seed_1", "boundaries.txt"), "boundary",
                        CODES),
            read_values(os.path.join(self.out, name, "none_seed_1", "boundaries.txt"),
                        "ring_crossing", CODES))]

        def one(seed):
            source = os.path.join(self.out, config, f"seed_{seed}")
            crossings_run = read_values(os.path.join(source, "dnl.txt"), "boundary", CODES)
            spans = [((crossing + offset) * 1e-12 - SAMPLE_SPAN,
                      (crossing + offset) * 1e-12 + SAMPLE_SPAN)
                     for crossing, offset in zip(crossings_run, offsets)]
            label = f"{latch_config}_ring_{config}"
            self.latch_boundaries(seed, latch_config, False, spans, read, label, source)

        self.parallel(one, seeds)


# Summary

def corner_summary(out):
    """Print the group table of one corner and return its rows."""
    nominal, _ = code_dnl_from(os.path.join(out, "none", "seed_1"))
    runs = {}
    for config in ["all"] + [f"only_{group}" for group in GROUPS]:
        folder = os.path.join(out, config)
        if not os.path.isdir(folder):
            raise MeasureError(f"{folder}: not run")
        runs[config] = {}
        for entry in sorted(os.listdir(folder)):
            seed = int(entry.removeprefix("seed_"))
            runs[config][seed] = code_dnl_from(os.path.join(folder, entry))[0]
    table = group_table(runs, nominal)
    seed, code, value = worst(runs["all"])
    lsb = read_figures(os.path.join(out, "none", "seed_1", "dnl.txt"))["lsb_ps"] * 1e-12
    settling = max(read_figures(os.path.join(out, config, f"seed_{seed}", "dnl.txt"))
                   ["settling_lsb"] for config in runs for seed in runs[config])
    vc = read_figures(os.path.join(out, "vc.txt"))["vc_v"]
    print(f"{out}: Vc {vc:.4f} V, largest code change to the next period {settling:.3f} LSB")
    print(f"{out}: {len(runs['all'])} seeds, nominal DNL "
          + " ".join(f"{value:+.3f}" for value in nominal)
          + f", worst |DNL| {abs(value):.3f} LSB (seed {seed}, code {code})")
    print(f"{'group':<12} {'sigma':>7} {'share':>7}  per code (LSB)")
    share_sum = 0.0
    for config, row in table.items():
        share_sum += row["share"] if config != "all" else 0
        print(f"{config.removeprefix('only_'):<12} {row['sigma']:7.4f} {row['share']:6.1f}%  "
              + " ".join(f"{value:.3f}" for value in row["codes"]))
    print(f"{'sum':<12} {'':>7} {share_sum:6.1f}%")
    for config in ["all", "only_pair"]:
        changes = [[value - base for value, base in zip(runs[config][seed], nominal)]
                   for seed in sorted(runs[config])]
        next_code, half, alternating = pattern(changes)
        print(f"{config}: correlation with the next code {next_code:+.2f}, with the code four on "
              f"{half:+.2f}, alternating mode {100 * alternating:.0f}% of the variance")
    for name in sorted(os.listdir(out)):
        if re.fullmatch(r"latch(_real)?_read_[0-9.]+ns", name):
            latch_summary(os.path.join(out, name), lsb, table["all"]["sigma"])
    return table


def latch_summary(folder, lsb, ring_sigma):
    """Print the DNL change that the phase latches' mismatch alone gives at the boundaries."""
    base = read_values(os.path.join(folder, "none_seed_1", "boundaries.txt"), "boundary", CODES)
    rows = {}
    for entry in sorted(os.listdir(folder)):
        if entry.startswith("only_latch_seed_"):
            values = read_values(os.path.join(folder, entry, "boundaries.txt"), "boundary", CODES)
            rows[int(entry.removeprefix("only_latch_seed_"))] = latch_dnl(values, base, lsb * 1e12)
    changes = [rows[seed] for seed in sorted(rows)]
    sigma = rms(value for row in changes for value in row)
    seed, code, value = worst(rows)
    print(f"{os.path.basename(folder)}: {len(rows)} seeds, sigma {sigma:.4f} LSB "
          f"({100 * sigma ** 2 / ring_sigma ** 2:.0f}% of the ring's variance), largest change "
          f"{value:+.3f} LSB (seed {seed}, code {code}); per code "
          + " ".join(f"{rms(row[k] for row in changes):.3f}" for k in range(CODES)))
    next_code, half, alternating = pattern(changes)
    print(f"  correlation with the next code {next_code:+.2f}, with the code four on {half:+.2f}, "
          f"alternating mode {100 * alternating:.0f}%")


def code_dnl_from(folder):
    dnl = read_values(os.path.join(folder, "dnl.txt"), "dnl_code", CODES)
    boundaries = read_values(os.path.join(folder, "dnl.txt"), "boundary", CODES + 1)
    return dnl, boundaries


def main(argv):
    parser = argparse.ArgumentParser(description="fine-code DNL by mismatch group")
    parser.add_argument("command", choices=["check", "ring", "latch", "shift", "table"])
    parser.add_argument("source", help="signoff run folder of the dnl bench at the corner "
                        "(run.sp and cells.spice); for table, the output folder")
    parser.add_argument("out", nargs="?")
    parser.add_argument("--seeds", default="1-30")
    parser.add_argument("--configs", default="groups")
    parser.add_argument("--real", action="store_true", help="latch: bisect on the running ring")
    parser.add_argument("--read", type=float, default=0.4, help="latch: read delay after WIN, ns")
    parser.add_argument("--ring", help="latch: the latches on the waveforms of this ring run")
    parser.add_argument("--with-latch", action="store_true",
                        help="latch --ring: with the latches' own mismatch of the same seed")
    parser.add_argument("--shift", action="append", default=[],
                        help="shift: GROUP:NODE=VOLTS, a gate offset on that group's devices")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.jobs <= 2:
        parser.error("at most two ngspice runs at a time")
    try:
        if arguments.command == "table":
            corner_summary(arguments.source)
            return 0
        if not arguments.out:
            parser.error("an output folder is needed")
        seeds = seed_list(arguments.seeds)
        corner = Corner(arguments.source, arguments.out, arguments.jobs)
        for group in GROUPS:
            count, width = corner.counts[group]
            print(f"dnl_groups: {group}: {count} devices, {width:.2f} um")
        if arguments.command == "check":
            corner.check(seeds[0])
        elif arguments.command == "ring":
            configs = arguments.configs.split(",")
            if configs == ["groups"]:
                configs = ["all"] + [f"only_{group}" for group in GROUPS]
            corner.ring(configs, seeds, False)
        elif arguments.command == "latch" and arguments.ring:
            corner.latch_on_ring(seeds, arguments.read * 1e-9, arguments.ring,
                                 "only_latch" if arguments.with_latch else "none")
        elif arguments.command == "latch":
            corner.latch(seeds, arguments.real, arguments.read * 1e-9)
        else:
            shift_runs(arguments, corner.vc())
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"dnl_groups: {error}", file=sys.stderr)
        return 1
    return 0


def shift_runs(arguments, vc):
    """Boundary moves for a gate offset on chosen devices, everything else nominal."""
    nominal = read_values(os.path.join(os.path.abspath(arguments.out), "none", "seed_1",
                                       "dnl.txt"), "boundary", CODES + 1)
    for item in arguments.shift:
        target, _, volts = item.partition("=")
        group, _, node = target.partition(":")
        name = re.sub(r"[^A-Za-z0-9]+", "_", item)
        if group == "latch":
            corner = Corner(arguments.source, arguments.out, 1, (group, node, float(volts)),
                            os.path.join(arguments.out, "shift", name))
            path = os.path.join(corner.out, f"latch_read_{arguments.read:g}ns", "none_seed_1",
                                "boundaries.txt")
            nominal = [value * 1e-12 for value in read_values(path, "boundary", CODES)]
            spans = [(moment - SAMPLE_SPAN, moment + SAMPLE_SPAN) for moment in nominal]
            found = corner.latch_boundaries(1, "shift", False, spans, arguments.read * 1e-9,
                                            f"shift_{name}")
            moves = [(value - base) * 1e12 for value, base in zip(found, nominal)]
            print(f"dnl_groups: {item}: latch boundary moves (ps) "
                  + " ".join(f"{move:+.2f}" for move in moves), flush=True)
            continue
        corner = Corner(arguments.source, os.path.join(arguments.out, "shift", name), 1,
                        (group, node, float(volts)))
        folder = os.path.join(corner.out, "run")
        simulate(folder, deck(deck_header(corner.run_sp, 1), "shift", corner.cells["wrapped"],
                              vc, [], None, ring_control(False)))
        _, boundaries = measure_ring(folder)
        moves = [(value * 1e12 - base) for value, base in zip(boundaries, nominal)]
        moves = [move - moves[0] for move in moves]
        lsb = (nominal[CODES] - nominal[0]) / CODES
        widths = [(moves[k + 1] - moves[k]) / lsb for k in range(CODES)]
        print(f"dnl_groups: {item}: boundary moves (ps, against boundary 0) "
              + " ".join(f"{move:+.2f}" for move in moves[1:])
              + "; DNL change " + " ".join(f"{value:+.3f}" for value in widths), flush=True)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
