import os
import random
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import cmp_trip  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "bench", "cmp_trip.py")


def ramp(trip, low=0.26, high=0.34, count=201):
    step = (high - low) / (count - 1)
    return [(low + index * step, int(low + index * step > trip)) for index in range(count)]


def write_record(folder, rows, header="edge vin decision"):
    path = folder / cmp_trip.RECORD
    lines = [header] + [f"{1e-6 + index * 48.828125e-9:.8e} {vin:.8e} {decision:.8e}"
                        for index, (vin, decision) in enumerate(rows)]
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


# KNOWN TRIP POINTS

@pytest.mark.parametrize("trip, offset_mv", [(0.3042, 4.2), (0.2953, -4.7), (0.3, 0.0)])
def test_offset_of_a_clean_ramp(tmp_path, trip, offset_mv):
    write_record(tmp_path, ramp(trip))
    done = run_script(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.strip().split("\n")
    assert len(lines) == 1
    name, equals, value = lines[0].split()
    assert (name, equals) == ("offset_mv", "=")
    assert float(value) == pytest.approx(offset_mv, abs=0.25)


def test_row_order_does_not_matter(tmp_path):
    rows = ramp(0.3071)
    random.Random(3).shuffle(rows)
    assert 1000 * (cmp_trip.trip_amplitude(rows) - 0.3) == pytest.approx(7.1, abs=0.25)


def test_stray_decisions_near_the_trip(tmp_path):
    rows = ramp(0.3036)
    for target in (0.3030, 0.3046):
        index = min(range(len(rows)), key=lambda row: abs(rows[row][0] - target))
        rows[index] = (rows[index][0], 1 - rows[index][1])
    assert 1000 * (cmp_trip.trip_amplitude(rows) - 0.3) == pytest.approx(3.6, abs=1.0)


# RECORDS WITH NO TRIP POINT

def test_inverted_decisions_fail(tmp_path):
    rows = [(vin, 1 - decision) for vin, decision in ramp(0.3042)]
    write_record(tmp_path, rows)
    assert run_script(tmp_path).returncode != 0


@pytest.mark.parametrize("trip", [0.25, 0.35])
def test_trip_outside_the_ramp_fails(tmp_path, trip):
    write_record(tmp_path, ramp(trip))
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout


# MISSING OR GARBLED RECORDS

def test_missing_record_fails(tmp_path):
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""


def test_unset_folder_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert done.returncode != 0


@pytest.mark.parametrize("text", [
    "",
    "edge vin decision\n",
    "edge vin\n1e-6 0.3\n",
    "1e-6 0.3 1\n" * 40,
    "edge vin decision\n" + "1e-6 0.3 1\n" * 30 + "1e-6 abc 1\n",
    "edge vin decision\n" + "1e-6 0.3 1\n" * 30 + "1e-6 0.3 0.5\n",
    "edge vin decision\n" + "1e-6 0.3 1\n" * 30 + "1e-6 nan 1\n",
    "edge vin decision\n" + "1e-6 0.3 1 7\n" * 30,
    "edge vin decision\n" + "1e-6 0.29 0\n1e-6 0.31 1\n" * 5,
])
def test_garbled_record_fails(tmp_path, text):
    (tmp_path / cmp_trip.RECORD).write_text(text)
    done = run_script(tmp_path)
    assert done.returncode != 0
    assert "offset_mv" not in done.stdout
