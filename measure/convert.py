"""Whole-circuit conversion figures: code error against ring transitions, and active power."""
import os
import sys

from measure import common

LSB = 125e-12
STAGES = 4
HYSTERESIS = 0.05

# The idle current is averaged over at least this much of the armed wait
IDLE_SPAN_MIN_S = 5e-9


def zero_crossings(times, values, hysteresis=HYSTERESIS):
    """Times of the zero crossings of a differential signal, each confirmed by leaving a band."""
    return [time for time, _ in common.crossings(times, values, 0.0, hysteresis)]


def ring_steps(times, stages, start, stop):
    """Ring transitions of every stage between start and stop."""
    if stop <= start:
        raise common.MeasureError(f"stop {stop} is not after start {start}")
    count = 0
    for values in stages:
        count += sum(1 for time in zero_crossings(times, values) if start < time < stop)
    return count


def read_code(levels, vdd):
    """The code from its bit levels, least significant first; every level must be a clean rail."""
    code = 0
    for bit, level in enumerate(levels):
        if level > 0.8 * vdd:
            code |= 1 << bit
        elif level >= 0.2 * vdd:
            raise common.MeasureError(f"code bit {bit} at {level:.3f} V is not a logic level")
    return code


def load_waves(path):
    """Time and the four differential stage voltages, from wrdata with one time column."""
    rows = common.read_columns(path, 1 + STAGES)
    times = [row[0] for row in rows]
    stages = [[row[1 + stage] for row in rows] for stage in range(STAGES)]
    for earlier, later in zip(times, times[1:]):
        if later < earlier:
            raise common.MeasureError(f"{path}: time goes backwards at {later}")
    return times, stages


def window_errors(folder, figures, windows):
    """Code error and latency offset of each window, in LSB."""
    times, stages = load_waves(os.path.join(folder, "convert_waves.txt"))
    vdd = figures["vdd"]
    errors = []
    offsets = []
    for window in range(1, windows + 1):
        prefix = f"w{window}_"
        if figures[prefix + "nohit"] > 0.5 * vdd or figures[prefix + "ovf"] > 0.5 * vdd:
            raise common.MeasureError(f"window {window}: NOHIT or OVF set")
        code = read_code([figures[f"{prefix}c{bit}"] for bit in range(10)], vdd)
        steps = ring_steps(times, stages, figures[prefix + "t_en"], figures[prefix + "t_stop"])
        ideal = int(figures[prefix + "interval"] / LSB)
        interval = figures[prefix + "interval"]
        print(f"window {window}: interval {interval * 1e9:.3f} ns ({ideal} LSB), code {code}, "
              f"ring steps {steps}, code minus interval {code - ideal} LSB")
        errors.append(abs(code - steps))
        offsets.append(code - ideal)
    return errors, offsets


def compute(folder, windows):
    figures = common.read_figures(os.path.join(folder, "convert_figures.txt"))
    needed = ["vdd", "ivdd"] + [f"w{window}_{name}" for window in range(1, windows + 1)
                                for name in ["t_en", "t_stop", "interval", "nohit", "ovf"]
                                + [f"c{bit}" for bit in range(10)]]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise common.MeasureError(f"missing figures: {', '.join(missing)}")
    errors, offsets = window_errors(folder, figures, windows)
    common.emit("code_error_lsb", max(errors))
    common.emit("latency_offset_lsb", max(offsets, key=abs))
    power = -figures["ivdd"] * figures["vdd"] * 1e3
    if power <= 0:
        raise common.MeasureError(f"supply power {power} mW is not positive")
    common.emit("active_power_mw", power)
    if windows >= 2:
        common.emit("idle_current_ua", idle_current(figures))


def idle_current(figures):
    """Supply current in uA while armed and waiting for the second window."""
    missing = [name for name in ("iidle", "idle_from", "idle_to") if name not in figures]
    if missing:
        raise common.MeasureError(f"missing figures: {', '.join(missing)}")
    span = figures["idle_to"] - figures["idle_from"]
    if span < IDLE_SPAN_MIN_S:
        raise common.MeasureError(f"the armed wait of {span * 1e9:.2f} ns is too short to average")
    current = -figures["iidle"] * 1e6
    if current <= 0:
        raise common.MeasureError(f"idle current {current} uA is not positive")
    return current


def main(argv):
    if len(argv) != 2 or not argv[1].isdigit():
        print("usage: python3 -m measure.convert WINDOWS", file=sys.stderr)
        return 2
    windows = int(argv[1])
    return common.run(lambda folder: compute(folder, windows))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
