"""Tests of the sampler timing figures on synthetic bench output."""
import pytest

from measure import sampler
from measure.common import MeasureError

STEP = 125e-12
PERIOD = 8 * STEP
SUPPLY = 1.8
RAMP = 40e-12
ENABLE = 1e-9
WIN_LOW = 1.45e-9
OUTPUT_DELAY = 100e-12
DECISION_DELAY = 30e-12
LATCH_DELAY = 40e-12


def levels(changes, start):
    """Piecewise-linear breakpoints for a signal that moves to each new level around its time."""
    points = [(0.0, start)]
    level = start
    for when, new in changes:
        points.append((when - RAMP / 2, level))
        points.append((when + RAMP / 2, new))
        level = new
    return points


def evaluate(points, when):
    if when <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= when <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return points[-1][1]


def sign_at(points, when):
    return 1 if evaluate(points, when) > 0 else 0


def write_run(folder, tp=(190e-12, 185e-12, 195e-12, 180e-12), phase_delay=60e-12,
              pa_delay=60e-12, pb_delay=460e-12, halt_delay=lambda index: 700e-12,
              start_latency=60e-12, edges=64, supply=SUPPLY, header=None, corrupt=None,
              hold_current=-2.5e-07, pb_fall_delay=None):
    """Write sampler_waves.txt and sampler_figures.txt for an ideal ring and ideal latches."""
    train = 2 * PERIOD + PERIOD / edges
    first = 3.5e-9 + 3e-12
    second = first + edges * train + PERIOD / (2 * edges)
    stops = [first + k * train for k in range(edges)] + [second + k * train for k in range(edges)]
    stop_time = stops[-1] + 2e-9

    # ring steps and prescaler changes
    stage_changes = [[] for _ in range(4)]
    prescaler_changes = [[], []]
    state = [0, 0]
    count = 1
    while True:
        when = ENABLE + start_latency + count * STEP
        if when > stop_time:
            break
        stage, direction = sampler.STEP_ORDER[(count - 1) % 8]
        stage_changes[stage].append((when, 1.5 * direction))
        if stage == 0 and direction > 0:
            wrap = count // 8
            bit = 0 if wrap % 2 else 1
            state[bit] = 1 - state[bit]
            prescaler_changes[bit].append((when + tp[wrap % 4], SUPPLY if state[bit] else -SUPPLY))
        count += 1
    stages = [levels(stage_changes[0], 1.5)] + [levels(stage_changes[s], -1.5) for s in range(1, 4)]
    rises = [[when for when, level in prescaler_changes[b] if level > 0] for b in range(2)]
    falls = [[when for when, level in prescaler_changes[b] if level < 0] for b in range(2)]
    prescaler = [levels(prescaler_changes[b], -SUPPLY) for b in range(2)]

    # stop windows, HALT and what each latch keeps
    win_changes, halt_changes = [], []
    outputs = {name: [] for name in ("f0", "f1", "f2", "f3", "pa0", "pa1", "pb0", "pb1")}
    kept = {name: 0 for name in outputs}
    decisions = [[], []]
    for index, stop in enumerate(stops):
        end = stop + WIN_LOW
        win_changes += [(stop, 0.0), (end, SUPPLY)]
        halt_changes += [(stop + halt_delay(index), SUPPLY), (end + 50e-12, 0.0)]
        samples = {f"f{s}": sign_at(stages[s], stop + phase_delay) for s in range(4)}
        for b in range(2):
            samples[f"pa{b}"] = sign_at(prescaler[b], stop + pa_delay)
            if pb_fall_delay is None:
                samples[f"pb{b}"] = sign_at(prescaler[b], stop + pb_delay)
            else:
                # the input reads high when its last rising change, seen pb_delay late, is more
                # recent than its last falling change, seen pb_fall_delay late
                last_rise = max([when for when in rises[b] if when <= stop + pb_delay], default=-1.0)
                last_fall = max([when for when in falls[b] if when <= stop + pb_fall_delay], default=-1.0)
                samples[f"pb{b}"] = 1 if last_rise > last_fall else 0
            decisions[b] += [(stop + pb_delay + DECISION_DELAY, 0.0), (end + 50e-12, SUPPLY)]
        for name, bit in samples.items():
            if bit != kept[name]:
                delay = (pb_delay + DECISION_DELAY + LATCH_DELAY) if name.startswith("pb") else OUTPUT_DELAY
                outputs[name].append((stop + delay, SUPPLY if bit else 0.0))
                kept[name] = bit
    columns = {
        "s0": stages[0], "s1": stages[1], "s2": stages[2], "s3": stages[3],
        "q1d": prescaler[0], "q2d": prescaler[1],
        "v(win)": levels(win_changes, SUPPLY),
        "v(en)": levels([(ENABLE, SUPPLY)], 0.0),
        "v(halt)": levels(halt_changes, 0.0),
        "pb0d": levels(decisions[0], SUPPLY), "pb1d": levels(decisions[1], SUPPLY),
    }
    for name, changes in outputs.items():
        columns[f"v({name})"] = levels(changes, 0.0)

    # one row at every breakpoint of every column
    times = sorted({when for points in columns.values() for when, _ in points if 0 <= when <= stop_time})
    times.append(stop_time)
    names = sampler.WAVE_COLUMNS[1:]
    cursors = {name: 0 for name in names}
    rows = []
    for when in times:
        row = [when]
        for name in names:
            points = columns[name]
            cursor = cursors[name]
            while cursor + 1 < len(points) and points[cursor + 1][0] <= when:
                cursor += 1
            cursors[name] = cursor
            row.append(evaluate(points[cursor:cursor + 2], when))
        rows.append(row)
    if corrupt is not None:
        rows[len(rows) // 2][3] = corrupt
    header = header or sampler.WAVE_COLUMNS
    text = " ".join(header) + "\n" + "\n".join(" ".join(f"{value!s:>}" for value in row) for row in rows)
    (folder / "sampler_waves.txt").write_text(text + "\n")
    (folder / "sampler_figures.txt").write_text(
        f"vdd_v = {supply}\nsampler_current_a = -2e-05\nprescaler_current_a = -4e-05\n"
        f"sampler_hold_current_a = {hold_current}\n")


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    print("writing a synthetic run with 128 stops")
    write_run(folder)
    return sampler.measure(str(folder))


def test_margins_known(nominal):
    # the measured ranges of the sampling delays only ever shrink a margin
    assert nominal["tp_lsb"] == pytest.approx(1.44, abs=0.3)
    assert nominal["tp_lsb"] <= 1.44 + 0.01
    assert nominal["pa_f4_lsb"] == pytest.approx(4 - 1.56, abs=0.3)
    assert nominal["pb_f0_lsb"] == pytest.approx(3.2 - 1.56, abs=0.3)
    assert nominal["pb_f3_lsb"] == pytest.approx(4 + 1.44 - 3.2, abs=0.3)
    assert nominal["halt_delay_lsb"] == pytest.approx(5.6, abs=0.02)
    assert nominal["halt_margin_lsb"] == pytest.approx((700 - 460 - 70) / 125, abs=0.3)
    slack = min(nominal["tp_lsb"] - 0.8, nominal["pa_f4_lsb"] - 0.5, nominal["pb_f0_lsb"] - 0.5,
                nominal["pb_f3_lsb"] - 0.5, nominal["halt_margin_lsb"] - 0.5, 12 - nominal["halt_delay_lsb"])
    assert nominal["margin_min_lsb"] == pytest.approx(slack, abs=1e-9)


def test_delays_known(nominal):
    assert nominal["d_lsb"] == pytest.approx(3.2, abs=0.15)
    assert nominal["sample_latency_lsb"] == pytest.approx(0.48, abs=0.1)
    assert nominal["start_latency_lsb"] == pytest.approx(0.48, abs=0.01)
    assert nominal["step_ps"] == pytest.approx(125, abs=0.01)
    assert nominal["code_error_lsb"] == 0
    assert nominal["invalid_phase_codes"] == 0
    assert nominal["stop_events"] == 128
    assert nominal["sampler_power_mw"] == pytest.approx(0.036)
    assert nominal["prescaler_power_mw"] == pytest.approx(0.072)
    assert nominal["sampler_hold_current_ua"] == pytest.approx(0.25)


def test_worst_prescaler_change_in_either_order(tmp_path):
    print("checking that the shortest t_p is found wherever it falls")
    for index, order in enumerate(((180e-12, 195e-12, 185e-12, 190e-12), (190e-12, 185e-12, 195e-12, 180e-12))):
        folder = tmp_path / f"order{index}"
        folder.mkdir()
        write_run(folder, tp=order, edges=64)
        figures = sampler.measure(str(folder))
        assert figures["tp_lsb"] == pytest.approx(1.44, abs=0.4)
        assert figures["tp_lsb"] <= 1.44 + 0.01
        assert figures["pa_f4_lsb"] <= 4 - 1.56 + 0.01


def test_prescaler_latch_direction_skew_in_either_order(tmp_path):
    print("checking PB latches that sample rising and falling changes 80 ps apart")
    for index, (rise, fall) in enumerate(((460e-12, 540e-12), (540e-12, 460e-12))):
        folder = tmp_path / f"skew{index}"
        folder.mkdir()
        write_run(folder, pb_delay=rise, pb_fall_delay=fall, halt_delay=lambda stop: 800e-12)
        figures = sampler.measure(str(folder))
        # the earlier direction sets D - t_p, the later one 4 + t_p - D
        assert figures["pb_f0_lsb"] == pytest.approx((460 - 60 - 195) / 125, abs=0.3)
        assert figures["pb_f0_lsb"] <= (460 - 60 - 180) / 125 + 0.01
        assert figures["pb_f3_lsb"] == pytest.approx(4 + (180 + 60 - 540) / 125, abs=0.3)
        assert figures["pb_f3_lsb"] <= 4 + (195 + 60 - 540) / 125 + 0.01
        assert figures["direction_skew_lsb"] == pytest.approx(80 / 125, abs=0.25)


def test_longest_halt_in_either_order(tmp_path):
    for late in (0, 63):
        folder = tmp_path / f"late{late}"
        folder.mkdir()
        write_run(folder, edges=32, halt_delay=lambda index: 900e-12 if index == late else 700e-12)
        figures = sampler.measure(str(folder))
        assert figures["halt_delay_lsb"] == pytest.approx(7.2, abs=0.02)


def test_late_sampling_reads_ahead(tmp_path):
    # a phase latch 1.5 LSB later than the ring start reads one or two steps ahead
    write_run(tmp_path, phase_delay=60e-12 + 1.5 * STEP, pa_delay=60e-12 + 1.5 * STEP, edges=32)
    figures = sampler.measure(str(tmp_path))
    assert figures["code_error_lsb"] == 2
    assert figures["latency_residual_lsb"] == pytest.approx(1.5, abs=0.15)


def test_swapped_prescaler_sample_is_caught(tmp_path):
    # PB taken before the prescaler moves makes a wrong coarse state near F = 0
    write_run(tmp_path, pb_delay=100e-12, halt_delay=lambda index: 400e-12, edges=32)
    figures = sampler.measure(str(tmp_path))
    assert figures["code_error_lsb"] == 8
    assert figures["pb_f0_lsb"] < 0


def test_missing_and_garbled_inputs(tmp_path):
    with pytest.raises(MeasureError):
        sampler.measure(str(tmp_path))
    write_run(tmp_path, edges=8, header=sampler.WAVE_COLUMNS[:-1] + ["other"])
    with pytest.raises(MeasureError):
        sampler.measure(str(tmp_path))
    write_run(tmp_path, edges=8, corrupt="1.2.3")
    with pytest.raises(MeasureError):
        sampler.measure(str(tmp_path))
    write_run(tmp_path, edges=8, corrupt=float("nan"))
    with pytest.raises(MeasureError):
        sampler.measure(str(tmp_path))
    write_run(tmp_path, edges=8)
    (tmp_path / "sampler_figures.txt").write_text("vdd_v = 1.8\n")
    with pytest.raises(MeasureError):
        sampler.measure(str(tmp_path))
    write_run(tmp_path, edges=8)
    (tmp_path / "sampler_figures.txt").write_text(
        "vdd_v = 1.8\nsampler_current_a = -2e-05\nprescaler_current_a = -4e-05\n")
    with pytest.raises(MeasureError):
        sampler.measure(str(tmp_path))


def test_unresolved_outputs_fail(tmp_path):
    # every output sits at 1.8 V of a 2.4 V supply, which is no logic level
    write_run(tmp_path, edges=8, supply=2.4)
    with pytest.raises(MeasureError):
        sampler.measure(str(tmp_path))
