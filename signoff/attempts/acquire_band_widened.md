# Acquire speed, attempt 4: the acquire band widened after a window in band

Rows: model_settle_acquire, model_fm_acquire. Model notes, "Why acquire speed misses 1 dB".

Change: the acquire band widened by one count a side after a window in band, so that a held code
leaves it only for a count two past the target's band.

Run: the model bench at the four corners, with the chain's gains, trip point and noise; the FM
carrier at tt.

Figures: lock at acquire speed from 1.109 to 0.761 dB worst at the four corners (0.545 to 0.761),
the FM carrier at tt from 1.288 to 1.038 dB, settling after +2 dB unchanged at 1.011 dB (ss_hot,
ff_cold) on the settling study's grid, because the window right after a step is still judged
against the narrow band.

Outcome: taken into the design. Lock at acquire speed is met; settling and the FM lock at acquire
speed still miss 1 dB.
