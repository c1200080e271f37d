import math
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import measure  # noqa: E402

MEASURE = os.path.join(os.path.dirname(__file__), "..", "bench", "measure.py")


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def append_table(path, names, columns):
    with open(path, "a") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


# READING

def test_blocks_split_on_headers(tmp_path):
    path = tmp_path / "a.txt"
    write_table(path, ["frequency", "gain_db"], [[1.0, 2.0], [3.0, 4.0]])
    append_table(path, ["frequency", "gain_db"], [[5.0], [6.0]])
    blocks = measure.read_blocks(str(path))
    assert len(blocks) == 2
    assert list(blocks[0]["gain_db"]) == [3.0, 4.0]
    assert list(blocks[1]["frequency"]) == [5.0]


@pytest.mark.parametrize("text", [
    "",
    "frequency gain_db\n",
    "frequency gain_db\n1.0 2.0\n3.0 abc\n",
    "frequency gain_db\n1.0 2.0 3.0\n",
    "1.0 2.0\n",
    "frequency gain_db\n1.0 nan\n",
    "frequency gain_db\nfrequency gain_db\n1.0 2.0\n",
])
def test_garbled_tables_fail(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_blocks(str(path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_blocks(str(tmp_path / "none.txt"))


def test_params(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("f0 4.6E+07\nwindow 3.125e-6\n")
    assert measure.read_params(str(path)) == {"f0": 46e6, "window": 3.125e-6}
    path.write_text("f0 fast\n")
    with pytest.raises(measure.MeasureError):
        measure.read_params(str(path))
    with pytest.raises(measure.MeasureError):
        measure.need({"f0": 1.0}, "f0", "window")


# AC GAIN

def pole_blocks(gains_db, poles_hz):
    frequency = np.logspace(6, 9.5, 351)
    blocks = []
    for code, (gain, pole) in enumerate(zip(gains_db, poles_hz)):
        response = gain - 10 * np.log10(1 + (frequency / pole) ** 2)
        blocks.append({"frequency": frequency, "gain_db": response, "code": np.full_like(frequency, code)})
    return blocks


def flat_gain(code, pole=300e6, f0=46e6):
    # the gain at f0 of a code whose low-frequency gain makes 11 + code dB at f0
    return 11 + code + 10 * math.log10(1 + (f0 / pole) ** 2)


def test_gain_known_steps():
    gains = [flat_gain(code) for code in range(32)]
    gains[8] -= 0.25
    gains[24] += 0.1
    figures = measure.gain_figures(pole_blocks(gains, [300e6] * 32), 46e6)
    assert figures["g0_db"] == pytest.approx(11, abs=0.01)
    assert figures["g31_db"] == pytest.approx(42, abs=0.01)
    assert figures["step_min_db"] == pytest.approx(0.75, abs=0.01)
    assert figures["step_max_db"] == pytest.approx(1.25, abs=0.01)
    assert figures["step_err_db"] == pytest.approx(0.25, abs=0.01)
    assert figures["step_worst_from"] in (7, 8)


@pytest.mark.parametrize("low, high", [(5, 20), (20, 5)])
def test_gain_worst_step_either_order(low, high):
    gains = [flat_gain(code) for code in range(32)]
    gains[low] -= 0.2
    gains[high] += 0.35
    figures = measure.gain_figures(pole_blocks(gains, [300e6] * 32), 46e6)
    assert figures["step_err_db"] == pytest.approx(0.35, abs=0.01)
    assert figures["step_worst_from"] in (high - 1, high)
    assert figures["step_min_db"] == pytest.approx(0.65, abs=0.01)


@pytest.mark.parametrize("narrow", [3, 29])
def test_bandwidth_is_the_lowest_corner(narrow):
    poles = [200e6] * 32
    poles[narrow] = 70e6
    poles[31 - narrow] = 90e6
    figures = measure.gain_figures(pole_blocks([20.0] * 32, poles), 46e6)
    assert figures["bw_min_mhz"] == pytest.approx(70, rel=0.02)
    assert figures["bw_min_code"] == narrow


def test_gain_missing_or_doubled_code_fails():
    blocks = pole_blocks([20.0] * 32, [200e6] * 32)
    with pytest.raises(measure.MeasureError):
        measure.gain_figures(blocks[:31], 46e6)
    blocks[5]["code"] = np.full_like(blocks[5]["code"], 4)
    with pytest.raises(measure.MeasureError):
        measure.gain_figures(blocks, 46e6)


def test_gain_never_falling_fails():
    frequency = np.logspace(6, 8, 50)
    block = {"frequency": frequency, "gain_db": np.zeros_like(frequency), "code": np.zeros_like(frequency)}
    with pytest.raises(measure.MeasureError):
        measure.upper_corner(frequency, block["gain_db"], 46e6)


# SPECTRUM

def test_third_harmonic_known():
    f0 = 46e6
    t = np.linspace(0, 2e-6, 200001)
    v = 0.4 * np.sin(2 * math.pi * f0 * t) + 0.004 * np.sin(2 * math.pi * 3 * f0 * t + 0.3) + 0.02 * np.sin(2 * math.pi * 2 * f0 * t)
    hd3, amplitude = measure.harmonic_dbc(t, v, f0, 0.2e-6, 50 / f0)
    assert hd3 == pytest.approx(-40, abs=0.1)
    assert amplitude == pytest.approx(0.4, rel=1e-3)
    hd2, _ = measure.harmonic_dbc(t, v, f0, 0.2e-6, 50 / f0, harmonic=2)
    assert hd2 == pytest.approx(-26.02, abs=0.1)


def test_spectrum_window_must_hold_whole_cycles():
    t = np.linspace(0, 2e-6, 20001)
    v = np.sin(2 * math.pi * 46e6 * t)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(t, v, 46e6, 0, 1.01e-6)
    with pytest.raises(measure.MeasureError):
        measure.harmonic_dbc(t, v, 46e6, 1.5e-6, 50 / 46e6)


# STEP RESPONSE

def overshoot(t, v, t_step, t_end):
    _, excess = measure.step_excess(t, v, t_step, t_end)
    return max(0.0, float(excess.max()))


def second_order_step(zeta, rising=True):
    wn = 2 * math.pi * 200e6
    t = np.linspace(0, 100e-9, 20001)
    t_step = 10e-9
    tau = np.clip(t - t_step, 0, None)
    wd = wn * math.sqrt(1 - zeta ** 2)
    phi = math.acos(zeta)
    y = 1 - np.exp(-zeta * wn * tau) * np.sin(wd * tau + phi) / math.sqrt(1 - zeta ** 2)
    y[t < t_step] = 0
    level = 0.8 + (0.01 * y if rising else -0.01 * y)
    return t, level, t_step


@pytest.mark.parametrize("rising", [True, False])
def test_overshoot_and_margin_known(rising):
    t, v, t_step = second_order_step(0.5, rising)
    fraction = overshoot(t, v, t_step, t[-1])
    assert fraction == pytest.approx(math.exp(-math.pi * 0.5 / math.sqrt(0.75)), rel=0.01)
    assert measure.phase_margin(fraction) == pytest.approx(51.83, abs=0.2)


@pytest.mark.parametrize("drift", [-0.1, 0.1])
def test_overshoot_ignores_slow_drift(drift):
    t, v, t_step = second_order_step(0.5)
    v = v + 0.01 * drift * np.clip(t - t_step, 0, None) / 100e-9
    fraction = overshoot(t, v, t_step, t[-1])
    assert fraction == pytest.approx(0.163, abs=0.01)
    t, v, t_step = second_order_step(1.0 - 1e-9)
    v = v + 0.01 * drift * np.clip(t - t_step, 0, None) / 100e-9
    assert overshoot(t, v, t_step, t[-1]) < 0.01


@pytest.mark.parametrize("zeta", [0.3, 0.5, 0.7])
def test_decrement_gives_damping_despite_a_zero(zeta):
    t, v, t_step = second_order_step(zeta)
    wn = 2 * math.pi * 200e6
    # a zero at wn/2 adds the scaled derivative, which raises the first peak
    v = v + (2 / wn) * np.gradient(v, t)
    expected = math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))
    assert overshoot(t, v, t_step, t[-1]) > expected * 1.3
    assert measure.decrement(t, v, t_step, t[-1]) == pytest.approx(expected, rel=0.05)


def test_decrement_of_a_plain_response_matches_overshoot():
    t, v, t_step = second_order_step(0.5)
    assert measure.decrement(t, v, t_step, t[-1]) == pytest.approx(overshoot(t, v, t_step, t[-1]), rel=0.02)
    t, v, t_step = second_order_step(1.0 - 1e-9)
    assert measure.decrement(t, v, t_step, t[-1]) == 0.0


def test_margin_of_known_dampings():
    assert measure.phase_margin(0.0) == pytest.approx(76.35, abs=0.05)
    assert measure.phase_margin(0.25) == pytest.approx(43.46, abs=0.1)
    assert measure.phase_margin(0.05) == pytest.approx(64.6, abs=0.3)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(1.2)


def test_unsettled_step_fails():
    t = np.linspace(0, 100e-9, 1001)
    v = np.where(t > 10e-9, 0.01 * np.sin(2 * math.pi * 50e6 * t), 0)
    with pytest.raises(measure.MeasureError):
        overshoot(t, v, 10e-9, t[-1])


def stab_blocks(zetas, rising=True):
    """One block per stab case, a second-order step whose damping is zetas.get(case, 0.7)."""
    blocks = []
    for case in measure.stab_cases():
        t, v, t_step = second_order_step(zetas.get(case, 0.7), rising)
        blocks.append({"time": t, "vx": v, "case": np.full_like(t, case)})
    return blocks, t_step, t[-1]


# phase margin of the second-order loop with damping zeta
KNOWN_MARGIN = {0.35: 38.3, 0.4: 43.1, 0.5: 51.8, 0.7: 65.2}


def margin_of(zeta):
    return KNOWN_MARGIN[zeta]


@pytest.mark.parametrize("rising", [True, False])
def test_stab_known_margin_and_worst(rising):
    blocks, t_step, t_end = stab_blocks({223: 0.35, 112: 0.5}, rising)
    figures = measure.stab_figures(blocks, t_step, t_end)
    assert figures["margins"][223] == pytest.approx(margin_of(0.35), abs=0.5)
    assert figures["worst"] == 223
    assert figures["by_mode"]["cm"] == pytest.approx(margin_of(0.35), abs=0.5)
    assert figures["by_mode"]["diff"] == pytest.approx(margin_of(0.5), abs=0.5)
    assert figures["margins"][110] == pytest.approx(margin_of(0.7), abs=0.5)


@pytest.mark.parametrize("low, high", [(112, 223), (223, 112), (110, 231), (231, 110)])
def test_stab_worst_either_order(low, high):
    blocks, t_step, t_end = stab_blocks({low: 0.3, high: 0.45})
    figures = measure.stab_figures(blocks, t_step, t_end)
    assert figures["worst"] == low
    assert measure.stab_case_name(low) in ("diff_coarse_16db", "cm_medium_9db", "diff_coarse_0db", "cm_fine_9db")


def test_stab_case_names():
    assert measure.stab_case_name(223) == "cm_medium_9db"
    assert measure.stab_case_name(110) == "diff_coarse_0db"
    assert measure.stab_case_name(131) == "diff_fine_9db"
    assert len(measure.stab_cases()) == 20
    for case in (132, 310, 141, 24):
        with pytest.raises(measure.MeasureError):
            measure.stab_case_name(case)


def test_stab_missing_or_doubled_case_fails():
    blocks, t_step, t_end = stab_blocks({})
    with pytest.raises(measure.MeasureError):
        measure.stab_figures(blocks[1:], t_step, t_end)
    with pytest.raises(measure.MeasureError):
        measure.stab_figures(blocks + blocks[:1], t_step, t_end)
    blocks[0]["case"] = np.full_like(blocks[0]["time"], 141)
    with pytest.raises(measure.MeasureError):
        measure.stab_figures(blocks, t_step, t_end)


def write_stab(folder, blocks, t_step, t_end):
    (folder / "stab_params.txt").write_text(f"t_step {t_step}\nt_end {t_end}\n")
    for block in blocks:
        append_table(folder / "stab.txt", ["time", "vx", "case"], [block["time"][::10], block["vx"][::10],
                                                                   block["case"][::10]])


def test_post_stab_prints_worse_mode(tmp_path):
    blocks, t_step, t_end = stab_blocks({213: 0.4})
    write_stab(tmp_path, blocks, t_step, t_end)
    result = run_post("stab", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["pm_min_deg"]) == pytest.approx(margin_of(0.4), abs=0.5)
    assert float(figures["pm_cm_min_deg"]) == pytest.approx(margin_of(0.4), abs=0.5)
    assert float(figures["pm_diff_min_deg"]) == pytest.approx(margin_of(0.7), abs=0.5)
    assert float(figures["pm_worst_case"]) == 213
    assert "cm_coarse_24db" in result.stdout


@pytest.mark.parametrize("damage", ["missing", "garbled", "no params"])
def test_post_stab_bad_input_fails(tmp_path, damage):
    blocks, t_step, t_end = stab_blocks({})
    write_stab(tmp_path, blocks, t_step, t_end)
    if damage == "missing":
        (tmp_path / "stab.txt").unlink()
    elif damage == "garbled":
        with open(tmp_path / "stab.txt", "a") as handle:
            handle.write("1.0e-9 nan? 110\n")
    else:
        (tmp_path / "stab_params.txt").write_text("t_step 2e-9\n")
    result = run_post("stab", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_settle_time_known():
    tau = 200e-9
    t = np.linspace(0, 5e-6, 50001)
    v = 1.2 * (1 - np.exp(-np.clip(t - 1e-6, 0, None) / tau))
    settle = measure.settle_time(t, v, 1e-6, 0.012)
    assert settle == pytest.approx(tau * math.log(100), rel=0.01)


def test_settle_time_still_moving_fails():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, t * 1e6, 0, 0.01)


# CARRIER AMPLITUDE

def test_sine_amplitude_known():
    f0 = 46e6
    t = np.linspace(0, 1e-6, 100001)
    v = 0.9 + 0.405 * np.sin(2 * math.pi * f0 * t + 1.0)
    assert measure.sine_amplitude(t, v, f0, 0.1e-6, 0.6e-6) == pytest.approx(0.405, rel=1e-3)


def test_amplitude_track_follows_a_step():
    f0 = 46e6
    t = np.linspace(0, 2e-6, 200001)
    amplitude = np.where(t < 1e-6, 0.2, 0.4)
    v = amplitude * np.sin(2 * math.pi * f0 * t)
    starts, values = measure.amplitude_track(t, v, f0, 0, 2e-6, 0.25e-6)
    assert len(starts) == 8
    assert values[:4] == pytest.approx([0.2] * 4, rel=2e-3)
    assert values[4:] == pytest.approx([0.4] * 4, rel=2e-3)


@pytest.mark.parametrize("values, expected", [
    ([0.405, 0.5, 0.3], 20 * math.log10(0.3 / 0.405)),
    ([0.405, 0.3, 0.6], 20 * math.log10(0.6 / 0.405)),
])
def test_worst_error_either_order(values, expected):
    assert measure.worst_error_db(np.array(values), 0.405) == pytest.approx(expected)


def test_worst_error_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst_error_db(np.array([]), 0.405)


def test_common_mode_step_known():
    f0 = 46e6
    t = np.linspace(0, 4e-6, 400001)
    common = 0.9 + 0.1 * np.sin(2 * math.pi * f0 * t)
    bump = (t > 2e-6) & (t < 2.3e-6)
    common = common - 0.05 * bump
    changes = measure.code_changes(t, np.where(t < 2e-6, 16.0, 15.0))
    assert changes == pytest.approx([2e-6], abs=1e-10)
    assert measure.common_mode_step(t, common, f0, changes, 1e-6) == pytest.approx(0.05, rel=0.02)


def test_code_changes_skip_passing_values():
    t = np.linspace(0, 100e-9, 100001)
    code = np.where(t < 40e-9, 16.0, 15.0)
    code[(t >= 40e-9) & (t < 40.1e-9)] = 7.0
    code[t >= 80e-9] = 14.0
    assert measure.code_changes(t, code) == pytest.approx([40e-9, 80e-9], abs=2e-10)


# COMMAND LINE

def run_post(bench, folder):
    environment = dict(os.environ)
    if folder is None:
        environment.pop("SIGNOFF_DIR", None)
    else:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, MEASURE, bench], capture_output=True, text=True, env=environment)


