"""Ring oscillator figures."""
import math
import os
import sys

from measure.common import MeasureError, emit, read_figures, read_table, run
from measure.sampler import PHASE_STATE

STEPS_PER_PERIOD = 8
STEP_PERIODS = 16
GATE_ON_CROSSINGS = 6
SETTLED_PERIODS = 3

# Code boundaries of one ring period in the dnl bench: 0 to 7, and 0 of the next period as 8
DNL_BOUNDARIES = 9

# Conversions of the dnl bench must start from the same held state: their first ring crossings,
# read from 5 ps steps, scatter by about 0.2 ps, and a hold too short to settle moved them by
# tens of picoseconds
START_SPREAD_MAX_S = 0.5e-12

# The free-run codes of the measured period and the next may differ by this much, no more
SETTLING_MAX_LSB = 0.005

# A latch output must sit within this share of a rail when it is read
LATCH_MARGIN = 0.2

DNL_COLUMNS = ["slot", "boundary", "stop_ps", "first_rise_ps", "f0", "f1", "f2", "f3"]


def figure(figures, name):
    if name not in figures:
        raise MeasureError(f"missing figure {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def crossing_times(figures, count, first=1):
    times = [figure(figures, f"crossing_{index}") for index in range(first, first + count)]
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


def fine_code(levels, supply):
    """Fine code F from the four phase latch outputs, which must be resolved."""
    signs = []
    for level in levels:
        if level > (1 - LATCH_MARGIN) * supply:
            signs.append(1)
        elif level < LATCH_MARGIN * supply:
            signs.append(0)
        else:
            raise MeasureError(f"latch output {level:.3g} V is not resolved")
    signs = tuple(signs)
    if signs not in PHASE_STATE:
        raise MeasureError(f"latch outputs {signs} are not a Johnson state")
    return PHASE_STATE[signs]


def boundary_brackets(conversions, supply):
    """(latest stop before, earliest stop after) each code boundary, in seconds.

    Each conversion names the boundary that it tests and lies within half a period of it, so the
    four codes from the boundary on are after it and the four before are before it. Every boundary
    must be bracketed, and no stop before it may come after a stop past it.
    """
    before = [[] for _ in range(DNL_BOUNDARIES)]
    after = [[] for _ in range(DNL_BOUNDARIES)]
    for row in conversions:
        boundary = int(row["boundary"])
        if boundary != row["boundary"] or not 0 <= boundary < DNL_BOUNDARIES:
            raise MeasureError(f"no code boundary {row['boundary']}")
        code = fine_code(row["levels"], supply)
        if (code - boundary) % 8 < 4:
            after[boundary].append(row["stop"])
        else:
            before[boundary].append(row["stop"])
    brackets = []
    for boundary in range(DNL_BOUNDARIES):
        if not before[boundary] or not after[boundary]:
            raise MeasureError(f"code boundary {boundary} is not bracketed")
        low, high = max(before[boundary]), min(after[boundary])
        if low >= high:
            raise MeasureError(f"conversions around code boundary {boundary} disagree")
        brackets.append((low, high))
    return brackets


def code_dnl(brackets):
    """Return (DNL of each fine code in LSB, resolution in LSB) from the boundary brackets.

    The LSB is an eighth of the measured period, boundary 0 to boundary 8. The resolution is the
    widest bracket, which bounds the error of any code width taken between bracket centres.
    """
    if len(brackets) != DNL_BOUNDARIES:
        raise MeasureError(f"{len(brackets)} code boundaries, expected {DNL_BOUNDARIES}")
    centres = [(low + high) / 2 for low, high in brackets]
    lsb = (centres[-1] - centres[0]) / 8
    if lsb <= 0:
        raise MeasureError("the measured period is not positive")
    widths = [later - earlier for earlier, later in zip(centres, centres[1:])]
    if min(widths) <= 0:
        raise MeasureError("code boundaries are out of order")
    resolution = max(high - low for low, high in brackets) / lsb
    return [width / lsb - 1 for width in widths], resolution


def free_run_settling(crossings):
    """Largest change of a free-run code width, in LSB, from the measured period to the next."""
    if len(crossings) != 2 * DNL_BOUNDARIES - 1:
        raise MeasureError(f"{len(crossings)} free-run crossings, expected {2 * DNL_BOUNDARIES - 1}")
    for earlier, later in zip(crossings, crossings[1:]):
        if later <= earlier:
            raise MeasureError("free-run crossings are not in time order")
    lsb = (crossings[8] - crossings[0]) / 8
    widths = [later - earlier for earlier, later in zip(crossings, crossings[1:])]
    return max(abs(widths[k + 8] - widths[k]) for k in range(8)) / lsb


def read_conversions(path):
    rows = read_table(path, DNL_COLUMNS)
    conversions = []
    for index in range(len(rows["stop_ps"])):
        conversions.append({
            "boundary": rows["boundary"][index],
            "stop": rows["stop_ps"][index] * 1e-12,
            "first_rise": rows["first_rise_ps"][index] * 1e-12,
            "levels": [rows[name][index] for name in ("f0", "f1", "f2", "f3")],
        })
    return conversions


def start_spread(conversions):
    """Spread of the ring's first rising crossing after EN over all conversions, in seconds."""
    moments = [row["first_rise"] for row in conversions]
    return max(moments) - min(moments)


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
    figures = read_figures(os.path.join(folder, "dnl_figures.txt"))
    supply = figure(figures, "supply")
    if supply <= 0:
        raise MeasureError("supply is not positive")
    conversions = read_conversions(os.path.join(folder, "dnl.txt"))
    if len(conversions) != figure(figures, "conversions"):
        raise MeasureError("the conversion table and its count disagree")
    spread = start_spread(conversions)
    if spread > START_SPREAD_MAX_S:
        raise MeasureError(f"conversions start {spread * 1e12:.3g} ps apart")
    free = read_figures(os.path.join(folder, "dnl_free.txt"))
    settling = free_run_settling(crossing_times(free, 2 * DNL_BOUNDARIES - 1, first=0))
    if settling > SETTLING_MAX_LSB:
        raise MeasureError(f"the free-run codes still move by {settling:.3g} LSB a period")
    values, resolution = code_dnl(boundary_brackets(conversions, supply))
    emit("dnl_max_lsb", max(abs(value) for value in values), 4)
    emit("dnl_resolution_lsb", resolution, 3)
    for code, value in enumerate(values):
        emit(f"dnl_code_{code}_lsb", value, 4)
    emit("conversions", len(conversions), 3)
    emit("start_spread_ps", spread * 1e12, 3)
    emit("settling_lsb", settling, 3)
    emit("measured_period", figure(free, "period"), 3)


BENCHES = {"step": step, "gate_on": gate_on, "dnl": dnl}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: python3 -m measure.ring {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    return run(BENCHES[arguments[0]])


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
