# Acquire speed, attempt 1: the repeat rule dropped

Rows: model_settle_acquire, model_fm_acquire. Model notes, "Why acquire speed misses 1 dB".

Change: the acquire repeat rule (after an acquire step, a count still past N steps again) was
taken out of the loop logic and the model. With a count error of about two counts from where the
samples fall on the carrier it turned any count of N + 1 after a step into a step past the nearest
code.

Run: the model bench at the four corners, with the chain's gains, trip point and noise.

Figures: settling after -2 dB from 1.348 to 0.841 dB worst at the four corners, after +2 dB from
1.274 to 1.011 dB. The 46.08 MHz transistor loop at tt locked 0.17 dB off (1.22 before). The lock
error at acquire speed did not move (1.109 dB worst).

Outcome: taken into the design. Settling at acquire speed still misses 1 dB.
