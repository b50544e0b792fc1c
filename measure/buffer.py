"""Vc buffer figures: loop phase margin, tracking error, bias start-up."""
import glob
import math
import os
import re
import sys

from measure.common import MeasureError, emit, read_columns, run

# A loop needs this many VCIN points across the range
MINIMUM_POINTS = 7

# Loop gain slope is read at this frequency, inside the integrator region
GM_PROBE_HZ = 1e5

# Tracking sweep ends must reach the range within this much
RANGE_SLACK_V = 0.01

# A bias branch below this has not started, whatever its settling looks like
BIAS_FLOOR_A = 1e-6


def read_number(path):
    try:
        with open(path) as handle:
            text = handle.read().strip()
    except OSError as error:
        raise MeasureError(f"missing file: {error}") from error
    try:
        return float(text)
    except ValueError as error:
        raise MeasureError(f"garbled number in {path}: {text!r}") from error


def loop_gain(rows):
    """Turn closed-loop rows (f, re, im of VC/VCIN) into (f, T) with T = H / (1 - H)."""
    points = []
    for frequency, real, imaginary in rows:
        response = complex(real, imaginary)
        if response == 1:
            raise MeasureError(f"closed-loop gain is exactly 1 at {frequency:g} Hz")
        points.append((frequency, response / (1 - response)))
    frequencies = [frequency for frequency, _ in points]
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("loop frequencies do not rise")
    return points


def unwrapped_phase(points):
    phases = []
    for _, gain in points:
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


def crossings(points):
    """Every fall of |T| through 1, as (frequency, phase margin), interpolated in log f."""
    phases = unwrapped_phase(points)
    found = []
    for index in range(len(points) - 1):
        (f1, t1), (f2, t2) = points[index], points[index + 1]
        m1, m2 = abs(t1), abs(t2)
        if m1 >= 1 > m2:
            share = math.log(m1) / (math.log(m1) - math.log(m2))
            frequency = math.exp(math.log(f1) + share * (math.log(f2) - math.log(f1)))
            phase = phases[index] + share * (phases[index + 1] - phases[index])
            found.append((frequency, 180 + phase))
    return found


def analyse_loop(points):
    """Phase margin, unity-gain frequency, low-frequency gain and |T|*f near GM_PROBE_HZ."""
    if abs(points[0][1]) < 1:
        raise MeasureError(f"loop gain below 1 at the lowest frequency {points[0][0]:g} Hz")
    found = crossings(points)
    if not found:
        raise MeasureError("loop gain never falls through 1")
    frequency, margin = min(found, key=lambda crossing: crossing[1])
    probe = min(points, key=lambda point: abs(math.log(point[0] / GM_PROBE_HZ)))
    if abs(math.log(probe[0] / GM_PROBE_HZ)) > math.log(2):
        raise MeasureError(f"no loop point near {GM_PROBE_HZ:g} Hz")
    return {
        "margin": margin,
        "unity": frequency,
        "low_gain_db": 20 * math.log10(abs(points[0][1])),
        "bandwidth": abs(probe[1]) * probe[0],
    }


def loop_figures(folder):
    paths = glob.glob(os.path.join(folder, "loop_*.txt"))
    indices = sorted(int(re.fullmatch(r"loop_(\d+)\.txt", os.path.basename(path)).group(1))
                     for path in paths if re.fullmatch(r"loop_\d+\.txt", os.path.basename(path)))
    if len(indices) < MINIMUM_POINTS:
        raise MeasureError(f"{len(indices)} loop points, at least {MINIMUM_POINTS} needed")
    results = []
    for index in indices:
        level = read_number(os.path.join(folder, f"level_{index}.txt"))
        rows = read_columns(os.path.join(folder, f"loop_{index}.txt"), 3)
        result = analyse_loop(loop_gain(rows))
        result["level"] = level
        results.append(result)
    return results


