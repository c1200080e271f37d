"""make model: the comparator clock's delay patterns tried on the model against the carrier's
frequency, on a plant of exact 1 dB steps.

Usage: spread_study.py REPORT
"""

import dataclasses
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import count, loop, study  # noqa: E402

FREQUENCIES = np.linspace(45.9e6, 46.1e6, 21)
PERIOD = 1 / count.CARRIER


@dataclasses.dataclass
class PatternPlant(loop.Plant):
    pattern: object = None                  # counted sample index -> comparator clock delay (s)

    def sample_delays(self, edges):
        return self.pattern(np.arange(edges))


def ramp(taps, step):
    """Down ramp of taps over a 64-sample cycle, each tap held for 64 / taps samples."""
    hold = 64 // taps
    return lambda n: (taps - 1 - (n // hold) % taps) * step


def bit_reversed(step):
    """16 taps every four samples in bit-reversed order."""
    order = np.array([int(f"{tap:04b}"[::-1], 2) for tap in range(16)])
    return lambda n: order[(n // 4) % 16] * step


def pseudo_random(step):
    """16 taps from a 7-bit maximal-length LFSR, a new tap every sample."""
    state, taps = 1, []
    for _ in range(127):
        taps.append(state & 15)
        state = ((state << 1) | (((state >> 6) ^ (state >> 5)) & 1)) & 127
    taps = np.array(taps)
    return lambda n: taps[n % 127] * step


def slope(cycles_per_sample):
    """Tap step of a 16-tap ramp whose instant moves back that many carrier cycles a sample."""
    return 4 * cycles_per_sample * PERIOD


PATTERNS = [
    ("none, every decision on the clock edge", lambda n: 0.0 * n),
    ("pseudo-random, 16 taps over one carrier period", pseudo_random(PERIOD / 16)),
    ("bit-reversed, 16 taps over a quarter period, every 4 samples", bit_reversed(PERIOD / 64)),
    ("down ramp, 8 taps every 8 samples", ramp(8, 2 * slope(0.007))),
    ("down ramp, 16 taps every 4 samples (the design)", ramp(16, slope(0.007))),
    ("down ramp, 32 taps every 2 samples", ramp(32, slope(0.007) / 2)),
    ("down ramp, 64 taps every sample", ramp(64, slope(0.007) / 4)),
] + [(f"down ramp, 16 taps, step {1e9 * slope(beta):.3f} ns", ramp(16, slope(beta)))
     for beta in (0.004, 0.005, 0.006, 0.0065, 0.0075, 0.008, 0.009, 0.010, 0.012)]


def main(argv):
    if len(argv) != 2:
        print(__doc__.splitlines()[3], file=sys.stderr)
        return 2
    rows = []
    for name, pattern in PATTERNS:
        plant = PatternPlant(11.0 + np.arange(32, dtype=float), pattern=pattern)
        carrier = study.carrier_map(plant, FREQUENCIES)
        worst = [max(acquire, settle) for _, acquire, _, settle in carrier]
        rows.append((name, f"{max(r[1] for r in carrier):.2f}", f"{max(r[2] for r in carrier):.2f}",
                     f"{max(r[3] for r in carrier):.2f}", f"{sum(w > 1.001 for w in worst)}"))
        print(" | ".join(rows[-1]), flush=True)
    out = ["# Comparator clock delay patterns on the model", "",
           "Every figure comes from the model (model/spread_study.py) on a plant of exact 1 dB steps "
           "with no noise, trip point 300 mV, N_A = 120 and BAND = 14. Each is the worst from 45.9 to "
           "46.1 MHz in 10 kHz steps, input levels from code 10 to 20 in half codes.", "",
           "| pattern | lock, acquire (dB) | lock, track (dB) | settling, acquire (dB) | "
           "frequencies past 1 dB (of 21) |", "|---|---|---|---|---|"]
    out += ["| " + " | ".join(row) + " |" for row in rows]
    Path(argv[1]).parent.mkdir(parents=True, exist_ok=True)
    Path(argv[1]).write_text("\n".join(out) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
