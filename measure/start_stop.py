"""Start and stop latency residue from the start_stop bench."""
import math
import os
import sys

from measure.common import MeasureError, emit, read_figures, read_table, run, value_at
from measure.common import crossings
from measure.sampler import PHASE_STATE, PRESCALER_STATE, STEP_ORDER, logic_bit

WAVE_COLUMNS = [
    "time", "s0", "s1", "s2", "s3", "v(det)", "v(win)", "v(en)", "v(ck)", "v(halt)",
    "v(f0)", "v(f1)", "v(f2)", "v(f3)", "v(pa0)", "v(pa1)", "v(pb0)", "v(pb1)",
]

CONVERSIONS = 7

# The latch outputs are read this long after each stop, after HALT and before the bench's
# readout at 2.8 ns.
READ_DELAY_S = 2.7e-9

# A decision this close to a ring crossing may go either way, because the latches differ by a
# picosecond or so; each bracket is widened by it.
CROSSING_GUARD_S = 2e-12

# The ring's step must agree with the searched 125 ps this closely for the figures to count.
STEP_NOMINAL_S = 125e-12
STEP_TOLERANCE = 0.05


def read_waves(path):
    """Read the bench's wrdata table and check its header against WAVE_COLUMNS."""
    return read_table(path, WAVE_COLUMNS)


def edges(waves, name, level, direction):
    return [when for when, sense in crossings(waves["time"], waves[name], level) if sense == direction]


def first_after(times, moment, before=math.inf):
    found = [when for when in times if moment < when < before]
    return found[0] if found else None


def conversion(waves, supply, start, stop, end):
    """Start time, ring steps, HALT time and latched code of the conversion stopped at stop."""
    half = supply / 2
    detect = first_after(edges(waves, "v(det)", half, 1), start, stop)
    if detect is None:
        raise MeasureError(f"no DET edge in the window that closes at {stop * 1e9:.3f} ns")
    enable = first_after(edges(waves, "v(en)", half, 1), detect, end)
    if enable is None:
        raise MeasureError(f"EN never rises after the DET edge at {detect * 1e9:.3f} ns")
    halt = first_after(edges(waves, "v(halt)", half, 1), stop, end)
    if halt is None:
        raise MeasureError(f"no HALT after the stop at {stop * 1e9:.3f} ns")
    disable = first_after(edges(waves, "v(en)", half, -1), enable, end)
    if disable is None or disable < halt:
        raise MeasureError(f"EN falls before HALT in the conversion stopped at {stop * 1e9:.3f} ns")
    read = stop + READ_DELAY_S
    if not halt < read < end:
        raise MeasureError(f"HALT at {halt * 1e9:.3f} ns comes after the outputs are read")
    clock = first_after(edges(waves, "v(ck)", half, 1), stop, end)
    if clock is None:
        raise MeasureError(f"CK never rises after the stop at {stop * 1e9:.3f} ns")
    for name, rise in (("v(ck)", clock), ("v(halt)", halt)):
        fall = first_after(edges(waves, name, half, -1), rise, end)
        if fall is not None and fall < read:
            raise MeasureError(f"{name[2:-1].upper()} falls at {fall * 1e9:.3f} ns, before the readout")

    # ring steps while EN is high, in Johnson order from F = 0
    steps = []
    for stage in range(4):
        for when, direction in crossings(waves["time"], waves[f"s{stage}"], 0.0):
            if enable < when < disable:
                steps.append((when, stage, direction))
    steps.sort()
    if len(steps) < 4:
        raise MeasureError(f"the ring made only {len(steps)} steps after {enable * 1e9:.3f} ns")
    for index, (when, stage, direction) in enumerate(steps):
        if (stage, direction) != STEP_ORDER[index % 8]:
            raise MeasureError(f"ring step {index} at {when * 1e9:.4f} ns is out of the Johnson order")

    # code from the latches, the prescaler sample chosen by the stage-0 sign
    bits = {name: logic_bit(value_at(waves["time"], waves[f"v({name})"], read), supply)
            for name in ("f0", "f1", "f2", "f3", "pa0", "pa1", "pb0", "pb1")}
    if None in bits.values():
        raise MeasureError(f"a latch output is unresolved after the stop at {stop * 1e9:.3f} ns")
    phase = tuple(bits[f"f{stage}"] for stage in range(4))
    if phase not in PHASE_STATE:
        raise MeasureError(f"invalid phase pattern {phase} after the stop at {stop * 1e9:.3f} ns")
    sampled = "pb" if phase[0] else "pa"
    prescaler = PRESCALER_STATE[(bits[f"{sampled}0"], bits[f"{sampled}1"])]
    code = prescaler * 8 + PHASE_STATE[phase]
    return detect, [when for when, _, _ in steps], code


