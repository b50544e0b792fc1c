"""Sampler timing margins and decoded code from the sampler bench."""
import math
import os
import sys

from measure.common import MeasureError, crossings, emit, read_figures, read_table, run, value_at

WAVE_COLUMNS = [
    "time", "s0", "s1", "s2", "s3", "q1d", "q2d", "v(win)", "v(en)", "v(halt)",
    "v(f0)", "v(f1)", "v(f2)", "v(f3)", "v(pa0)", "v(pa1)", "v(pb0)", "v(pb1)", "pb0d", "pb1d",
]

PHASE_STATE = {
    (1, 0, 0, 0): 0, (1, 1, 0, 0): 1, (1, 1, 1, 0): 2, (1, 1, 1, 1): 3,
    (0, 1, 1, 1): 4, (0, 0, 1, 1): 5, (0, 0, 0, 1): 6, (0, 0, 0, 0): 7,
}
PRESCALER_STATE = {(0, 0): 0, (1, 0): 1, (1, 1): 2, (0, 1): 3}

# Johnson order of ring steps: (stage, direction) from F = 0 onwards
STEP_ORDER = [(1, 1), (2, 1), (3, 1), (0, -1), (1, -1), (2, -1), (3, -1), (0, 1)]

# requirements of the six margins, in LSB
TP_MIN = 0.8
WINDOW_MIN = 0.5
HALT_MAX = 12.0

# Flip times closer than this to a crossing are treated as either sign, because a latch's
# offset moves its rising and falling decision points apart by about a picosecond.
CROSSING_GUARD_S = 2e-12

# The prescaler latches compare Q with its inverted copy, so their sampling delay differs for a
# rising and a falling Q (by about 0.6 LSB at ss). Each direction gets its own range. A first,
# loose range with this guard only tells which change each stop was sampled near.
ROUGH_GUARD_S = 100e-12
DIRECTIONS = (1, -1)
POOL_GUARD_S = 3e-12

# latch outputs allowed to be unresolved at the end of their windows in one run
MAX_UNRESOLVED = 2

LATCH_OUTPUTS = ["v(f0)", "v(f1)", "v(f2)", "v(f3)", "v(pa0)", "v(pa1)", "v(pb0)", "v(pb1)"]


def read_waves(path):
    """Read the bench's wrdata table and check its header against WAVE_COLUMNS."""
    return read_table(path, WAVE_COLUMNS)


def ring_steps(waves, start):
    """Every stage sign change after start, checked against the Johnson order."""
    steps = []
    for stage in range(4):
        for when, direction in crossings(waves["time"], waves[f"s{stage}"], 0.0):
            if when > start:
                steps.append((when, stage, direction))
    steps.sort()
    if len(steps) < 16:
        raise MeasureError(f"the ring made only {len(steps)} steps")
    for index, (when, stage, direction) in enumerate(steps):
        if (stage, direction) != STEP_ORDER[index % 8]:
            raise MeasureError(
                f"ring step {index} at {when * 1e9:.4f} ns is stage {stage} "
                f"{'rising' if direction > 0 else 'falling'}, out of the Johnson order")
    return steps


def sampling_window(edge_times, bits, signal_crossings, initial, low, high, guard=CROSSING_GUARD_S):
    """Range of sampling delays (after each edge) consistent with every sampled bit.

    The input's sign at edge + delay must equal the bit the latch kept; initial is its sign
    before the first crossing. Each edge allows a
    union of delay segments; the result is their common part, which must be one interval.
    """
    allowed = [(low, high)]
    for edge, bit in zip(edge_times, bits):
        if bit is None:
            continue
        marks = [when - edge for when, _ in signal_crossings if low < when - edge < high]
        earlier = [direction for when, direction in signal_crossings if when - edge <= low]
        sign = (1 if earlier[-1] > 0 else 0) if earlier else initial
        segments = []
        edges_of_segments = [low] + marks + [high]
        for index in range(len(edges_of_segments) - 1):
            if sign == bit:
                segments.append((edges_of_segments[index] - guard, edges_of_segments[index + 1] + guard))
            sign = 1 - sign
        allowed = intersect(allowed, segments)
        if not allowed:
            raise MeasureError("no sampling delay agrees with every sampled bit")
    if len(allowed) != 1:
        raise MeasureError(f"sampling delay is ambiguous: {len(allowed)} separate ranges")
    first, last = allowed[0]
    if first <= low or last >= high:
        raise MeasureError("sampling delay not bounded by the sweep")
    return first, last


