"""Results of the whole-circuit sequence bench against its cases."""
import os
import sys

from measure.common import MeasureError, crossings, emit, read_table, run, value_at

LSB = 125e-12
CODE_TOLERANCE = 2
READ_DELAY = 2e-9
BITS = 10
FLAGS = ["nohit", "ovf", "gap", "bad"]
COLUMNS = (["time", "v(win)", "v(det)", "v(rst)", "v(xdut.en)", "v(valid)"]
           + [f"v({flag})" for flag in FLAGS] + [f"v(c{bit})" for bit in range(BITS)])

# Each case that gives a result: its name, the DET rise and WIN fall that bound it (counted
# from 1), and whether SHORT_GAP is left unchecked at its readout
CASES = [
    ("power-up with the start flip-flop set", 1, 1, False),
    ("DET echo 50 ps after WIN falls", 2, 2, False),
    ("DET 150 ps after WIN rises", 4, 3, False),
    ("window opening before the readout", 5, 4, True),
    ("conversion after RST_N cut the last one", 8, 7, False),
]

# SHORT_GAP must be set three CLK cycles after the ignored window closes (WIN fall 5)
IGNORED_WINDOW = 5
GAP_DELAY = 24e-9


def level(waves, name, moment, supply):
    value = value_at(waves["time"], waves[name], moment)
    if value > 0.8 * supply:
        return 1
    if value < 0.2 * supply:
        return 0
    raise MeasureError(f"{name} at {moment * 1e9:.3f} ns is {value:.3f} V, not a logic level")


def edges(waves, name, direction, supply):
    return [time for time, sense in crossings(waves["time"], waves[name], supply / 2)
            if sense == direction]


def read_result(waves, moment, supply):
    code = sum(level(waves, f"v(c{bit})", moment, supply) << bit for bit in range(BITS))
    flags = {flag: level(waves, f"v({flag})", moment, supply) for flag in FLAGS}
    return code, flags


def check(waves, supply):
    """Return a list of (case, message) for every wrong, unflagged, missing or extra result."""
    det = edges(waves, "v(det)", 1, supply)
    win = edges(waves, "v(win)", -1, supply)
    valid = edges(waves, "v(valid)", 1, supply)
    reset = edges(waves, "v(rst)", 1, supply)
    needed_det = max(case[1] for case in CASES)
    needed_win = max(case[2] for case in CASES)
    if len(det) < needed_det or len(win) < needed_win:
        raise MeasureError(f"{len(det)} DET rises and {len(win)} WIN falls, "
                           f"expected {needed_det} and {needed_win}")
    problems = []

    # EN must be low after the power-on clear and after the reset
    if level(waves, "v(xdut.en)", det[0] - 2e-9, supply):
        problems.append(("power-on clear", "EN still high before the first DET"))
    for moment in reset:
        if level(waves, "v(xdut.en)", moment + 1e-9, supply):
            problems.append(("RST_N", f"EN high 1 ns after RST_N rises at {moment * 1e9:.2f} ns"))

    # Each result against its case
    for index, (name, det_index, win_index, gap_free) in enumerate(CASES):
        if index >= len(valid):
            problems.append((name, "no result"))
            continue
        interval = win[win_index - 1] - det[det_index - 1]
        ideal = int(interval / LSB)
        code, flags = read_result(waves, valid[index] + READ_DELAY, supply)
        print(f"case {name}: code {code}, interval {interval / LSB:.2f} LSB, "
              + ", ".join(f"{flag} {value}" for flag, value in flags.items()))
        wrong = []
        if abs(code - ideal) > CODE_TOLERANCE:
            wrong.append(f"code {code} against {ideal}")
        if flags["nohit"] or flags["ovf"] or flags["bad"]:
            wrong.append("a status bit is set")
        if flags["gap"] and not gap_free:
            wrong.append("SHORT_GAP set")
        if wrong:
            problems.append((name, ", ".join(wrong)))
    if not level(waves, "v(gap)", win[IGNORED_WINDOW - 1] + GAP_DELAY, supply):
        problems.append(("ignored window", "SHORT_GAP not set"))
    for extra in valid[len(CASES):]:
        problems.append(("extra result", f"VALID at {extra * 1e9:.2f} ns"))
    return problems, len(valid)


def compute(folder):
    waves = read_table(os.path.join(folder, "sequence_waves.txt"), COLUMNS)
    supply = max(waves["v(win)"])
    if supply <= 0:
        raise MeasureError("WIN never rises")
    problems, results = check(waves, supply)
    for name, message in problems:
        print(f"miss {name}: {message}")
    emit("failures", len(problems))
    emit("results", results)


def main(argv):
    if argv:
        print("usage: python3 -m measure.sequence", file=sys.stderr)
        return 2
    return run(compute)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
