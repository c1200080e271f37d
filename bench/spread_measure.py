"""Figures of the spread bench (bench/spread.spice) from its record in $SIGNOFF_DIR.

Each cycle's delay runs from CLK rising through half the supply to CLKD rising through it, and
its select is read from s0..s3 at CLK's rising edge. The start-up cycles are left out. A select
met more than once (0 at the end) gives its first cycle as the tap and the spread as repeat_ps.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, column, need, read_blocks, read_params  # noqa: E402

RECORD = "spread.txt"
PARAMS = "spread_params.txt"
TAPS = 16
LOW_LIMIT = 0.1           # CLKD above this fraction of the supply while CLK is low is a glitch


def crossings(t, v, level, rising):
    """Interpolated times at which v crosses level in the given direction."""
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_time(t, v, low, high, start, stop, rising):
    """10 to 90% time of the first edge of v in [start, stop)."""
    first, second = (low, high) if rising else (high, low)
    window = (t >= start) & (t < stop)
    begin = crossings(t[window], v[window], first, rising)
    if len(begin) == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} edge of CLKD after {start:.4g} s")
    later = window & (t >= begin[0])
    end = crossings(t[later], v[later], second, rising)
    if len(end) == 0:
        raise MeasureError(f"CLKD's edge after {start:.4g} s does not finish")
    return end[0] - begin[0]


def cycles(block, supply, period, startup):
    """One row per measured cycle: select, rise delay, fall delay, rise and fall times, glitch."""
    t = column(block, "time")
    clk = column(block, "clk")
    clkd = column(block, "clkd")
    bits = [column(block, f"s{bit}") for bit in range(4)]
    half = supply / 2
    clk_rise = crossings(t, clk, half, True)
    clk_fall = crossings(t, clk, half, False)
    rows = []
    for index, rise in enumerate(clk_rise):
        if index < startup:
            continue
        falls = clk_fall[clk_fall > rise]
        if len(falls) == 0:
            break
        fall = falls[0]
        following = clk_rise[index + 1] if index + 1 < len(clk_rise) else t[-1]
        if following - fall < 0.25 * period:
            break
        at = int(np.searchsorted(t, rise))
        select = sum((bits[bit][at] > half) << bit for bit in range(4))
        high = (t >= rise) & (t < fall)
        ups = crossings(t[high], clkd[high], half, True)
        downs = crossings(t[high], clkd[high], half, False)
        if len(ups) != 1 or len(downs) != 0:
            raise MeasureError(f"CLKD rises {len(ups)} and falls {len(downs)} times while CLK is high "
                               f"in the cycle from {rise:.4g} s")
        after = (t >= fall) & (t < following)
        down = crossings(t[after], clkd[after], half, False)
        if len(down) == 0 or down[0] - fall > 0.25 * period:
            raise MeasureError(f"CLKD does not fall after CLK's fall at {fall:.4g} s")
        low = after & (t > down[0] + 0.05 * period)
        glitch = bool(low.any() and clkd[low].max() > LOW_LIMIT * supply)
        rows.append({
            "select": int(select),
            "delay": ups[0] - rise,
            "fall": down[0] - fall,
            "rise_edge": edge_time(t, clkd, 0.1 * supply, 0.9 * supply, rise, fall, True),
            "fall_edge": edge_time(t, clkd, 0.1 * supply, 0.9 * supply, fall, following, False),
            "glitch": glitch,
            "start": rise,
            "stop": following,
        })
    return rows


def figures(block, params):
    supply, period, startup = need(params, "supply", "period", "startup")
    rows = cycles(block, supply, period, int(round(startup)))
    taps = {}
    repeats = {}
    for row in rows:
        taps.setdefault(row["select"], row["delay"])
        repeats.setdefault(row["select"], []).append(row["delay"])
    missing = sorted(set(range(TAPS)) - set(taps))
    if missing:
        raise MeasureError("selects never measured: " + " ".join(str(select) for select in missing))
    delays = np.array([taps[select] for select in range(TAPS)])
    steps = np.diff(delays)
    step = (delays[-1] - delays[0]) / (TAPS - 1)
    if step <= 0:
        raise MeasureError(f"the delay falls from select 0 to select 15 ({step * 1e9:.4g} ns a step)")
    t = column(block, "time")
    idd = column(block, "idd")
    span = (t >= rows[0]["start"]) & (t <= rows[-1]["stop"])
    integrate = getattr(np, "trapezoid", None) or np.trapz
    current = integrate(idd[span], t[span]) / (t[span][-1] - t[span][0])
    repeat = max(max(values) - min(values) for values in repeats.values())
    lines = [
        ("step_ns", step * 1e9),
        ("step_min_ratio", steps.min() / step),
        ("step_max_ratio", steps.max() / step),
        ("first_ns", delays[0] * 1e9),
        ("last_ns", delays[-1] * 1e9),
        ("fall_ns", max(row["fall"] for row in rows) * 1e9),
        ("edge_ns", max(max(row["rise_edge"], row["fall_edge"]) for row in rows) * 1e9),
        ("glitches", float(sum(row["glitch"] for row in rows))),
        ("repeat_ps", repeat * 1e12),
        ("idd_ua", current * 1e6),
    ]
    lines += [(f"tap{select}_ns", delays[select] * 1e9) for select in range(TAPS)]
    return lines


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("spread_measure.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        params = read_params(os.path.join(folder, PARAMS))
        block = read_blocks(os.path.join(folder, RECORD))[0]
        lines = figures(block, params)
    except MeasureError as error:
        print(f"spread_measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
