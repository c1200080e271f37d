import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import spread_measure  # noqa: E402
from measure import MeasureError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "spread_measure.py")
SUPPLY = 1.8
PERIOD = 1 / 20.48e6
FIRST = 5e-9
LOCK = 10                      # cycles of the lock phase
EDGE = 100e-12                 # every made-up edge, linear
STEP = 0.8e-9
TAP0 = 1.0e-9
FALL = 0.2e-9
# The step that the lock phase's cycles at select 15 give: inside 2% from cycle 5 on, though cycle 1 is too.
LOCK_STEPS = {1: 0.81e-9, 3: 0.85e-9, 5: 0.805e-9, 7: 0.8e-9, 9: 0.8e-9}
LOCK_US = 7 * PERIOD * 1e6     # the first good triple after the last bad one is 5 (4, 5, 6): it ends at cycle 7's rise


def selects(cycles):
    """Lock phase 0, 15, 0, ...; then the count 0..15 and one more 0."""
    lock = [15 * (cycle % 2) for cycle in range(LOCK)]
    return (lock + list(range(16)) + [0])[:cycles]


def steps_of(cycle):
    if cycle < LOCK:
        return LOCK_STEPS.get(cycle, STEP)
    return STEP


def record(delays=None, falls=None, servo=None, missing=(), cycles=LOCK + 17, dt=20e-12):
    """Columns time clk clkd s0..s3 servo idd for `cycles` cycles and one more rise."""
    chosen = selects(cycles)
    if delays is None:
        delays = [TAP0 + select * steps_of(cycle) for cycle, select in enumerate(chosen)]
    if falls is None:
        falls = [FALL] * cycles
    if servo is None:
        servo = list(np.linspace(1.0, 0.7, LOCK)) + [0.7] * (cycles - LOCK)
    stop = FIRST + (cycles + 0.2) * PERIOD
    t = np.arange(0, stop, dt)

    def pulses(starts, stops):
        times, values = [0.0], [0.0]
        for begin, end in zip(starts, stops):
            times += [begin - EDGE / 2, begin + EDGE / 2, end - EDGE / 2, end + EDGE / 2]
            values += [0.0, SUPPLY, SUPPLY, 0.0]
        times.append(stop)
        values.append(0.0)
        return np.interp(t, times, values)

    rises = [FIRST + cycle * PERIOD for cycle in range(cycles + 1)]
    clk = pulses(rises, [rise + PERIOD / 2 for rise in rises])
    pulsed = [cycle for cycle in range(cycles) if cycle not in missing]
    clkd = pulses([rises[cycle] + delays[cycle] for cycle in pulsed],
                  [rises[cycle] + PERIOD / 2 + falls[cycle] for cycle in pulsed])
    columns = {"time": t, "clk": clk, "clkd": clkd}
    for bit in range(4):
        times, values = [0.0], [0.0]
        for cycle, select in enumerate(chosen):
            level = SUPPLY * ((select >> bit) & 1)
            change = rises[cycle] - PERIOD / 2 + 1e-9
            times += [change, change + EDGE]
            values += [values[-1], level]
        times.append(stop)
        values.append(values[-1])
        columns[f"s{bit}"] = np.interp(t, times, values)
    # The servo steps while CLK is low and holds still through each rise, as the block's hold node does.
    held = [(rise + offset, value) for rise, value in zip(rises, servo) for offset in (-20e-9, 20e-9)]
    columns["servo"] = np.interp(t, [time for time, _ in held], [value for _, value in held])
    columns["idd"] = np.full_like(t, 60e-6)
    return columns


def params():
    return {"supply": SUPPLY, "period": PERIOD, "first_edge": FIRST, "lock_cycles": LOCK}


