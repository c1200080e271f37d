# Acquire speed, attempt 3: searched tap tables

Rows: model_settle_acquire, model_fm_acquire. Model notes, "Why acquire speed misses 1 dB".

Change: 64-entry tables of the comparator clock's taps in place of the ramp, searched by annealing
from random tables and by a greedy walk from the down ramp.

Run: each table scored on the model by the count's largest error over 45.85 to 46.15 MHz, with the
tt tap delays.

Figures: the annealing ended near 4.5 counts, and the walk found no table below the ramp's 2.5
counts.

Outcome: not taken; the ramp stays.
