"""Ring period and code error after a supply step."""
import os
import sys

from measure.common import MeasureError, crossings, emit, read_columns, run, value_at

LSB = 125e-12
FULL_SCALE = 1024 * LSB
HYSTERESIS = 0.05
SETTLED_PERIODS = 10


def step_time(times, supply):
    """Time at which the supply passes halfway between its level at 2 ns and its final level."""
    before = value_at(times, supply, 2e-9)
    after = supply[-1]
    if after <= before:
        raise MeasureError(f"the supply does not step up ({before:.5f} V to {after:.5f} V)")
    found = [time for time, direction in crossings(times, supply, (before + after) / 2)
             if direction > 0]
    if not found:
        raise MeasureError("no supply step")
    return found[0], after - before


def code_error(rising, start, span=FULL_SCALE):
    """Return (code error in LSB at start + span, period before, period at the end).

    rising are the ring's rising crossings. The period before start is the mean of the periods
    between the crossings after the first two and before start, and the k-th crossing after
    start is compared with k of those periods from the last crossing before it. A faster ring
    gives a positive error, as the code would.
    """
    before = [time for time in rising if time < start]
    after = [time for time in rising if time >= start]
    if len(before) < 4:
        raise MeasureError(f"only {len(before)} ring crossings before the step")
    reference = before[2:]
    period = (reference[-1] - reference[0]) / (len(reference) - 1)
    end = start + span
    if not after or after[-1] < end:
        raise MeasureError("the run ends before a full-scale conversion after the step")
    if len(after) < SETTLED_PERIODS + 1:
        raise MeasureError("too few ring crossings after the step")
    origin = reference[-1]
    points = [(time, (cycle + 1) * period - (time - origin)) for cycle, time in enumerate(after)]
    for (early, early_error), (late, late_error) in zip(points, points[1:]):
        if early <= end <= late:
            shift = early_error + (late_error - early_error) * (end - early) / (late - early)
            break
    else:
        raise MeasureError("no ring crossings around the end of the conversion")
    tail = after[-SETTLED_PERIODS - 1:]
    final = (tail[-1] - tail[0]) / SETTLED_PERIODS
    return shift / LSB, period, final


def compute(folder):
    rows = read_columns(os.path.join(folder, "supply_step_waves.txt"), 4)
    times = [row[0] for row in rows]
    stage = [row[1] for row in rows]
    supply = [row[3] for row in rows]
    start, size = step_time(times, supply)
    rising = [time for time, direction in crossings(times, stage, 0.0, HYSTERESIS) if direction > 0]
    error, period, final = code_error(rising, start)
    step_mv = size * 1e3
    emit("step_mv", step_mv, 4)
    emit("code_error_lsb", error, 4)
    emit("code_error_lsb_per_mv", error / step_mv, 4)
    emit("period_ns", period * 1e9, 6)
    emit("settled_change_pct_per_mv", 100 * (final - period) / period / step_mv, 4)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m measure.supply", file=sys.stderr)
        return 2
    return run(compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