def initial_sign(values):
    if values[0] == 0:
        raise MeasureError("a differential input starts at exactly zero")
    return 1 if values[0] > 0 else 0


def pool(own, others):
    """Narrow one latch's delay range by the ranges of latches of the same design.

    Equal latches on one clock differ only by mismatch, well inside POOL_GUARD_S, so this
    latch's delay lies in every other range widened by the guard. A range that does not meet
    the rest is left out, and with none left the latch keeps its own range.
    """
    low, high = own
    for other_low, other_high in others:
        new_low = max(low, other_low - POOL_GUARD_S)
        new_high = min(high, other_high + POOL_GUARD_S)
        if new_low < new_high:
            low, high = new_low, new_high
    return low, high


def intersect(first, second):
    common = []
    for a_low, a_high in first:
        for b_low, b_high in second:
            low, high = max(a_low, b_low), min(a_high, b_high)
            if low < high:
                common.append((low, high))
    return common


def logic_bit(value, supply):
    """0 or 1, or None for a latch that has not resolved."""
    if value < 0.1 * supply:
        return 0
    if value > 0.9 * supply:
        return 1
    return None


def read_run(folder):
    """The bench's figures and waveforms, with the supply checked."""
    figures = read_figures(os.path.join(folder, "sampler_figures.txt"))
    for name in ("vdd_v", "sampler_current_a", "prescaler_current_a", "sampler_hold_current_a"):
        if name not in figures:
            raise MeasureError(f"sampler_figures.txt has no {name}")
    supply = figures["vdd_v"]
    if not 1.0 < supply < 2.5:
        raise MeasureError(f"supply of {supply} V is out of range")
    waves = read_waves(os.path.join(folder, "sampler_waves.txt"))
    return figures, supply, waves


def ring_timing(waves, half):
    """Ring steps after EN, the stage-0 wraps and falls, the mean step and the start latency."""
    enable = [when for when, direction in crossings(waves["time"], waves["v(en)"], half) if direction > 0]
    if not enable:
        raise MeasureError("EN never rises")
    enable_time = enable[0]
    steps = ring_steps(waves, enable_time)
    wraps = [when for when, stage, direction in steps if stage == 0 and direction > 0]
    falls = [when for when, stage, direction in steps if stage == 0 and direction < 0]
    if len(wraps) < 4:
        raise MeasureError("fewer than four ring periods")
    step = (wraps[-1] - wraps[1]) / (8 * (len(wraps) - 2))
    start_latency = wraps[0] - enable_time - 8 * step
    return {"steps": steps, "wraps": wraps, "falls": falls, "step": step, "start_latency": start_latency}


