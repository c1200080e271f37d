# Benches and measurements

Faults met while building the benches and their measurement code, each with its cause and fix.

- **Phase margin read from the overshoot at X.** A small input step makes X overshoot 18 to 63%
  in the coarse stage, which reads as 16 to 50 degrees through the second-order relation, while
  the broken loop gives 53 to 65 degrees. The C1 zero and the charging current of S pass the step
  straight to X, so the first peak is not set by the loop's damping alone. The stab bench now takes
  the damping from the ratio of the first undershoot to the first overshoot, which a zero does not
  change, and the tests check that on a second-order response with a zero added.
- **Drift after the step.** The stage inputs are AC coupled (about 100 ns), so the level after a
  step decays and a droop reads as overshoot. The step now carries a ramp of step/tau, and the
  measurement fits a line to the tail and measures against it.
- **Code changes counted through passing values.** Several code lines move within one 200 ps edge,
  so the decoded code passes through other values for a few picoseconds and each read as a change.
  A change now counts only when the new code holds for 2 ns.
- **Records appended across runs.** Decks that append one block per code also appended to the
  record of an earlier run in the same folder. Each deck now empties its record before the first
  block.
- **Comparisons in ngspice control blocks.** `>` redirects output there, so an expression such as
  `(setting > 0) * supply` fails. The decks compare with `gt`.
- **Window end a rounding error past the record.** The spectrum window ends on the last simulated
  point, which ngspice can leave a few attoseconds short. The resampling allows one part in 1e9.
- **Single-ended drive.** The first benches held IN- at a fixed level and put the whole input on
  IN+, so each coarse half saw twice its share of swing. M1 on the driven side lost saturation on
  its peaks, and HD3 at code 0 read -29 dBc at ss_hot with HD2 at -22 dBc. The source now floats,
  with its midpoint held by two equal resistors, which gives the balanced drive of a differential
  source. HD3 at code 0 is -36.8 dBc at ss_hot and -44.1 dBc at tt.
