import math
import os
import sys
from pathlib import Path

RECORD = "cmp_decisions.txt"
V_REF = 0.300
MIN_ROWS = 20
MAX_MISSES = 0.05


class RecordError(Exception):
    pass


def read_record(path):
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    rows = [line.split() for line in lines if line.strip()]
    if not rows or [word.lower() for word in rows[0]] != ["edge", "vin", "decision"]:
        raise RecordError(f"{path} does not start with the columns edge vin decision")
    record = []
    for number, words in enumerate(rows[1:], start=2):
        try:
            edge, vin, decision = (float(word) for word in words)
        except ValueError:
            raise RecordError(f"{path} line {number} is not three numbers") from None
        if not all(map(math.isfinite, (edge, vin, decision))) or decision not in (0.0, 1.0):
            raise RecordError(f"{path} line {number} holds a bad value")
        record.append((vin, int(decision)))
    if len(record) < MIN_ROWS:
        raise RecordError(f"{path} holds {len(record)} decisions, fewer than {MIN_ROWS}")
    return record


def trip_amplitude(record):
    """The input at which the decisions change, as the threshold that the fewest decisions disagree with."""
    ordered = sorted(record)
    highs_below = 0
    lows_above = sum(1 for _, decision in ordered if decision == 0)
    best, places = None, []
    for position in range(len(ordered) + 1):
        misses = highs_below + lows_above
        if best is None or misses < best:
            best, places = misses, [position]
        elif misses == best:
            places.append(position)
        if position < len(ordered):
            if ordered[position][1]:
                highs_below += 1
            else:
                lows_above -= 1
    if places[0] == 0 or places[-1] == len(ordered):
        raise RecordError("the decisions do not change inside the recorded range")
    if best > MAX_MISSES * len(ordered):
        raise RecordError(f"{best} of {len(ordered)} decisions disagree with any single trip point")
    low = 0.5 * (ordered[places[0] - 1][0] + ordered[places[0]][0])
    high = 0.5 * (ordered[places[-1] - 1][0] + ordered[places[-1]][0])
    return 0.5 * (low + high)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("cmp_trip: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        trip = trip_amplitude(read_record(Path(folder) / RECORD))
    except RecordError as error:
        print(f"cmp_trip: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {1000 * (trip - V_REF):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
