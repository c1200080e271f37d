# Acquire speed, attempt 2: other tap steps of the spread

Rows: model_settle_acquire, model_fm_acquire. Model notes, "Why acquire speed misses 1 dB".

Change: the spread's tap step set from 0.55 to 0.78 ns, with the repeat rule dropped.

Run: scratch runs of the model's carrier map at tt, 21 carrier frequencies from 45.8 to 46.2 MHz.

Figures: every tap step misses 1 dB at 12 or more of the 21 frequencies.

Outcome: not taken; the step stays locked to the clock near 0.61 ns.