def stop_windows(waves, half, supply, settled):
    """Each stop event after the ring settled, as (stop, WIN rising, HALT rising), and the bit
    that every latch output kept at the end of its window."""
    time = waves["time"]
    win = crossings(time, waves["v(win)"], half)
    stops = [when for when, direction in win if direction < 0 and when > settled]
    rises = [when for when, direction in win if direction > 0]
    halts = [when for when, direction in crossings(time, waves["v(halt)"], half) if direction > 0]
    if len(stops) < 8:
        raise MeasureError(f"only {len(stops)} stop events after the ring settled")
    kept = {name: [] for name in LATCH_OUTPUTS}
    windows = []
    for stop in stops:
        ends = [when for when in rises if when > stop]
        if not ends:
            raise MeasureError(f"WIN stays low after the stop at {stop * 1e9:.3f} ns")
        end = ends[0]
        halt = [when for when in halts if stop < when < end]
        if not halt:
            raise MeasureError(f"no HALT before WIN rises again after {stop * 1e9:.3f} ns")
        windows.append((stop, end, halt[0]))
        for name in LATCH_OUTPUTS:
            kept[name].append(logic_bit(value_at(time, waves[name], end - 20e-12), supply))

    # A stop that lands within a few picoseconds of a latch's decision point can leave it
    # unresolved at the end of its window, because the transient has no noise to settle it.
    # Such a bit constrains nothing; more than MAX_UNRESOLVED of them fail the run.
    unresolved = sum(bits.count(None) for bits in kept.values())
    if unresolved > MAX_UNRESOLVED:
        raise MeasureError(f"{unresolved} latch outputs unresolved at the end of their windows")
    return windows, kept, unresolved


def direction_windows(edge_times, bits, signal_crossings, initial, low, high):
    """Sampling-delay range of a prescaler latch for a rising and for a falling input change.

    Each stop is assigned to the direction of the input change nearest to its rough sampling
    instant, and each direction's stops give that direction's range.
    """
    rough_low, rough_high = sampling_window(edge_times, bits, signal_crossings, initial, low, high,
                                            guard=ROUGH_GUARD_S)
    rough = (rough_low + rough_high) / 2
    chosen = {direction: ([], []) for direction in DIRECTIONS}
    for edge, bit in zip(edge_times, bits):
        nearest = min(signal_crossings, key=lambda crossing: abs(crossing[0] - edge - rough))
        chosen[nearest[1]][0].append(edge)
        chosen[nearest[1]][1].append(bit)
    windows = {}
    for direction, (edges, direction_bits) in chosen.items():
        if len(edges) < 2:
            raise MeasureError(f"only {len(edges)} stops near {'rising' if direction > 0 else 'falling'} changes")
        windows[direction] = sampling_window(edges, direction_bits, signal_crossings, initial, low, high)
    return windows


def sampling_delays(waves, stops, kept, period):
    """Range of the sampling delay of every latch, pooled across latches of one clock. A
    prescaler latch has one range per direction of its input change, keyed (name, direction)."""
    time = waves["time"]
    stage_crossings = [crossings(time, waves[f"s{stage}"], 0.0) for stage in range(4)]
    prescaler_crossings = [crossings(time, waves[name], 0.0) for name in ("q1d", "q2d")]
    delay = {}
    for stage in range(4):
        delay[f"f{stage}"] = sampling_window(stops, kept[f"v(f{stage})"], stage_crossings[stage],
                                             initial_sign(waves[f"s{stage}"]), -0.1 * period, 0.9 * period)
    for bit in range(2):
        initial = initial_sign(waves[f"q{bit + 1}d"])
        for name, high in (("pa", 0.9), ("pb", 1.9)):
            windows = direction_windows(stops, kept[f"v({name}{bit})"], prescaler_crossings[bit],
                                        initial, -0.1 * period, high * period)
            for direction, window in windows.items():
                delay[(f"{name}{bit}", direction)] = window
    delay["f0"] = pool(delay["f0"], [delay[f"f{stage}"] for stage in range(1, 4)])
    for name in ("pa", "pb"):
        for direction in DIRECTIONS:
            first, second = delay[(f"{name}0", direction)], delay[(f"{name}1", direction)]
            delay[(f"{name}0", direction)] = pool(first, [second])
            delay[(f"{name}1", direction)] = pool(second, [first])
    return delay, prescaler_crossings