def decision_window(records):
    """Stop latency range, WIN falling to the latches' decision, that fits every count."""
    low, high = -math.inf, math.inf
    for record in records:
        steps, stop, code = record["steps"], record["stop"], record["code"]
        if code >= len(steps):
            raise MeasureError(f"the latches counted {code} steps but the ring made {len(steps)}")
        if code > 0:
            low = max(low, steps[code - 1] - stop - CROSSING_GUARD_S)
        high = min(high, steps[code] - stop + CROSSING_GUARD_S)
    if not low < high:
        raise MeasureError("no stop latency agrees with every latched count")
    if math.isinf(low) or math.isinf(high):
        raise MeasureError("the stop latency is not bounded on both sides")
    return low, high


def measure(folder):
    figures = read_figures(os.path.join(folder, "start_stop_figures.txt"))
    for name in ("vdd_v", "idle_current_a"):
        if name not in figures:
            raise MeasureError(f"start_stop_figures.txt has no {name}")
    supply = figures["vdd_v"]
    if not 1.0 < supply < 2.5:
        raise MeasureError(f"supply of {supply} V is out of range")
    waves = read_waves(os.path.join(folder, "start_stop_waves.txt"))
    half = supply / 2

    # each stop with the WIN rising edge before it and the next one after it
    opens = edges(waves, "v(win)", half, 1)
    stops = edges(waves, "v(win)", half, -1)
    if len(stops) != CONVERSIONS:
        raise MeasureError(f"{len(stops)} stop events, expected {CONVERSIONS}")
    records = []
    for index, stop in enumerate(stops):
        start = max((when for when in opens if when < stop), default=None)
        if start is None:
            raise MeasureError(f"WIN falls at {stop * 1e9:.3f} ns without rising first")
        end = stops[index + 1] if index + 1 < len(stops) else waves["time"][-1]
        end = min([when for when in opens if when > stop] + [end])
        detect, steps, code = conversion(waves, supply, start, stop, end)
        records.append({"detect": detect, "stop": stop, "steps": steps, "code": code})

    # step size from the settled steps of every conversion
    spans = [(record["steps"][-1] - record["steps"][1]) / (len(record["steps"]) - 2)
             for record in records if len(record["steps"]) >= 4]
    step = sum(spans) / len(spans)
    if abs(step / STEP_NOMINAL_S - 1) > STEP_TOLERANCE:
        raise MeasureError(f"the ring step of {step * 1e12:.2f} ps is off the searched 125 ps")

    # residue of every conversion, worst kept with its sign
    low, high = decision_window(records)
    stop_latency = (low + high) / 2
    residues = [((record["steps"][0] - record["detect"]) - stop_latency) / step - 1 for record in records]
    residue = max(residues, key=abs)
    errors = [record["code"] + 0.5 - (record["stop"] - record["detect"]) / step for record in records]
    start_latency = [record["steps"][0] - record["detect"] for record in records]

    idle = -figures["idle_current_a"]
    if idle <= 0:
        raise MeasureError("the idle current has the wrong sign")
    return {
        "residue_lsb": residue,
        "residue_uncertainty_lsb": (high - low) / 2 / step,
        "code_error_lsb": max(errors, key=abs),
        "start_latency_ps": max(start_latency) * 1e12,
        "start_latency_spread_ps": (max(start_latency) - min(start_latency)) * 1e12,
        "stop_latency_ps": stop_latency * 1e12,
        "step_ps": step * 1e12,
        "short_interval_code": records[-1]["code"],
        "idle_current_ua": idle * 1e6,
    }


# A latch keeps a written state through the rest of a ramp once the supply is well clear of its
# devices' leakage. With the clear removed, a set written at 0.35 V survived every corner end and
# one written at 0.25 V was lost at 85 C; 0.6 V leaves margin for the devices' spread. A clear that
# ends below this supply leaves the latches to come up as leakage and the ramp's coupling decide.
HOLD_SUPPLY_V = 0.6

# POR must read as a logic high at the NOR inputs, within 10% of the supply like every level that
# this bench reads, so that each NOR's pull-down is fully on and holds the latches' clear devices on.
CLEAR_FRACTION = 0.9

RAMPS = ("fast", "slow", "slowest")
POWER_ON_FIGURES = ("vdd_v", "en_idle_v", "ck_idle_v", "enl_idle_v", "en_run_v", "ck_run_v",
                    "en_reset_v", "ck_reset_v")
FORCE_FIGURES = ("force_vdd_v", "force_q_v", "force_qb_v", "force_qc_v", "force_qcb_v",
                 "force_enl_v", "force_qci_v")
POR_COLUMNS = ["time", "v(vdd)", "v(xdut.por)"]

# The block's own inverters on the forced nets (ENL on QB, QCI on QC) show that the force reaches
# the latches and not a new node of the same name. They follow the supply on the 10 us and 1 ms
# ramps, and lag it on the 20 ns ramp by more than the 10% band.
SETTLED_RAMPS = ("slow", "slowest")


