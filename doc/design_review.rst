Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked
concrete cases against the kit's model files and reported only faults that they could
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
     - the loop logic's bench (test speed_change). The clamp acts only outside the legal range,
       where no case runs.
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
     - the loop logic's bench on the model plant (test track_lock, with step 18 to 19 widened to
       1.3 dB). The loop bench runs at acquire speed only.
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
     - cmp bench at 1.0 V at every corner, and the project's row cmp_common_mode, which holds the
       trip point within 10 mV of 300 mV at 0.85 V and 1.2 V at every corner

Review of the first cut
-----------------------

The first landing was reviewed by reading its netlists and benches and by short runs at one corner
each. Every case below was mended at its cause, and no limit was changed.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV1
     - Coarse I1 came from a fixed 10 uA while RL follows the poly corner, so I1 RL rose about 14%
       at ss. The output cascodes sat 36 mV above Vdsat at ss_hot and fell into triode under
       mismatch, and code 0 reached 8.68 dB in one of ten samples.
     - serious
     - A V/R reference forces a V_GS across 22 RL units, so I1 RL is set by a resistor ratio. The
       cascode gates and input level come from tracking currents, M2 and M4 are degenerated, and the
       reference devices are larger. In the medium stage the sink cascodes were widened. Every
       conducting device keeps 100 mV above Vdsat at the four corners (tables in the stage notes).
     - project rows gain_code0_mc and gain_code31_mc (20 samples at ss_hot and ss_cold)
   * - RV2
     - Input noise 11.21 nV/rtHz at ss_hot against 9, set by the coarse stage.
     - serious
     - Third attempt with the budget by contributor (M1 36%, I1 sources 24%). M2 and M4 are
       degenerated, which gives 11.1 nV/rtHz (CI run). Meeting 9 needs I1 at 1.63 times today's, about
       3.25 mA for the chain, so the row stays unmet with its analysis in the coarse notes.
     - row input_noise, listed in ``signoff/pending`` with its best figure
   * - RV3
     - Step sigma 0.05 to 0.066 dB, so step 7 to 8 at ss_hot reached 0.727 dB at 3 sigma.
     - serious
     - Degenerated M2 and M4, larger mirror references and a common-centroid layout of the pairs,
       with interdigitated resistor units.
     - project rows step_min_3sigma and step_max_3sigma (20 samples at ss_hot and ss_cold)
   * - RV4
     - The stab bench drove only the differential mode, while in common mode r and C1 float.
     - ordinary
     - The bench injects AC current into the S nodes in both modes and reads the damping of the
       closed-loop poles. The row takes the worse mode. A scratch Tian probe at the X to M2 gate
       wire gave 49.5 degrees or more for the coarse stage and 56.3 or more for the medium stage at
       9 dB in common mode at the four corners, within 5 degrees of the bench.
     - stab bench (row stability), figures ``pm_diff_min_deg`` and ``pm_cm_min_deg``
   * - RV5
     - The sample decided at the code change was counted on the old gain, so the acquire loop
       hunted and a +2 dB step could stay 1.1 dB off after three windows.
     - serious
     - Each window drops its first slot (65 and 513 clocks), the acquire target is rounded, reset
       is released on the clock, and the legal N_A and BAND ranges are stated.
     - ``tests/test_loop_sweep.py`` (1800 ideal-plant cases, no miss), and the loop bench on
       transistors (rows function_tt, function, settling)
   * - RV6
     - No sheet had a wire, and three were written by scripts from JSON tables.
     - ordinary
     - Every sheet is drawn by hand with its signal path wired, unit arrays as vector instances and
       a symbol per cell. The generators are gone.
     - the Makefile's netlist rule, and the gain, cmp, stab and supply benches at tt, which gave
       the same figures before and after
   * - RV7
     - A missing kit stopped ``make typ`` with a bare make error, typ ran the mismatch samples, and a
       README figure was not its run's.
     - minor
     - The kit is checked before netlisting, a failed netlist prints its log, typ prints its tables
       and runs nominal devices, and the README's results table is written by ``doc/results.py``.
     - ``PDK_ROOT=/nokit make typ``, ``tests/test_tables.py`` and ``tests/test_results.py``

   * - RV8
     - Near 46.08 MHz (9/4 of the clock) a window's samples fall on four phases of the carrier, so
       the count moves in lumps and barely follows the amplitude. The transistor loop bench with
       only its carrier moved locked 1.22 dB off at 46.08 MHz (this chain, before the fix).
     - serious
     - The comparator's clock passes through amistep_spread, a ramp delay of 16 taps about 0.61 ns
       apart, and the loop logic moves the sampling instant one tap earlier every four samples, so a
       window's decisions land on 64 phases. The first block was withdrawn (its step moved with the
       corner, RV13) and rebuilt with a locked step. On transistors the loop at 46.08 MHz locks
       0.16 to 0.85 dB off and settles within 0.08 to 0.29 dB at the four corners. On the model's
       exact-step plant at 0.61 ns the map from 45.9 to 46.1 MHz holds 1 dB at every frequency of a
       10 kHz grid (one to three frequencies miss at 0.59 and 0.63 ns), but a finer grid and the model with the chain's noise still find single-code
       excursions of about 1.5 dB (8 dB without the spread), so the map stays listed.
     - rows function_ratio and settling_ratio (bench loop_ratio, tt; the other corners in
       ``make corners``), the spread bench's rows at every corner, ``make model`` (carrier table and
       the pattern study); the model's misses are listed as clock_ratio in ``signoff/pending``

Review of the model's landing
-----------------------------

