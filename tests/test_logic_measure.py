import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import logic_measure as measure  # noqa: E402
from logic_measure import TraceError  # noqa: E402


# WINDOWS

def test_window_ends_at_one_speed():
    assert measure.window_ends(4, [1] * 300) == [70, 135, 200, 265]
    assert measure.window_ends(4, [0] * 1100) == [518, 1031]


def test_speed_is_taken_at_a_window_start():
    # the second window starts on edge 71 and the third on edge 136
    changed_inside = [1] * 100 + [0] * 1000
    assert measure.window_ends(4, changed_inside)[:3] == [70, 135, 648]
    changed_at_start = [1] * 71 + [0] * 1000
    assert measure.window_ends(4, changed_at_start)[:2] == [70, 583]
    back = [0] * 300 + [1] * 800
    assert measure.window_ends(4, back)[:3] == [518, 583, 648]


def test_release_outside_the_trace_fails():
    with pytest.raises(TraceError):
        measure.window_ends(10, [1] * 5)


# CODE CHANGES

def test_changes_name_the_moving_edge():
    assert measure.changes([16, 16, 17, 17, 16]) == [(1, 1), (3, -1)]
    assert measure.changes([5]) == []
    with pytest.raises(TraceError):
        measure.changes([])


def test_stray_changes():
    codes = [16] * 5 + [17] * 5 + [19] * 5 + [18] * 5
    assert measure.stray_changes(codes, [4, 9, 14]) == [(9, 2)]
    assert measure.stray_changes(codes, [4, 9]) == [(9, 2), (14, -1)]
    assert measure.stray_changes([16, 17, 18], [0, 1]) == []


def test_changes_between():
    codes = [16, 17, 17, 18, 18, 18, 17]
    assert measure.changes_between(codes, 0, 7) == 3
    assert measure.changes_between(codes, 1, 4) == 1
    assert measure.changes_between(codes, 3, 6) == 0
    with pytest.raises(TraceError):
        measure.changes_between(codes, 5, 5)


# ERRORS

@pytest.mark.parametrize("errors", [[0.2, -0.9, 0.5], [-0.2, 0.9, -0.5], [0.5, 0.2, -0.9]])
def test_worst_error_either_sign_and_order(errors):
    assert measure.worst_error(errors, 0, 3) == pytest.approx(0.9)


def test_worst_error_keeps_to_its_edges():
    errors = [3.0, 0.1, 0.4, 3.0]
    assert measure.worst_error(errors, 1, 3) == pytest.approx(0.4)


@pytest.mark.parametrize("errors, start, stop", [([0.1], 0, 2), ([0.1, 0.2], 1, 1), ([0.1, math.nan], 0, 2)])
def test_worst_error_bad_input_fails(errors, start, stop):
    with pytest.raises(TraceError):
        measure.worst_error(errors, start, stop)


def test_error_db():
    assert measure.error_db(0.8, 0.4) == pytest.approx(6.0206, abs=1e-4)
    assert measure.error_db(0.2, 0.4) == pytest.approx(-6.0206, abs=1e-4)
    assert measure.error_db(0.0, 0.4) == -math.inf
    assert measure.worst_error([measure.error_db(0.0, 0.4)], 0, 1) == math.inf
    with pytest.raises(TraceError):
        measure.error_db(0.4, 0.0)