def write(folder, columns, params_text=None, header=None):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    lines = [header or " ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    (folder / spread_measure.RECORD).write_text("\n".join(lines) + "\n")
    if params_text is None:
        params_text = "\n".join(f"{name} {value:.9e}" for name, value in params().items())
    (folder / spread_measure.PARAMS).write_text(params_text + "\n")


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def figures(columns):
    return dict(spread_measure.figures(columns, params()))


# KNOWN ANSWERS

def test_known_record_through_the_script(tmp_path):
    write(tmp_path, record())
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.strip().split("\n"))
    values = {name: float(value) for name, value in printed.items()}
    assert values["step_ns"] == pytest.approx(0.8, abs=0.002)
    assert values["first_ns"] == pytest.approx(1.0, abs=0.002)
    assert values["last_ns"] == pytest.approx(13.0, abs=0.002)
    assert values["fall_ns"] == pytest.approx(0.2, abs=0.002)
    assert values["step_min_ratio"] == pytest.approx(1.0, abs=0.005)
    assert values["step_max_ratio"] == pytest.approx(1.0, abs=0.005)
    assert values["lock_us"] == pytest.approx(LOCK_US, abs=1e-4)
    assert values["servo_v"] == pytest.approx(0.7, abs=1e-4)
    assert values["servo_overshoot_mv"] == pytest.approx(0.0, abs=1e-3)
    assert values["idd_ua"] == pytest.approx(60.0, rel=1e-3)
    assert values["glitches"] == 0
    assert values["missing_pulses"] == 0
    for select in range(16):
        assert values[f"tap{select}_ns"] == pytest.approx(1.0 + 0.8 * select, abs=0.002)


def test_rise_and_fall_are_not_swapped(tmp_path):
    # A fall of 0.35 ns and a first tap of 2 ns: swapping the edges would give neither.
    chosen = selects(LOCK + 17)
    delays = [2e-9 + select * STEP for select in chosen]
    found = figures(record(delays=delays, falls=[0.35e-9] * (LOCK + 17)))
    assert found["first_ns"] == pytest.approx(2.0, abs=0.002)
    assert found["fall_ns"] == pytest.approx(0.35, abs=0.002)
    assert found["step_ns"] == pytest.approx(0.8, abs=0.002)


def test_overshoot_of_the_servo():
    servo = list(np.linspace(1.0, 0.69, LOCK)) + [0.7] * 17
    assert figures(record(servo=servo))["servo_overshoot_mv"] == pytest.approx(10.0, abs=0.01)


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("large, small", [(5, 10), (10, 5)])
def test_least_and_largest_step(large, small):
    delays = []
    for cycle, select in enumerate(selects(LOCK + 17)):
        delay = TAP0 + select * steps_of(cycle)
        if cycle >= LOCK:
            delay += 0.1 * STEP * (select > large) - 0.15 * STEP * (select > small)
        delays.append(delay)
    found = figures(record(delays=delays))
    step = STEP * (15 - 0.05) / 15
    assert found["step_max_ratio"] == pytest.approx(1.1 * STEP / step, abs=0.005)
    assert found["step_min_ratio"] == pytest.approx(0.85 * STEP / step, abs=0.005)


@pytest.mark.parametrize("first, second", [(0.25e-9, 0.38e-9), (0.38e-9, 0.25e-9)])
def test_worst_fall(first, second):
    falls = [FALL] * (LOCK + 17)
    falls[LOCK + 3], falls[LOCK + 12] = first, second
    assert figures(record(falls=falls))["fall_ns"] == pytest.approx(0.38, abs=0.002)


# RECORDS THAT MUST FAIL

def test_missing_record_fails(tmp_path):
    (tmp_path / spread_measure.PARAMS).write_text("supply 1.8\n")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "spread.txt" in done.stderr
    assert done.stdout == ""


def test_garbled_line_fails(tmp_path):
    write(tmp_path, record())
    path = tmp_path / spread_measure.RECORD
    lines = path.read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "garbled" in done.stderr
    assert done.stdout == ""


def test_missing_column_fails(tmp_path):
    columns = record()
    del columns["servo"]
    write(tmp_path, columns)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "servo" in done.stderr


def test_missing_parameter_fails(tmp_path):
    write(tmp_path, record(), params_text="supply 1.8\nperiod 4.8828125e-08\nfirst_edge 5e-09")
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "lock_cycles" in done.stderr


def test_short_record_fails():
    with pytest.raises(MeasureError, match="fewer than"):
        figures(record(cycles=LOCK + 10))


def test_no_lock_fails():
    steps = dict(LOCK_STEPS)
    steps[7] = steps[9] = 0.9e-9
    delays = [TAP0 + select * (steps.get(cycle, STEP) if cycle < LOCK else STEP)
              for cycle, select in enumerate(selects(LOCK + 17))]
    with pytest.raises(MeasureError, match="not within 2%"):
        figures(record(delays=delays))


def test_missing_pulse_in_the_count_fails():
    with pytest.raises(MeasureError, match="does not rise"):
        figures(record(missing=(LOCK + 4,)))


def test_missing_pulse_while_locking_is_counted():
    found = figures(record(missing=(1,)))
    assert found["missing_pulses"] == 1
    assert found["lock_us"] == pytest.approx(LOCK_US, abs=1e-4)
