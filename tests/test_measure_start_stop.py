"""Tests of the start and stop latency residue on synthetic bench output."""
import pytest

from measure import start_stop
from measure.common import MeasureError
from measure.sampler import PHASE_STATE, PRESCALER_STATE, STEP_ORDER

STEP = 125e-12
SUPPLY = 1.8
RAMP = 40e-12
GRID = 2e-12
CYCLE = 7e-9
FIRST = 3e-9
DETECT_DELAY = 150e-12
STOP_LATENCY = 300e-12
INTERVALS = [(2 + k / 6) * STEP for k in range(6)] + [200e-12]
PATTERN = {state: pattern for pattern, state in PHASE_STATE.items()}
PRESCALER = {state: bits for bits, state in PRESCALER_STATE.items()}


def levels(changes, start):
    """Breakpoints of a signal that ramps to each new level centred on its time."""
    points = [(0.0, start)]
    level = start
    for when, new in sorted(changes):
        points.append((when - RAMP / 2, level))
        points.append((when + RAMP / 2, new))
        level = new
    return points


def sample(points, times):
    """Values of a piecewise-linear signal on a sorted time grid."""
    values = []
    index = 0
    for when in times:
        while index + 1 < len(points) and points[index + 1][0] <= when:
            index += 1
        if index + 1 == len(points):
            values.append(points[-1][1])
            continue
        (t0, v0), (t1, v1) = points[index], points[index + 1]
        if when <= t0 or t1 == t0:
            values.append(v0)
        else:
            values.append(v0 + (v1 - v0) * (when - t0) / (t1 - t0))
    return values


