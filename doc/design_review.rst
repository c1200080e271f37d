Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases by hand against the kit's model files and reported only faults that they could
show. A second reading of the plan later added three cases on the loop and the reference. The
table keeps each finding, its severity, what we did about it and where it is covered now.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Body effect in the followers (S follows the gate by about 0.8) and R_b loading the loads
       put code 0 near 8 dB and code 31 near 38.5 dB.
     - serious
     - M1 and the buffer followers have their bodies tied to their sources. Every RL is sized as
       RL in parallel with the next cell's 80 kohm R_b, both res_high_po.
     - gain bench, ``g0_db`` and ``g31_db`` (rows gain_code0, gain_code31) at every corner
   * - DR2
     - M4's drain moves with the setting, so the M4:M2 ratio moves and step 7 to 8 reaches 1.6 dB.
     - serious
     - M4 is cascoded with its drain held at the DC level of S, and the medium and fine outputs keep
       one DC level at every setting.
     - gain bench, per-stage errors ``coarse_*``, ``medium_*``, ``fine_*`` at tt, and the step rows
   * - DR3
     - The load switches carry the load current, so a medium setting moves 0.8 dB from tt to ss_hot.
     - serious
     - Ratio-matched switches: each branch's series switch is the same fraction of its branch, with
       an always-on dummy in the always-on branch.
     - step rows at ss_hot and ff_cold, and the mismatch rows step_min_mc and step_max_mc
   * - DR4
     - A differential-difference comparator misjudges 300 mV and loses Cc/(Cc + Cin) against a DC
       reference.
     - serious
     - One nfet pair. Its coupling resistors return to REFN (+ gate) and REFP (- gate), so it is
       balanced at each decision. The coupling capacitor is at least 50 times the gate capacitance.
     - cmp bench, trip point searched at REFP - REFN = 300 mV (row comparator_offset), and the
       loop's lock error
   * - DR5
     - A code step moves the next stage's input common mode by 0.28 V and collapses OUT for about
       0.5 us, so the loop stops a code short.
     - serious
     - Switched DC sinks on the medium and fine outputs keep one DC level. Every window counts
       exactly W samples.
     - loop bench, ``cm_step_mv`` (OUT's common-mode step at each code change) and the settling row
   * - DR6
     - The loop impedance at S shortens the 24 dB setting, so step 23 to 24 falls to 0.5 to 0.74 dB.
     - serious
     - Coarse RL at 4 kohm, so r at code 24 is 505 ohm, and gm1 of 4 mS or more.
     - gain bench, ``step_23_24_db`` and row step_min at every corner
   * - DR7
     - The boost loop is least stable at the largest C1, with about 25 degrees at the fine stage's
       9 dB setting.
     - serious
     - A cap_mim_m3_1 at X in the medium and fine stages where the stability bench needs it.
     - stab bench, every stage at every setting including each largest C1 (row stability)
   * - m1
     - The noise sum had the M2/M4 and RL terms four times too high and missed later stages.
     - minor
     - Re-summed with the final sizes.
     - noise bench (row input_noise) at every corner
   * - m2
     - CMP moves 0.2 to 0.4 ns after the CLK edge on which the loop sampled it.
     - minor
     - The loop registers CMP on CLK falling.
     - loop bench
   * - m3
     - A sampler that closes on CLK rising shares charge with OUT at the decision.
     - minor
     - The sampler is closed from CLK falling to CLK rising.
     - hd3 and loop benches, which both carry the sampler
   * - m4
     - N - B underflowed for N_A < BAND, and SPEED could change mid-window.
     - minor
     - The lower edge clamps at 0 and SPEED is taken on a window's first sample.
     - the loop logic's own bench, not built yet (listed in ``signoff/pending``)
   * - m5
     - Zeros within 20% of the load pole left 0.11 dB of droop change on step 7 to 8.
     - minor
     - The zeros are set within 7% at tt.
     - step rows and bandwidth row
   * - m6
     - The loop bench runs 10 to 20 minutes a corner, so faults on it would cost 40 to 80 CPU-minutes.
     - minor
     - Planted faults aim at the gain, stab and hd3 benches.
     - the planted faults, not built yet (listed in ``signoff/pending``)

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With N_A = 120 and BAND = 12 the track band spans -0.54 to +0.63 dB, 1.16 dB in all, which
       is narrower than a legal 1.3 dB step, so two codes can both sit outside it and the code
       hunts. We checked the arithmetic and it holds.
     - serious
     - BAND = 14 (band 1.36 dB wide) in every bench. The lower limit on BAND follows from a 1.3 dB
       step at the chosen N_A.
     - the loop bench runs at acquire speed only; the track case needs the model, not built yet
   * - R2
     - After a +2 dB step at acquire speed, a count that sits up to 1.75 below 64 P can hold a code
       that is still over 1 dB off, so OUT takes 3.25 windows to settle.
     - serious
     - In the window after an acquire step, the loop steps again in the same direction when the
       count is still past N, not N plus or minus B.
     - loop bench with the step 16 samples before a window ends; the sweep of level, phase and step
       time needs the model, not built yet
   * - R3
     - The REFP/REFN common mode biases the preamp pair, and a user who ties REFN to vss leaves the
       pair off and the loop runs to code 31.
     - serious
     - The allowed REFP/REFN common mode is 0.85 to 1.2 V, stated in the port table. Every bench
       uses 1.0 V. At 0.7 V the comparator failed at ss_cold and ff_cold (tail sink in triode).
     - cmp bench at 1.0 V at every corner; both ends of the range were run by hand at all four
       corners (offset sigma 2.78 mV at 0.85 V ss_cold, 2.53 mV at 1.2 V ss_hot, 10 seeds); not yet
       a row of the project's own configuration