def prescaler_margins(delay, prescaler_crossings, wraps, falls, period):
    """The four margins around every prescaler change, in WIN time, at the worst end of each
    delay range for the direction of that change."""
    phase_low, phase_high = delay["f0"]
    changes = sorted((when, bit, direction) for bit in range(2)
                     for when, direction in prescaler_crossings[bit])
    margins = {"tp": [], "pa_f4": [], "pb_f0": [], "pb_f3": []}
    for index in range(len(wraps) - 1):
        wrap, next_wrap = wraps[index], wraps[index + 1]
        fall = [when for when in falls if wrap < when < next_wrap]
        this = [change for change in changes if wrap < change[0] < wrap + period / 2]
        following = [change for change in changes if next_wrap < change[0] < next_wrap + period / 2]
        if not fall or not this or not following:
            continue
        fall = fall[0]
        change, bit, direction = this[0]
        next_change, next_bit, next_direction = following[0]
        pa_low, pa_high = delay[(f"pa{bit}", direction)]
        pb_low, _ = delay[(f"pb{bit}", direction)]
        margins["tp"].append((change - pa_high) - (wrap - phase_low))
        margins["pa_f4"].append((fall - phase_high) - (change - pa_low))
        margins["pb_f0"].append((wrap - phase_high) - (change - pb_low))
        margins["pb_f3"].append((next_change - delay[(f"pb{next_bit}", next_direction)][1]) - (fall - phase_low))
    if len(margins["tp"]) < 8:
        raise MeasureError(f"only {len(margins['tp'])} prescaler changes with a full period around them")
    return margins


def halt_timing(waves, half, windows, kept, delay):
    """HALT against the settled PB outputs, the halt delay, and the PB latch resolution, over
    the stops where the decode uses PB (s0 = 1); elsewhere PB may resolve slowly."""
    time = waves["time"]
    decision = [[when for when, direction in crossings(time, waves[f"pb{bit}d"], half) if direction < 0]
                for bit in range(2)]
    toggles = [crossings(time, waves[f"v(pb{bit})"], half) for bit in range(2)]
    used = [index for index in range(len(windows)) if kept["v(f0)"][index] == 1]

    # slowest decision-to-output delay of a PB latch that changed
    latch_delay = []
    for bit in range(2):
        for index in used:
            stop, end, _ = windows[index]
            for when, _ in toggles[bit]:
                made = [moment for moment in decision[bit] if stop < moment < when]
                if made and when < end:
                    latch_delay.append(when - made[0])
    if not latch_delay:
        raise MeasureError("the PB outputs never changed where they are used")
    latch_delay = max(latch_delay)

    # settling of both PB outputs after each stop, changed or not
    halt_margin = []
    resolution = []
    for index in used:
        stop, end, halt = windows[index]
        settled = []
        for bit in range(2):
            made = [when for when in decision[bit] if stop < when < end]
            if not made:
                raise MeasureError(f"PB{bit} made no decision after the stop at {stop * 1e9:.3f} ns")
            changed = [when for when, _ in toggles[bit] if made[0] < when < end]
            ready = changed[0] if changed else made[0] + latch_delay
            settled.append(ready)
            earliest = min(delay[(f"pb{bit}", direction)][0] for direction in DIRECTIONS)
            resolution.append(ready - stop - earliest)
        halt_margin.append(halt - max(settled))
    halt_delay = [halt - stop for stop, _, halt in windows]
    return {"halt_margin": min(halt_margin), "halt_delay": max(halt_delay), "resolution": max(resolution)}


def code_errors(windows, kept, steps, start_latency):
    """Largest decoded code error, modulo 32, against the ring steps referred to the EN port,
    and the count of invalid phase patterns."""
    step_times = [when for when, _, _ in steps]
    code_error = 0
    invalid = 0
    for index, (stop, _, _) in enumerate(windows):
        phase = tuple(kept[f"v(f{stage})"][index] for stage in range(4))
        if None in phase:
            continue
        if phase not in PHASE_STATE:
            invalid += 1
            code_error = 16
            continue
        sampled = "pb" if phase[0] else "pa"
        state = (kept[f"v({sampled}0)"][index], kept[f"v({sampled}1)"][index])
        if None in state:
            continue
        decoded = PRESCALER_STATE[state] * 8 + PHASE_STATE[phase]
        counted = sum(1 for when in step_times if when < stop + start_latency)
        error = (decoded - counted) % 32
        code_error = max(code_error, min(error, 32 - error))
    return code_error, invalid