def test_post_without_folder_fails():
    assert run_post("gain", None).returncode != 0


def test_post_with_missing_data_fails(tmp_path):
    result = run_post("gain", tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_stage_errors_need_their_columns():
    blocks = pole_blocks([20.0] * 32, [200e6] * 32)
    with pytest.raises(measure.MeasureError):
        measure.stage_errors(blocks, 46e6)


def test_post_gain_prints_figures(tmp_path):
    gains = [flat_gain(code) for code in range(32)]
    (tmp_path / "gain_params.txt").write_text("f0 46e6\n")
    for code, block in enumerate(pole_blocks(gains, [300e6] * 32)):
        flat = np.ones_like(block["frequency"])
        coarse = 8.0 * (code // 8) + 0.2
        medium = 3.0 + 2.0 * ((code // 2) % 4) - 0.1
        fine = 8.0 + (code % 2)
        append_table(tmp_path / "gain.txt", ["frequency", "gain_db", "code", "coarse_db", "medium_db", "fine_db"],
                     [block["frequency"], block["gain_db"], block["code"], coarse * flat, medium * flat, fine * flat])
    result = run_post("gain", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["g0_db"]) == pytest.approx(11, abs=0.01)
    assert float(figures["step_max_db"]) == pytest.approx(1, abs=0.01)
    assert float(figures["coarse_16db_err_db"]) == pytest.approx(0.2, abs=1e-6)
    assert float(figures["medium_9db_err_db"]) == pytest.approx(-0.1, abs=1e-6)
    assert float(figures["fine_9db_err_db"]) == pytest.approx(0.0, abs=1e-6)


def test_clock_average_removes_kicks():
    period = 1 / 20.48e6
    t = np.linspace(0, 5e-6, 500001)
    level = 1.0 - 0.5 * np.exp(-np.clip(t - 0.1e-6, 0, None) / 0.3e-6)
    kicks = 0.05 * (np.mod(t, period) < 2e-9)
    grid, smooth = measure.clock_average(t, level + kicks, 0.1e-6, period)
    settle = measure.settle_time(grid, smooth, 0.1e-6, 0.01)
    assert settle == pytest.approx(0.3e-6 * math.log(50), rel=0.1)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(t, level + kicks, 0.1e-6, 0.01)
