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


POWER_ON_VALUES = {
    "force_vdd_v": 0.65, "force_q_v": 0.649, "force_qb_v": 3e-4, "force_qc_v": 0.649,
    "force_qcb_v": 3e-4, "force_enl_v": 0.648, "force_qci_v": 1e-4,
    "vdd_v": 1.8, "en_idle_v": 1e-6, "ck_idle_v": 2e-6, "enl_idle_v": 3e-6,
    "en_run_v": 1.79, "ck_run_v": 1.795, "en_reset_v": 2e-6, "ck_reset_v": 1e-6,
}
RELEASES = {"fast": 1.6, "slow": 1.2, "slowest": 1.1}


def por_waves(release, peak=1.0, supply=1.8, points=2000, relapse=False):
    """A ramp to the supply with POR at peak times VDD until VDD reaches release, then low."""
    rows = []
    for index in range(points + 1):
        volts = supply * min(1.0, 1.25 * index / points)
        if volts < release:
            por = peak * volts
        elif volts < release + 0.002:
            por = peak * volts * (1 - (volts - release) / 0.002)
        else:
            por = 0.0
        if (release > supply or relapse) and index == points:
            por = peak * volts
        rows.append((index * 1e-9, volts, por))
    return rows


def write_power_on(folder, changes=None, drop=None, releases=None, peaks=None, header=None,
                   relapse=None):
    """Write the bench's figure file and one POR wave file per ramp."""
    lines = []
    for ramp in start_stop.RAMPS:
        for name, value in POWER_ON_VALUES.items():
            key = f"{ramp}_{name}"
            if key != drop:
                lines.append(f"{key} = {(changes or {}).get(key, value)}")
        release = (releases or {}).get(ramp, RELEASES[ramp])
        peak = (peaks or {}).get(ramp, 1.0)
        with open(folder / f"power_on_{ramp}.txt", "w") as handle:
            handle.write(" ".join(header or start_stop.POR_COLUMNS) + "\n")
            for row in por_waves(release, peak, relapse=ramp == relapse):
                handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    (folder / "power_on.txt").write_text("\n".join(lines) + "\n")


def test_power_on_clean(tmp_path):
    write_power_on(tmp_path)
    figures = start_stop.power_on(tmp_path)
    assert figures["power_on_failures"] == 0
    assert figures["por_peak_fraction"] == pytest.approx(1.0, abs=1e-3)
    for ramp, release in RELEASES.items():
        assert figures[f"release_{ramp}_v"] == pytest.approx(release + 0.001, abs=2e-3)


@pytest.mark.parametrize("key", ["fast_ck_idle_v", "slow_en_idle_v", "slowest_enl_idle_v"])
def test_power_on_set_after_ramp(tmp_path, key):
    write_power_on(tmp_path, changes={key: 1.8})
    assert start_stop.power_on(tmp_path)["power_on_failures"] == 1


def test_power_on_stuck_clear(tmp_path):
    write_power_on(tmp_path, changes={"fast_en_run_v": 0.0, "slowest_ck_run_v": 0.0})
    assert start_stop.power_on(tmp_path)["power_on_failures"] == 2


def test_reset_mid_conversion(tmp_path):
    write_power_on(tmp_path, changes={"slow_en_reset_v": 1.8})
    assert start_stop.power_on(tmp_path)["power_on_failures"] == 1


def test_weak_clear(tmp_path):
    # POR at 0.8 of the supply counts once and sets the peak figure
    write_power_on(tmp_path, peaks={"slow": 0.8})
    figures = start_stop.power_on(tmp_path)
    assert figures["power_on_failures"] == 1
    assert figures["por_peak_fraction"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("ramp", ["fast", "slowest"])
def test_weakest_clear_in_either_ramp(tmp_path, ramp):
    other = "slowest" if ramp == "fast" else "fast"
    write_power_on(tmp_path, peaks={ramp: 0.5, other: 0.95})
    assert start_stop.power_on(tmp_path)["por_peak_fraction"] == pytest.approx(0.5, abs=1e-3)


def test_clear_ends_below_hold_supply(tmp_path):
    # a clear that lets go at 0.5 V never reaches the hold supply
    write_power_on(tmp_path, releases={"slowest": 0.5})
    figures = start_stop.power_on(tmp_path)
    assert figures["power_on_failures"] == 1
    assert figures["por_peak_fraction"] == pytest.approx(0.0, abs=1e-3)
    assert figures["release_slowest_v"] == pytest.approx(0.501, abs=2e-3)


def test_clear_never_lets_go(tmp_path):
    write_power_on(tmp_path, releases={"slow": 2.0})
    figures = start_stop.power_on(tmp_path)
    assert figures["power_on_failures"] == 1
    assert "release_slow_v" not in figures


def test_clear_asserts_again(tmp_path):
    write_power_on(tmp_path, relapse="fast")
    figures = start_stop.power_on(tmp_path)
    assert figures["power_on_failures"] == 1
    assert "release_fast_v" not in figures


@pytest.mark.parametrize("key, value", [
    ("fast_force_q_v", 0.3), ("slow_force_qb_v", 0.4), ("slowest_force_qc_v", 0.0),
    ("fast_force_qcb_v", 0.65), ("slow_force_enl_v", 0.1), ("slowest_force_qci_v", 0.6),
])
def test_forced_set_did_not_take(tmp_path, key, value):
    write_power_on(tmp_path, changes={key: value})
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)


def test_fast_ramp_inverters_not_judged(tmp_path):
    # the block's inverters lag the 20 ns ramp, so only the latch nodes count there
    write_power_on(tmp_path, changes={"fast_force_enl_v": 0.4, "fast_force_qci_v": 0.3})
    assert start_stop.power_on(tmp_path)["power_on_failures"] == 0


def test_force_below_hold_supply(tmp_path):
    write_power_on(tmp_path, changes={"slow_force_vdd_v": 0.5})
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)


def test_power_on_missing_figure(tmp_path):
    write_power_on(tmp_path, drop="slowest_ck_reset_v")
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)


def test_power_on_failed_meas(tmp_path):
    write_power_on(tmp_path)
    text = (tmp_path / "power_on.txt").read_text().replace("slow_vdd_v = 1.8", "slow_vdd_v = ")
    (tmp_path / "power_on.txt").write_text(text)
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)


def test_power_on_missing_waves(tmp_path):
    write_power_on(tmp_path)
    (tmp_path / "power_on_slowest.txt").unlink()
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)


def test_power_on_garbled_waves(tmp_path):
    write_power_on(tmp_path, header=["time", "v(xdut.por)", "v(vdd)"])
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)


def test_power_on_waves_end_early(tmp_path):
    write_power_on(tmp_path)
    path = tmp_path / "power_on_fast.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:800]) + "\n")
    with pytest.raises(MeasureError):
        start_stop.power_on(tmp_path)