The landing that built the model, the loop's benches and flow and the datasheet was reviewed by
reading its netlists, benches, pending list and notes, by a clean-clone CI run, and by short runs
at one corner each. The ids continue the table above.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RV9
     - The loop's 1 dB was shown only without noise: one level and one +2 dB step on transistors,
       and a cocotb plant with nominal gains and 1 mV of noise. On the model with the chain's 4.6
       to 5.2 mV rms at OUT the third window after a 2 dB acquire step is 1.01 to 1.06 dB off.
     - serious
     - The transistor loop bench adds the chain's noise at its input (white samples every 0.5 ns,
       sized per corner so that OUT carries its ``.noise`` figure, seed 1) and a -2 dB step back to
       the first level, at the model's worst level near code 17. The cocotb plant takes each
       corner's gains, trip point, noise and taps from the model bench. ``make mc`` runs the closed
       loop at tt under mismatch, where three of ten samples miss 1 dB by up to 0.18 dB (listed as
       loop_mismatch). The acquire repeat rule was dropped, because with a count error of
       about two counts from where the samples fall it carried the code one past the nearest: the
       model's settling after 2 dB at acquire speed went from 1.35 to 1.01 dB worst, and the
       46.08 MHz loop's hunt ended. An acquire window after one in band now takes one count more
       each side, which brought the model's lock at acquire speed from 1.11 to 0.76 dB worst. The
       settling after +2 dB still misses by 0.01 dB at ss_hot and ff_cold on the model, because a
       64-sample count cannot tell a code from its neighbour across a 1.01 dB step once its error
       exceeds 1.6 counts, and the window right after a step is judged on the narrow band. Track
       speed holds 0.51 to 0.79 dB. On transistors with the noise the loop locks within 0.05 to
       0.79 dB and settles within 0.10 to 0.96 dB at the four corners.
     - rows function and settling (bench loop, noise and both steps) at every corner; project
       rows model_lock_acquire, model_lock_track, model_settle_acquire and model_settle_track;
       model_settle_acquire stands in ``signoff/pending`` with four recorded attempts; the logic
       bench; ``make mc``
   * - RV10
     - Common-mode margins from broken loops disagree with the stab bench (48.1 against 58.1
       degrees at tt for the coarse stage at 24 dB), and the V/R loop that sets I1 has no bench.
     - serious
     - The stab bench now breaks each boost loop (Middlebrook's double injection) in probe copies
       that ``make pex`` writes: the extracted coarse stage at MC2's drain and at the gates of M2
       and M4, the medium and fine stages at M2's drain, each driven from the stage before it. The
       second common-mode path runs from M4's drain through MC4's gate capacitance onto the shared
       vcas and back through MC2 to S. The biasloop bench opens the V/R loop at MD's gate on the
       extraction: it read 34.3 degrees at ff_cold, and a zero resistor RZ in series with CD
       brought it to 60.5 degrees or more.
     - stab bench (row stability) and biasloop bench (project row bias_loop_stability) at every
       corner; ``make crossings`` runs both
   * - RV11
     - Claims beyond their runs: the crossing notes, ``make mc`` in the README, the clock_ratio
       reason and the noise trend.
     - minor
     - The README says what ``make mc`` runs, and the clock_ratio reason says what was built,
       withdrawn and rebuilt. ``make crossings`` now runs hd3 and the bias loop as well, and the
       crossing notes give what it ran. The noise row is met, so its reason is gone, and the coarse
       notes give the trend over the four attempts. ``bench/coarse.spice`` names its load as the
       medium stage at 3 dB.
     - README, ``signoff/pending``, crossing notes
   * - RV12
     - The input noise budget scaled only the coarse stage, while the medium and fine stages and
       the buffer hold 1.66 mA at tt.
     - serious
     - The fine stage runs at half its current (impedances 2.07 times higher) and the buffer at
       150 uA a side, which freed 0.47 mA at tt. The coarse stage takes 1.7 times the current on a
       465 ohm RL unit, with M1 and the I1 sources sized for it. Input noise at ss_hot fell from
       10.77 to 8.37 nV/rtHz and the chain draws 2.93 mA at tt.
     - noise bench (row input_noise) and supply bench (row supply_current) at every corner
   * - RV13
     - The withdrawn spread's step was C V / I with a fixed current, 0.553 ns at ff_cold to 0.717 ns
       at ss_cold, while the model holds the carrier map only near 0.61 ns. A steady ramp also moves
       the blind clock ratio rather than removing it, so 45.8 to 46.2 MHz needs mapping.
     - serious
     - A replica ramp of 19 units and a charge pump lock the ramp current so that the replica fires
       half way through CLK's high phase. The step is 0.600 to 0.622 ns at the four corners. The
       model bench maps lock and settling at both speeds from 45.8 to 46.2 MHz at every corner and
       runs an FM carrier (75 kHz deviation at 1 to 15 kHz, centred from 45.9 to 46.1 MHz). Track
       speed holds 1 dB over a band about 46 MHz (45.94 to 46.06 MHz at tt) and under the FM carrier
       (0.78 dB at tt). Acquire speed holds 45.98 to 46.02 MHz at tt and misses by one code
       (1.01 dB) at 46 MHz at ss_hot and ff_cold, and near 46.2 MHz the ramp's blind ratio reaches
       2.5 dB of settling error. The datasheet states the band at each speed and corner.
     - spread bench rows at every corner; project rows model_fm_acquire and model_fm_track (tt); the
       model bench's carrier map and bands at every corner; rows function_ratio and settling_ratio
       (46.08 MHz on transistors, tt)

Findings filed as issues
------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - IS19
     - Acquire settling's miss was told as one code past the nearest; between the study's grid
       points the count can stay in band. The datasheet omitted HD3's crossing miss.
     - minor
     - Both stated as they stand in README and datasheet.
     - ``signoff/pending`` rows