def supply_power(figures, supply):
    """Sampler and prescaler power in mW from their supply currents."""
    sampler_power = -figures["sampler_current_a"] * supply * 1e3
    prescaler_power = -figures["prescaler_current_a"] * supply * 1e3
    if sampler_power <= 0 or prescaler_power <= 0:
        raise MeasureError("a supply current has the wrong sign")
    return sampler_power, prescaler_power


def measure(folder):
    """Every figure of one run, in the order printed."""
    figures, supply, waves = read_run(folder)
    half = supply / 2
    ring = ring_timing(waves, half)
    step = ring["step"]
    period = 8 * step

    windows, kept, unresolved = stop_windows(waves, half, supply, ring["wraps"][1])
    stops = [stop for stop, _, _ in windows]
    delay, prescaler_crossings = sampling_delays(waves, stops, kept, period)
    margins = prescaler_margins(delay, prescaler_crossings, ring["wraps"], ring["falls"], period)
    halt = halt_timing(waves, half, windows, kept, delay)
    code_error, invalid = code_errors(windows, kept, ring["steps"], ring["start_latency"])
    sampler_power, prescaler_power = supply_power(figures, supply)

    # figures in LSB of the measured step
    lsb = {name: min(values) / step for name, values in margins.items()}
    lsb["halt_margin"] = halt["halt_margin"] / step
    lsb["halt_delay"] = halt["halt_delay"] / step
    slack = min(lsb["tp"] - TP_MIN, lsb["pa_f4"] - WINDOW_MIN, lsb["pb_f0"] - WINDOW_MIN,
                lsb["pb_f3"] - WINDOW_MIN, lsb["halt_margin"] - WINDOW_MIN, HALT_MAX - lsb["halt_delay"])
    middle = {name: (low + high) / 2 for name, (low, high) in delay.items()}
    phase_middles = [middle[f"f{stage}"] for stage in range(4)]

    return {
        "margin_min_lsb": slack,
        "tp_lsb": lsb["tp"],
        "pa_f4_lsb": lsb["pa_f4"],
        "pb_f0_lsb": lsb["pb_f0"],
        "pb_f3_lsb": lsb["pb_f3"],
        "halt_margin_lsb": lsb["halt_margin"],
        "halt_delay_lsb": lsb["halt_delay"],
        "code_error_lsb": code_error,
        "invalid_phase_codes": invalid,
        "stop_events": len(windows),
        "unresolved_samples": unresolved,
        "d_lsb": sum(middle[(f"pb{bit}", direction)] - middle[(f"pa{bit}", direction)]
                     for bit in range(2) for direction in DIRECTIONS) / 4 / step,
        "resolution_lsb": halt["resolution"] / step,
        "delay_uncertainty_lsb": max(high - low for name, (low, high) in delay.items()
                                     if name == "f0" or isinstance(name, tuple)) / step,
        "direction_skew_lsb": max(abs(middle[(name, 1)] - middle[(name, -1)])
                                  for name in ("pa0", "pa1", "pb0", "pb1")) / step,
        "sample_latency_lsb": middle["f0"] / step,
        "start_latency_lsb": ring["start_latency"] / step,
        "latency_residual_lsb": (middle["f0"] - ring["start_latency"]) / step,
        "clock_skew_lsb": (max(phase_middles) - min(phase_middles)) / step,
        "step_ps": step * 1e12,
        "sampler_power_mw": sampler_power,
        "prescaler_power_mw": prescaler_power,
        "sampler_hold_current_ua": -figures["sampler_hold_current_a"] * 1e6,
    }


def compute(folder):
    for name, value in measure(folder).items():
        emit(name, value)


if __name__ == "__main__":
    print("measure.sampler: reading the sampler bench run", file=sys.stderr)
    sys.exit(run(compute))