def ramp_figures(figures, ramp):
    values = {}
    for name in FORCE_FIGURES + POWER_ON_FIGURES:
        key = f"{ramp}_{name}"
        if key not in figures:
            raise MeasureError(f"power_on.txt has no {key}")
        values[name] = figures[key]
    return values


def check_forced_set(values, ramp):
    """Raise unless both flip-flops read set as the force lets go, above the hold supply."""
    supply = values["force_vdd_v"]
    if not HOLD_SUPPLY_V <= supply < values["vdd_v"]:
        raise MeasureError(f"the {ramp} ramp's force lets go at {supply} V, outside "
                           f"{HOLD_SUPPLY_V} V to the supply")
    low, high = 0.1 * supply, 0.9 * supply
    readings = [(name, values[name] >= high) for name in ("force_q_v", "force_qc_v")]
    readings += [(name, values[name] <= low) for name in ("force_qb_v", "force_qcb_v")]
    if ramp in SETTLED_RAMPS:
        readings += [("force_enl_v", values["force_enl_v"] >= high),
                     ("force_qci_v", values["force_qci_v"] <= low)]
    for name, passed in readings:
        if not passed:
            raise MeasureError(f"the {ramp} ramp's forced set did not take: "
                               f"{name[6:-2].upper()} reads {values[name]:.3f} V at {supply:.3f} V")


def clear_pulse(path, supply):
    """POR's peak against the supply above HOLD_SUPPLY_V, and the supply at which it lets go."""
    waves = read_table(path, POR_COLUMNS)
    times, rail, por = waves["time"], waves["v(vdd)"], waves["v(xdut.por)"]
    if max(rail) < 0.99 * supply:
        raise MeasureError(f"{path} ends before the supply reaches {supply} V")
    held = [level / volts for volts, level in zip(rail, por) if volts >= HOLD_SUPPLY_V]
    if not held:
        raise MeasureError(f"{path} never reaches {HOLD_SUPPLY_V} V")
    peak = max(held)

    # last fall of POR through half the supply, if it stays low after it
    excess = [level - volts / 2 for volts, level in zip(rail, por)]
    falls = [when for when, sense in crossings(times, excess) if sense < 0]
    if not falls or por[-1] > 0.1 * rail[-1]:
        return peak, None
    return peak, value_at(times, rail, falls[-1])


def power_on(folder):
    """Checks of the power-on bench: both forced sets cleared after each ramp, then working."""
    figures = read_figures(os.path.join(folder, "power_on.txt"))
    failures = 0
    peaks = []
    releases = {}
    for ramp in RAMPS:
        values = ramp_figures(figures, ramp)
        supply = values["vdd_v"]
        if not 1.0 < supply < 2.5:
            raise MeasureError(f"supply of {supply} V after the {ramp} ramp is out of range")
        check_forced_set(values, ramp)
        peak, release = clear_pulse(os.path.join(folder, f"power_on_{ramp}.txt"), supply)
        peaks.append(peak)
        low, high = 0.1 * supply, 0.9 * supply
        checks = [
            (values["en_idle_v"] < low, "EN is set after the ramp"),
            (values["ck_idle_v"] < low, "CK is set after the ramp"),
            (values["enl_idle_v"] < low, "ENL is set after the ramp"),
            (values["en_run_v"] > high, "DET does not set EN after the ramp"),
            (values["ck_run_v"] > high, "WIN falling does not set CK after the ramp"),
            (values["en_reset_v"] < low, "RST_N does not clear EN"),
            (values["ck_reset_v"] < low, "RST_N does not clear CK"),
            (release is not None, "the clear does not let go"),
            (peak >= CLEAR_FRACTION,
             f"POR reaches only {peak:.2f} of the supply above {HOLD_SUPPLY_V} V"),
        ]
        for passed, message in checks:
            if not passed:
                print(f"measure.start_stop: {ramp} ramp: {message}", file=sys.stderr)
                failures += 1
        if release is not None:
            releases[f"release_{ramp}_v"] = release
    return {"power_on_failures": failures, "por_peak_fraction": min(peaks), **releases}


def compute(folder):
    for name, value in measure(folder).items():
        emit(name, value)


def compute_power_on(folder):
    for name, value in power_on(folder).items():
        emit(name, value)


if __name__ == "__main__":
    bench = sys.argv[1] if len(sys.argv) > 1 else "start_stop"
    if bench not in ("start_stop", "power_on"):
        print(f"measure.start_stop: unknown bench {bench}", file=sys.stderr)
        sys.exit(2)
    print(f"measure.start_stop: reading the {bench} bench run", file=sys.stderr)
    sys.exit(run(compute_power_on if bench == "power_on" else compute))
