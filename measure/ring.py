"""Ring oscillator figures."""
import math
import os
import sys

from measure.common import MeasureError, emit, read_columns, read_figures, run, value_at
from measure.common import crossings as signal_crossings

STEPS_PER_PERIOD = 8
STEP_PERIODS = 16
GATE_ON_CROSSINGS = 6
SETTLED_PERIODS = 3

# Johnson pattern of the stage signs (s0, s1, s2, s3) for each fine code F
PHASE_STATE = {
    (1, 0, 0, 0): 0, (1, 1, 0, 0): 1, (1, 1, 1, 0): 2, (1, 1, 1, 1): 3,
    (0, 1, 1, 1): 4, (0, 0, 1, 1): 5, (0, 0, 0, 1): 6, (0, 0, 0, 0): 7,
}

# Columns of the dnl bench's wrdata table
DNL_COLUMNS = ["time", "win", "p0", "n0", "f0", "f1", "f2", "f3"]

# Samples in the dnl bench, and how long before the next sample clock edge to read the latches
DNL_SAMPLES = 68
READ_AHEAD_S = 10e-12


def figure(figures, name):
    if name not in figures:
        raise MeasureError(f"missing figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def crossing_times(figures, count):
    times = [figure(figures, f"crossing_{index}") for index in range(1, count + 1)]
    for earlier, later in zip(times, times[1:]):
        if later <= earlier:
            raise MeasureError("ring crossings are not in time order")
    return times


def mean_step(crossings):
    """Mean fine step in seconds over the periods spanned by stage-0 rising crossings."""
    if len(crossings) < 2:
        raise MeasureError("need at least two ring crossings")
    periods = len(crossings) - 1
    span = crossings[-1] - crossings[0]
    if span <= 0:
        raise MeasureError("ring crossings are not in time order")
    return span / (periods * STEPS_PER_PERIOD)


def first_period_error(en_rise, crossings):
    """Return (first period, settled period, |error| in percent)."""
    if crossings[0] <= en_rise:
        raise MeasureError("the first ring crossing comes before EN")
    periods = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    if len(periods) < SETTLED_PERIODS:
        raise MeasureError("too few ring periods to settle")
    settled_periods = periods[-SETTLED_PERIODS:]
    settled = sum(settled_periods) / SETTLED_PERIODS
    if max(settled_periods) - min(settled_periods) > 0.01 * settled:
        raise MeasureError("the ring period has not settled")
    first = crossings[0] - en_rise
    return first, settled, 100 * abs(first - settled) / settled


def rising_crossings(times, values, level=0.0):
    """Interpolated times at which values rise through level."""
    return [time for time, direction in signal_crossings(times, values, level)
            if direction > 0]


def falling_crossings(times, values, level):
    return [time for time, direction in signal_crossings(times, values, level)
            if direction < 0]


def fine_code(levels, threshold):
    signs = tuple(1 if level > threshold else 0 for level in levels)
    if signs not in PHASE_STATE:
        raise MeasureError(f"latch outputs {signs} are not a Johnson state")
    return PHASE_STATE[signs]


def sample_phases(sample_times, ring_crossings):
    """Ring phase (0 to 1) of each sample, from the stage-0 rising crossings around it."""
    phases = []
    for moment in sample_times:
        for earlier, later in zip(ring_crossings, ring_crossings[1:]):
            if earlier <= moment < later:
                phases.append((moment - earlier) / (later - earlier))
                break
        else:
            raise MeasureError(f"sample at {moment:.4g} s lies outside the ring crossings")
    return phases


def code_dnl(phases, codes):
    """DNL of each fine code in LSB, from sampled (phase, code) pairs covering one period.

    Each sample stands for the phase cell halfway to its neighbours, so uneven sample spacing
    and a swapped pair at a code boundary (latch offset, kickback) cost no accuracy.
    """
    if len(phases) != len(codes) or len(phases) < 2 * STEPS_PER_PERIOD:
        raise MeasureError("too few samples for the fine-code DNL")
    ordered = sorted(zip(phases, codes))
    widths = [0.0] * STEPS_PER_PERIOD
    pointers = [[0.0, 0.0] for _ in range(STEPS_PER_PERIOD)]
    count = len(ordered)
    for index, (phase, code) in enumerate(ordered):
        before = ordered[index - 1][0]
        after = ordered[(index + 1) % count][0]
        widths[code] += ((after - before) % 1) / 2
        pointers[code][0] += math.cos(2 * math.pi * phase)
        pointers[code][1] += math.sin(2 * math.pi * phase)

    # Check that the codes follow the ring phase in increasing order
    centres = [math.atan2(y, x) / (2 * math.pi) % 1 for x, y in pointers if x or y]
    for earlier, later in zip(centres, centres[1:] + centres[:1]):
        if not 0 < (later - earlier) % 1 < 0.5:
            raise MeasureError("the fine codes do not follow the ring phase")
    return [width * STEPS_PER_PERIOD - 1 for width in widths]


def phase_resolution(phases):
    """Largest phase gap between neighbouring samples, in LSB."""
    ordered = sorted(phases)
    gaps = [later - earlier for earlier, later in zip(ordered, ordered[1:])]
    gaps.append(ordered[0] + 1 - ordered[-1])
    return max(gaps) * STEPS_PER_PERIOD


def dnl_from_table(rows):
    """Fine-code DNL from the dnl bench's table: returns (DNL list, resolution in LSB)."""
    columns = list(zip(*rows))
    times = list(columns[0])
    win, p0, n0 = columns[1], columns[2], columns[3]
    latch_outputs = columns[4:8]
    supply = max(win)
    if supply <= 0:
        raise MeasureError("the sample clock never rises")
    clock_edges = falling_crossings(times, win, supply / 2)
    if len(clock_edges) < DNL_SAMPLES + 1:
        raise MeasureError(f"{len(clock_edges)} sample clock edges, expected {DNL_SAMPLES + 1}")
    clock_edges = clock_edges[:DNL_SAMPLES + 1]
    ring = rising_crossings(times, [p - n for p, n in zip(p0, n0)])
    codes = []
    for moment, next_moment in zip(clock_edges, clock_edges[1:]):
        read_moment = next_moment - READ_AHEAD_S
        levels = [value_at(times, output, read_moment) for output in latch_outputs]
        codes.append(fine_code(levels, supply / 2))
    phases = sample_phases(clock_edges[:-1], ring)
    return code_dnl(phases, codes), phase_resolution(phases)


def step(folder):
    figures = read_figures(os.path.join(folder, "step.txt"))
    crossings = crossing_times(figures, STEP_PERIODS + 1)
    step_seconds = mean_step(crossings)
    search = read_figures(os.path.join(folder, "vc_search.txt"))
    vc = figure(search, "vc_v")
    gain = figure(search, "tuning_gain_ghz_per_v")
    supply = figure(figures, "supply")
    current = figure(figures, "core_current")
    if supply <= 0:
        raise MeasureError("supply is not positive")
    emit("mean_step_ps", step_seconds * 1e12, 5)
    emit("vc_v", vc, 5)
    emit("tuning_gain_ghz_per_v", gain, 4)
    emit("core_power_mw", abs(current) * supply * 1e3, 4)


def gate_on(folder):
    figures = read_figures(os.path.join(folder, "gate_on.txt"))
    en_rise = figure(figures, "en_rise")
    crossings = crossing_times(figures, GATE_ON_CROSSINGS)
    first, settled, error = first_period_error(en_rise, crossings)
    dts0_first = figure(figures, "dts0_first")
    droop = figure(figures, "vc_held") - figure(figures, "vc_low")
    emit("first_period_error_pct", error, 4)
    emit("first_period_ns", first * 1e9, 5)
    emit("settled_period_ns", settled * 1e9, 5)
    emit("first_dts0_ns", (dts0_first - en_rise) * 1e9, 4)
    emit("vc_droop_mv", droop * 1e3, 3)


def dnl(folder):
    rows = read_columns(os.path.join(folder, "dnl.txt"), len(DNL_COLUMNS))
    values, resolution = dnl_from_table(rows)
    emit("dnl_max_lsb", max(abs(value) for value in values), 4)
    emit("dnl_resolution_lsb", resolution, 3)


BENCHES = {"step": step, "gate_on": gate_on, "dnl": dnl}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.ring {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return run(BENCHES[arguments[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