def compute_loop(folder):
    results = loop_figures(folder)
    supply = read_number(os.path.join(folder, "supply.txt"))
    levels = [result["level"] for result in results]
    if min(levels) > 0.15 + RANGE_SLACK_V or max(levels) < supply - 0.15 - RANGE_SLACK_V:
        raise MeasureError(f"VCIN points {min(levels):.3f} to {max(levels):.3f} V miss the range")
    worst = min(results, key=lambda result: result["margin"])
    bandwidths = [result["bandwidth"] for result in results]
    emit("phase_margin_deg", worst["margin"])
    emit("unity_gain_mhz", worst["unity"] / 1e6)
    emit("worst_vcin_v", worst["level"])
    emit("loop_gain_min_db", min(result["low_gain_db"] for result in results))
    emit("bandwidth_spread_pct", 100 * (max(bandwidths) / min(bandwidths) - 1))


def track_table(folder):
    rows = read_columns(os.path.join(folder, "track.txt"), 8)
    return [{"vcin": row[1], "error": row[2], "ptail": row[3], "ntail": row[4],
             "current": row[5], "supply": row[6], "gm": row[7]} for row in rows]


def compute_track(folder):
    table = track_table(folder)
    supply = table[-1]["supply"]
    levels = [row["vcin"] for row in table]
    if min(levels) > 0.15 + RANGE_SLACK_V or max(levels) < supply - 0.15 - RANGE_SLACK_V:
        raise MeasureError(f"VCIN sweep {min(levels):.3f} to {max(levels):.3f} V misses the range")
    errors = [row["error"] for row in table]
    middle = min(table, key=lambda row: abs(row["vcin"] - supply / 2))
    overlap = max(table, key=lambda row: min(row["ptail"], row["ntail"]))
    transconductances = [row["gm"] for row in table]
    if min(transconductances) <= 0:
        raise MeasureError(f"input gm falls to {min(transconductances):g} S")
    emit("error_max_mv", 1e3 * max(abs(error) for error in errors))
    emit("offset_mv", 1e3 * middle["error"])
    emit("gain_error_mv", 1e3 * (max(errors) - min(errors)))
    emit("p_tail_ua", 1e6 * max(row["ptail"] for row in table))
    emit("n_tail_ua", 1e6 * max(row["ntail"] for row in table))
    emit("tail_overlap_ua", 1e6 * min(overlap["ptail"], overlap["ntail"]))
    emit("overlap_vcin_v", overlap["vcin"])
    emit("gm_spread_pct", 100 * (max(transconductances) / min(transconductances) - 1))
    emit("quiescent_ua", 1e6 * max(row["current"] for row in table))
    emit("power_mw", 1e3 * max(row["current"] * row["supply"] for row in table))


def settle_time(rows, band=0.05, tail=2e-6):
    """Time from the supply reaching 90% until the bias stays within band of its final value.

    rows are (time, supply, bias). The final value is the mean over the last tail seconds.
    A bias that is already inside the band for good when the supply reaches 90% gives 0.
    Returns the settling time, the time the bias entered the band for good, and the final value.
    """
    end = rows[-1][0]
    last = [row[2] for row in rows if row[0] >= end - tail]
    final = sum(last) / len(last)
    if final < BIAS_FLOOR_A:
        raise MeasureError(f"bias ends at {final:.3g} A and never started")
    supply = rows[-1][1]
    ready = next((row[0] for row in rows if row[1] >= 0.9 * supply), None)
    if ready is None or ready > end - tail:
        raise MeasureError("supply never settles before the end of the run")
    outside = [index for index, row in enumerate(rows) if abs(row[2] - final) > band * final]
    if not outside:
        return 0.0, rows[0][0], final
    index = outside[-1]
    if index == len(rows) - 1:
        raise MeasureError("bias is still outside the band at the end of the run")
    (t1, _, b1), (t2, _, b2) = rows[index], rows[index + 1]
    edge = final * (1 + band if b1 > final else 1 - band)
    entered = t1 + (edge - b1) * (t2 - t1) / (b2 - b1) if b2 != b1 else t2
    return max(0.0, entered - ready), entered, final


def compute_bias(folder):
    rows = read_columns(os.path.join(folder, "bias.txt"), 3)
    settle, entered, final = settle_time(rows)
    emit("settle_us", settle * 1e6)
    emit("in_band_us", entered * 1e6)
    emit("bias_ua", final * 1e6)


BENCHES = {
    "buffer_loop": compute_loop,
    "buffer_track": compute_track,
    "bias_start": compute_bias,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m measure.buffer {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    return run(BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