def write_run(folder, start_latency=None, header=None, conversions=7, idle=-2e-8, corrupt=None,
              clock_width=3.8e-9, halt_delay=800e-12):
    """Write the bench's two files for an ideal ring and ideal latches.

    start_latency gives DET to the first ring step of each conversion.
    """
    if start_latency is None:
        start_latency = [STOP_LATENCY + STEP] * 7
    changes = {name: [] for name in start_stop.WAVE_COLUMNS[1:]}
    for index in range(conversions):
        opening = FIRST + index * CYCLE
        detect = opening + DETECT_DELAY
        stop = detect + INTERVALS[index]
        halt = stop + halt_delay
        changes["v(win)"] += [(opening, SUPPLY), (stop, 0.0)]
        changes["v(det)"] += [(detect, SUPPLY), (detect + 1e-9, 0.0)]
        changes["v(en)"] += [(detect + 200e-12, SUPPLY), (halt + 50e-12, 0.0)]
        changes["v(ck)"] += [(stop + 230e-12, SUPPLY), (stop + clock_width, 0.0)]
        changes["v(halt)"] += [(halt, SUPPLY), (stop + clock_width + 0.3e-9, 0.0)]

        # ring steps in Johnson order until EN falls, then the held state again
        signs = [1, -1, -1, -1]
        first = detect + start_latency[index]
        count = 0
        while first + count * STEP < halt + 50e-12:
            stage, direction = STEP_ORDER[count % 8]
            signs[stage] = direction
            changes[f"s{stage}"].append((first + count * STEP, direction * SUPPLY))
            count += 1
        for stage, sign in enumerate([1, -1, -1, -1]):
            changes[f"s{stage}"].append((halt + 150e-12 + stage * 1e-12, sign * SUPPLY))

        # latch outputs from the steps before the decision
        decision = stop + STOP_LATENCY
        counted = sum(1 for k in range(count) if first + k * STEP < decision)
        phase = PATTERN[counted % 8]
        prescaler = PRESCALER[counted // 8 % 4]
        for stage in range(4):
            changes[f"v(f{stage})"].append((decision + 50e-12, phase[stage] * SUPPLY))
        for bit in range(2):
            changes[f"v(pa{bit})"].append((decision + 50e-12, prescaler[bit] * SUPPLY))
            changes[f"v(pb{bit})"].append((decision + 50e-12, prescaler[bit] * SUPPLY))

    initial = {"s0": SUPPLY, "s1": -SUPPLY, "s2": -SUPPLY, "s3": -SUPPLY, "v(f0)": SUPPLY}
    end = FIRST + 7 * CYCLE
    times = [k * GRID for k in range(int(end / GRID) + 1)]
    columns = [sample(levels(changes[name], initial.get(name, 0.0)), times)
               for name in start_stop.WAVE_COLUMNS[1:]]
    with open(folder / "start_stop_waves.txt", "w") as handle:
        handle.write(" ".join(header or start_stop.WAVE_COLUMNS) + "\n")
        for row, when in enumerate(times):
            fields = [f"{when:.10e}"] + [f"{column[row]:.6e}" for column in columns]
            if corrupt is not None and row == corrupt:
                fields[3] = "garbage"
            handle.write(" ".join(fields) + "\n")
    with open(folder / "start_stop_figures.txt", "w") as handle:
        handle.write(f"vdd_v = {SUPPLY}\nidle_current_a = {idle}\n")


def latencies(residue_lsb, worst=None, value=None):
    base = [STOP_LATENCY + (1 + residue_lsb) * STEP] * 7
    if worst is not None:
        base[worst] = STOP_LATENCY + (1 + value) * STEP
    return base


def test_zero_residue(tmp_path):
    write_run(tmp_path)
    figures = start_stop.measure(tmp_path)
    assert abs(figures["residue_lsb"]) <= figures["residue_uncertainty_lsb"] + 0.02
    assert figures["residue_uncertainty_lsb"] < 0.15
    assert figures["stop_latency_ps"] == pytest.approx(300, abs=20)
    assert figures["step_ps"] == pytest.approx(125, rel=0.01)
    assert figures["short_interval_code"] == 1
    assert figures["idle_current_ua"] == pytest.approx(0.02)


@pytest.mark.parametrize("residue", [0.3, -0.3])
def test_known_residue(tmp_path, residue):
    write_run(tmp_path, start_latency=latencies(residue))
    figures = start_stop.measure(tmp_path)
    assert figures["residue_lsb"] == pytest.approx(residue, abs=0.12)


@pytest.mark.parametrize("worst", [0, 5])
def test_worst_conversion_in_either_place(tmp_path, worst):
    write_run(tmp_path, start_latency=latencies(0.0, worst, -0.4))
    figures = start_stop.measure(tmp_path)
    assert figures["residue_lsb"] == pytest.approx(-0.4, abs=0.12)
    assert figures["start_latency_spread_ps"] == pytest.approx(50, abs=2)


def test_code_against_interval(tmp_path):
    write_run(tmp_path, start_latency=latencies(0.0))
    assert abs(start_stop.measure(tmp_path)["code_error_lsb"]) <= 0.6


def test_missing_figures(tmp_path):
    write_run(tmp_path)
    (tmp_path / "start_stop_figures.txt").unlink()
    with pytest.raises(MeasureError):
        start_stop.measure(tmp_path)


def test_missing_waves(tmp_path):
    write_run(tmp_path)
    (tmp_path / "start_stop_waves.txt").unlink()
    with pytest.raises(MeasureError):
        start_stop.measure(tmp_path)


def test_garbled_header(tmp_path):
    write_run(tmp_path, header=start_stop.WAVE_COLUMNS[::-1])
    with pytest.raises(MeasureError):
        start_stop.measure(tmp_path)


def test_garbled_value(tmp_path):
    write_run(tmp_path, corrupt=500)
    with pytest.raises(MeasureError):
        start_stop.measure(tmp_path)


def test_missing_conversion(tmp_path):
    write_run(tmp_path, conversions=6)
    with pytest.raises(MeasureError):
        start_stop.measure(tmp_path)


def test_slow_halt_before_readout(tmp_path):
    # HALT 1.8 ns after the stop, as at ss, still comes before the outputs are read
    write_run(tmp_path, halt_delay=1.8e-9)
    start_stop.measure(tmp_path)


def test_halt_after_readout(tmp_path):
    write_run(tmp_path, halt_delay=2.75e-9)
    with pytest.raises(MeasureError):
        start_stop.measure(tmp_path)


def test_clock_cleared_early(tmp_path):
    write_run(tmp_path, clock_width=1e-9)
    with pytest.raises(MeasureError):
        start_stop.measure(tmp_path)


def test_idle_current_sign(tmp_path):
    write_run(tmp_path, idle=2e-8)
    with pytest.raises(MeasureError):
        start_stop.measure(tmp_path)


def write_power_on(folder, changes=None, drop=None):
    values = {"vdd_v": 1.8, "en_idle_v": 1e-6, "ck_idle_v": 2e-6, "enl_idle_v": 3e-6,
              "en_run_v": 1.79, "ck_run_v": 1.795, "en_reset_v": 2e-6, "ck_reset_v": 1e-6,
              "release_v": 1.2}
    lines = []
    for ramp in ("slow", "fast"):
        for name, value in values.items():
            key = f"{ramp}_{name}"
            if key == drop:
                continue
            lines.append(f"{key} = {(changes or {}).get(key, value)}")
    (folder / "power_on.txt").write_text("\n".join(lines) + "\n")


def test_power_on_clean(tmp_path):
    write_power_on(tmp_path)
    assert start_stop.power_on(tmp_path) == {"power_on_failures": 0, "release_slow_v": 1.2}


@pytest.mark.parametrize("key", ["slow_ck_idle_v", "fast_en_idle_v"])
def test_power_on_set_after_ramp(tmp_path, key):
    write_power_on(tmp_path, changes={key: 1.8})
    assert start_stop.power_on(tmp_path)["power_on_failures"] == 1


def test_power_on_stuck_clear(tmp_path):
    write_power_on(tmp_path, changes={"fast_en_run_v": 0.0, "slow_ck_run_v": 0.0})
    assert start_stop.power_on(tmp_path)["power_on_failures"] == 2


def test_reset_mid_conversion(tmp_path):
    write_power_on(tmp_path, changes={"slow_en_reset_v": 1.8})
    assert start_stop.power_on(tmp_path)["power_on_failures"] == 1


def test_power_on_missing_figure(tmp_path):
    write_power_on(tmp_path, drop="slow_release_v")
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)


def test_power_on_failed_meas(tmp_path):
    write_power_on(tmp_path)
    text = (tmp_path / "power_on.txt").read_text().replace("slow_release_v = 1.2", "slow_release_v = ")
    (tmp_path / "power_on.txt").write_text(text)
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)
