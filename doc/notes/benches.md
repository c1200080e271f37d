# Benches and measurements

Faults met while building the benches and their measurement code, each with its cause and fix.

- **Phase margin read from the overshoot at X.** A small input step makes X overshoot 18 to 63%
  in the coarse stage, which reads as 16 to 50 degrees through the second-order relation, while
  the broken loop gives 53 to 65 degrees. The C1 zero and the charging current of S pass the step
  straight to X, so the first peak is not set by the loop's damping alone. The stab bench then
  took the damping from the ratio of the first undershoot to the first overshoot of a current step
  into S, which a zero does not change. It later read the damping in AC, and now breaks the loop
  (see below).
- **Drift after the step.** The stage inputs are AC coupled (about 100 ns), so the level after a
  step decays and a droop reads as overshoot. The step reading fitted a line to the tail and
  measured against it, until the AC reading replaced it.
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
- **Stability read in one mode only.** The stab bench drove current between sp and sn only, so it
  saw the differential mode. In common mode r and C1 carry no current and S sees a higher
  impedance, which lowers the margin of the medium and fine stages. The bench now drives each stage
  in both modes at every setting, and the stability row takes the worse one. The post also prints
  each mode's minimum and the worst case's name.
- **Slow common-mode tail read as damping.** The first common-mode version kept the current step
  and read the ringing at X. In the coarse stage the common mode of X carries a slow tail after the
  ringing, and the line fitted to it hid the undershoot, so the coarse stage at 24 dB read 59.3
  degrees at ss_cold where its closed-loop poles give 52.5. The bench then read the poles in AC.
- **Scratch decks without signoff's start-up file.** A scratch run of the schematic coarse stage
  stopped at BSIM4's parameter check on MPC (W 6 um in two fingers, Vsat negative in its bin).
  signoff starts ngspice with `ngbehavior=hsa` and `ng_nomodcheck`, and the scratch decks now write
  the same `.spiceinit`. The extracted stage ran without it but read up to 0.4 degrees apart.
- **Delayed sine held as DC.** ngspice's sin source with a delay holds VA sin(phase) until its
  start, so the loop bench's +2 dB source put -2.76 mV of DC across the input from t = 0 at 46 MHz.
  The stage inputs are AC coupled, so this left only a 100 ns transient at the step. Both steps now
  come from one B-source gated by unit steps, which is zero outside them.

## Loop bench noise

The loop bench puts the chain's noise at its input as a voltage in series with the 200 ohm
source, so that the chain shapes it as it shapes the real input noise. ngspice's devices are silent
in a transient, so the source carries the whole noise. It is a file source of white samples every
0.5 ns, interpolated, drawn by `sgauss` with rndseed 1 in the deck's control block. A trnoise source
or a PWL would set a breakpoint at every sample, and ngspice cuts the step to a tenth of the
breakpoint spacing after each one, while the file source sets none. The noise adds about 1% to the
iterations of a 3 us run at tt (40296 against 39995, scratch).

The source is sized against `.noise` on a scratch deck that holds the loop bench's chain, fixture
and input network with the clock stopped low and the sampler closed, as the model's noise deck does,
and the code set by DC sources. It runs `.noise` of OUT from 1 MHz to 2 GHz at codes 16, 17 and 18
(with the sparse solver, since ngspice refuses `.noise` with KLU), and then a 5.5 us transient with
1 mV samples and the bench's step and tolerances. The rms of OUT is read from 1 to 5.5 us with its
mean removed. The runs were made on 2026-12-24 at worktree commit 23cee12 with the coarse stage
extracted.

| corner | .noise at codes 16, 17, 18 (mV) | transient per 1 mV of samples, code 17 (mV) | sigma (mV) | OUT at code 17 (mV) | against .noise |
|---|---|---|---|---|---|
| tt | 4.05, 4.45, 4.83 | 10.43 | 0.44 | 4.59 | +3.2% |
| ss_cold | 4.04, 4.43, 4.79 | 11.31 | 0.41 | 4.64 | +4.6% |
| ss_hot | 4.32, 4.78, 5.12 | 8.52 | 0.59 | 5.03 | +5.3% |
| ff_cold | 3.68, 4.03, 4.39 | 11.52 | 0.37 | 4.26 | +5.7% |

The bench locks at code 17 or 18. At code 18 and tt the transient gives 11.95 mV per 1 mV, so
0.44 mV puts 5.26 mV at OUT against 4.83 mV from `.noise`. The `.noise` figures at code 16 agree
with the model bench's noise deck. One sigma cannot serve every corner, because the narrower chain
at ss_hot passes less of the samples while its `.noise` figure is the highest. A sigma large enough
for ss_hot would put tt 34% above its figure. The deck therefore picks each corner's sigma by
temperature and supply in the source's expression.

## Stability method

The stab bench opens each stage's boost loop and reads its loop gain from a voltage and a current
injection at the cut (Middlebrook's double injection). The cut is made in a probe copy of the
stage that `make pex` writes with `layout/probe_loop.py`. The copy renames the subcircuit, moves
the chosen MOSFET terminals from a net to a new net NET_cut, and adds both nets to the ports, so the
deck can put its sources between the two ends. Terminals are chosen by net and terminal kind,
because Magic numbers the devices and gives drain and source in either order. The coarse stage is
copied from its merged extraction, the medium and fine stages from their schematic netlists.

| copy | cut (p side, the n side alike) | forward end | return end |
|---|---|---|---|
| amistep_coarse_loop | MC2's drain, `sp:channel:gate=vcas` | S | MC2's drain |
| amistep_coarse_gates_loop | M2's and M4's gates, `xp:gate` | the gates | X |
| amistep_medium_loop, amistep_fine_loop | M2's drain, `sp:channel:gate=xp` | S | M2's drain |
| amistep_coarse_bias_loop | MD's gate, `dctl:gate:channel=pg` | MD's gate | dctl |

A voltage source in series at the cut gives T_v = -v_return / v_forward, and a current source into
the return end, with the voltage source at zero, gives T_i = i_return / i_forward. The loop gain is

    T = (T_v T_i - 1) / (T_v + T_i + 2)

and the margin is 180 degrees less the phase lag of T where |T| crosses 1, the least over every
crossing. Both sides are cut and driven together, in anti-phase for the differential mode and in
phase for the common mode, and the ratios are taken on the difference or the sum of the sides.
`bench/measure.py` fails a case whose loop gain is below 1 at 10 MHz or above 1 at 20 GHz.

The deck runs four chains side by side, each with its own 0.5 ohm supply resistor and 10 uA bias
currents. The coarse stage (opened at MC2's drain, and in the second chain at the gates) is driven
from 100 ohm a side into a medium stage. The medium stage is driven from a coarse stage into a
fine stage, and the fine stage from a medium stage into the buffer, whose outputs carry 1.06 pF
(the ADC's 1 pF and the wire). Every stage output carries the chain's 30 fF wire estimate. Each
mode and setting takes two `ac` sweeps (10 MHz to 20 GHz, 100 points a decade), 16 in all, and two
corners run together take 40 to 45 s.

The coarse stage is read at two cuts, and the row takes the lower. Each cut opens every path from
X to S through devices, and on the schematic netlist the two agree within 0.1 degrees. On the
extraction they differ by up to 2.4 degrees, because wiring capacitance couples nodes on either
side of each cut: X to S, E2 and Y (4, 18 and 28 fF), and vcas to S, vcg and t3b (8, 27 and
50 fF). With every coupling capacitor of the extraction removed, the two cuts agree exactly
(65.5 and 52.4 degrees at ss_cold, differential at 0 dB and common mode at 24 dB, scratch). In the
medium stage, cuts at M2's drain, at M2's gate and at the gates of M2 and M4 agree within 0.1
degrees (schematic, tt and ss_cold, 9 dB, scratch).

### The second common-mode path

The second path from X to S in the common mode runs through the cascode bias vcas. X drives M4,
whose drain moves the source of MC4, and MC4's gate-source capacitance (0.24 pF a side at ss_cold,
from `.op`) carries that onto vcas. vcas is shared by MC2 and MC4 of both sides and held only by the
diode MB7 (166 uS at ss_cold), so above about 20 MHz it is set by the four cascodes' gate
capacitance (about 1.2 pF) and follows their sources. MC2 passes the movement of vcas to S. In the
differential mode vcas is a virtual ground, so the path exists in the common mode alone. A cut at
M2's gate leaves it closed, while the cuts at MC2's drain and at both gates open it.

The runs below (scratch decks with the bench's first chain, common mode at 24 dB) show it. Holding
vcas with 1 F makes the three cuts agree on the schematic, and adding M4's gate to the cut at M2's
gate brings it to the reading at MC2's drain. The path also lifts the low-frequency loop gain at
M2's gate (36.9 against 29.2 at 10 MHz, schematic, ss_cold).

| netlist, corner | vcas | MC2's drain (deg) | M2's gate (deg) | M2's and M4's gates (deg) |
|---|---|---|---|---|
| schematic, tt | free | 51.1 | 50.3 | 51.1 |
| schematic, tt | held | 47.6 | 47.6 | 47.6 |
| schematic, ss_cold | free | 52.6 | 51.6 | 52.6 |
| schematic, ss_cold | held | 49.9 | 49.9 | 49.9 |
| extracted, tt | free | 53.4 | 52.6 | 51.4 |
| extracted, ss_cold | free | 55.4 | 54.3 | 53.0 |
| extracted, ss_cold | held | 52.3 | 53.5 | 50.8 |

On this design the path moves the reading at M2's gate by about 1 degree, and it helps the loop:
holding vcas costs 2.7 to 3.5 degrees. The earlier scratch runs that put the cut at M2's gate 10
to 13 degrees below the cut at S were made on an earlier design and were not repeated. We found no
gap of that size on this one.

### Figures

Least margin over the settings, in degrees, from `signoff sim signoff/amistep.toml stab --corner
CORNER --samples 0` on 2026-12-24, worktree commit d4ac422 (the same figures again on 6963771),
coarse stage extracted. The setting of
the least margin is in parentheses.

| loop | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| coarse, differential, MC2's drain | 60.8 (0 dB) | 58.6 (24 dB) | 60.8 (0 dB) | 58.6 (24 dB) |
| coarse, differential, gates | 59.7 (0 dB) | 58.1 (24 dB) | 59.9 (0 dB) | 58.1 (0 dB) |
| coarse, common, MC2's drain | 53.4 (24 dB) | 55.4 (24 dB) | 52.7 (24 dB) | 53.7 (24 dB) |
| coarse, common, gates | 51.4 (24 dB) | 53.0 (24 dB) | 51.1 (24 dB) | 51.4 (24 dB) |
| medium, differential | 64.8 (9 dB) | 61.5 (9 dB) | 65.0 (9 dB) | 65.3 (9 dB) |
| medium, common | 59.5 (9 dB) | 58.6 (9 dB) | 59.8 (9 dB) | 59.5 (9 dB) |
| fine, differential | 66.6 (9 dB) | 63.5 (9 dB) | 67.2 (9 dB) | 66.8 (9 dB) |
| fine, common | 55.3 (9 dB) | 53.7 (9 dB) | 55.7 (9 dB) | 55.4 (9 dB) |
| stab.pm_min_deg | 51.4 | 53.0 | 51.1 | 51.4 |

Every boost loop holds 45 degrees at the four corners. The least is the coarse stage's common
mode at 24 dB, opened at the gates, where MS3 closes and its channel loads S through C1. The
coarse crossovers lie between 78 and 300 MHz, the medium and fine ones between 280 and 680 MHz.
The closed-loop reading that the bench made before (AC current into S, on the same build) gave
48.2 at tt and 49.1 at ss_cold for the same case, 3 to 6 degrees low, as other poles near the pair
steepen the phase.

### V/R bias loop

The biasloop bench (`bench/bias_loop.spice`) opens the coarse stage's V/R loop at MD's gate in the
extracted copy, drives the stage from 100 ohm a side into a medium stage, and sweeps 10 kHz to
10 GHz at every coarse setting. The row `bias_loop_stability` asks for 45 degrees.

| netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| extracted, biasloop bench (deg) | 42.7 | 36.3 | 51.9 | 34.3 |
| crossover (MHz) | 21 | 23 | 14 | 29 |
| extracted, cut at MA2's gate, scratch (deg) | 42.2 | 35.9 | 51.4 | 33.9 |
| schematic, scratch (deg) | 61.0 | 57.4 | 67.3 | 55.0 |

The bench figures are from `signoff sim signoff/amistep.toml biasloop --corner CORNER --samples 0`
on 2026-12-24, commit d4ac422 and again on 6963771. The setting moves the margin by less than 0.2
degrees, and the loop gain at 10 kHz is 54 to 60 dB. The row misses at tt, ss_cold and ff_cold.

The extraction adds a pole at vr, where RREF (22 units, about 18 kohm) meets the wiring
capacitance. On the schematic at ff_cold, 110 fF at vr alone takes the margin from 55.0 to 39.6
degrees, 167 fF at pg to 51.8, and both to 36.7. Of the 110 fF, 49 fF couple to vdd and 35 fF to
vinb.

The mend is a zero resistor RZ in series with CD, which puts a zero near the crossover and leaves
the start-up charge alone. In scratch copies of the third design's extraction with the resistor
added between dctl and CD:

| series resistor | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| two RL units, res_high_po (deg) | 74.0 | 67.4 | 83.0 | 65.3 |
| crossover (MHz) | 28 | 38 | 18 | 40 |
| one RL unit, res_high_po (deg) | 62.9 | 62.5 | 70.4 | 55.4 |
| ideal, 812 ohm (deg) | 62.9 | 60.7 | 67.9 | 58.1 |
| ideal, 2 kohm (deg) | | 65.2 | | 61.7 |
| ideal, 3 kohm (deg) | | 50.4 | | 46.2 |

The drawn units follow the poly corner, so the zero moves with RL. From 3 kohm up the crossover
rises (57 to 69 MHz) into the vr and pg poles and the margin falls again. Doubling CD to 8 pF gives
55.7 to 67.4 degrees, but start-up charges CD from 10 uA and had only 0.10 us to its limit at
ss_cold, so it was not taken.

The fourth noise attempt moved the coarse stage to a 465 ohm RL unit (coarse notes), and two of
the new units read 58.8, 58.7, 66.4 and 51.5 degrees (tt, ss_cold, ss_hot, ff_cold). In the probe
copy, three units gave 58.8 degrees at ff_cold and four 61.8 (62.9 at ss_cold). RZ is drawn as two
resistors each two units long (1.86 kohm at tt), and the biasloop bench reads 68.3, 64.3, 76.8 and
60.5 degrees on the merged design (`signoff sim signoff/amistep.toml biasloop`, coarse stage
extracted, 2026-12-24). The CI run that the README's table names repeats these at the four corners.

## Run time

Three benches set most of a CI run's length. Each change below was run at one corner with
`signoff sim`, coarse stage extracted, against the clean-clone CI run of 4a577b8 (61.6 minutes on
8 cores). The clean-clone CI run of 5d8b555, with the loop and HD3 changes but not yet the 0.5 ns
loop step, KLU or the model's 50 ps, took 38.8 minutes, and that of e0c8972, with all of them and
the broken-loop and bias-loop benches, 27.3 minutes (sign-off rows 21 minutes, planted faults 5).

- **Loop benches.** The logic and its bridges are XSPICE devices, and ngspice cuts the transient
  tolerance (trtol) from 7 to 1 for the whole circuit when they are present. `.option xtrtol=7`
  gives the analog the default that every other bench uses, the maximum step went from 0.2 to
  0.5 ns (43 points a carrier cycle, as in the HD3 bench below), and the matrix is solved with KLU.
  The device evaluations dominate, so KLU saved only about a fifth. The loop at tt took 8.3 minutes
  against 22 (run beside other jobs).
- **Loop figures and the tolerance.** The closed loop's figures move with any of these settings,
  because the bench puts its step where one count costs most and the count then sits on a band
  edge. With each setting the code lands on the nearest code or the next one, so the error reads
  about 0.2 or about 0.85 dB:

| setting | 46 MHz, tt, locked / after the step (dB) | 46.08 MHz, tt (dB) |
|---|---|---|
| 0.2 ns, trtol 1 (CI of 4a577b8) | 0.223 / 0.266 | 0.849 / 0.272 |
| 0.5 ns, trtol 1 | 0.233 / 0.277 | 0.838 / 0.283 |
| 0.2 ns, xtrtol 7 (CI of 5d8b555) | 0.222 / 0.270 | 0.223 / 0.867 |
| 0.5 ns, xtrtol 7 | 0.234 / 0.855 | |
| 0.5 ns, xtrtol 7, KLU (taken) | 0.832 / 0.855 | 0.835 / 0.849 |

  In the CI run of 5d8b555 the 46 MHz loop at ss_cold read 0.909 dB after the step against 0.225
  before. Every reading meets the 1 dB rows, but by as little as 0.09 dB, which is the weakness
  that the noise and mismatch work on the loop must remove (loop notes).
- **Loop bench at ff_cold.** The loop bench takes about twice as long at ff_cold as at the other
  corners (820 s against 422 to 460 s in the CI run of e0c8972), and the supply and HD3 benches
  show the same. We ran the first 3 us of the loop bench with `rusage all` (scratch, worktree
  commit 23cee12, coarse stage extracted). ff_cold needs 20% more time points and twice the Newton
  iterations, 7.3 a time point against 4.3 at tt. Raising itl4 from 10 to 30 changed no count, so
  no point failed to converge and every rejected point was rejected on truncation error. The chain
  alone with the clock stopped (the noise sizing deck) needs 3.0 iterations a point at both
  corners, so the excess comes with the clock. Binned by clock phase, the extra points fall 1 to
  14 ns after each rising edge, where the spread block's delayed clock and the comparator fire, and
  away from the edges both corners step at the 0.5 ns maximum. The internal body nodes of the
  comparator's clock buffer (XM18) and of the spread block's output and charge-pump PMOS (XM24,
  XM79) swing back and forth from one point to the next at ff_cold and not at tt, so the faster
  edges at 1.98 V and -40 C set the step there. Holding the ADC sampler closed left the count where
  it was. None of the settings below shortened the run, so the bench keeps its settings.

| 3 us of the loop bench | wall time (s) | time points | rejected | iterations |
|---|---|---|---|---|
| tt | 42.1 | 9216 | 744 | 39995 |
| ff_cold | 76.2 | 11076 | 1182 | 80879 |
| ff_cold, method=gear | 106.4 | 14843 | 2644 | 99227 |
| ff_cold, xmu=0.4 | 91.8 | 11189 | 1229 | 86539 |
| ff_cold, abstol=1e-10 | 83.1 | 11206 | 1227 | 83046 |
| ff_cold, bypass=1 | 73.3 | 11185 | 1201 | 83532 |
| ff_cold, itl4=30 | 104.9 | 11076 | 1182 | 80879 |
| ff_cold, chgtol=1e-13 | 143.9 | 9559 | 666 | 104517 |
| ff_cold, sampler held closed | 89.6 | 10770 | 1040 | 79043 |

  The wall times were taken on a shared machine and move with its load, so the iterations are the
  measure to compare. A looser charge tolerance takes longer steps across the edges, and each then
  needs more iterations. The step at those edges is set by the design's edge rates rather than by
  a setting of the bench.
- **Loop bench length.** The -2 dB step first took the loop bench from 10.5 to 15.5 windows (33.5
  to 48.7 us), with six windows before the first step, five between the steps and 4.5 after. The
  runs of that bench (2026-12-24, commit 9a94e17) took these CPU seconds on this machine with four
  other ngspice runs beside them (tt's from its wall time, on one full core), against the CI run of
  e0c8972 on the bench with one step:

| run | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| loop, 15.5 windows (s) | 836 | 805 | 745 | 1540 |
| loop, 10.5 windows, CI of e0c8972 (s) | 460 | 451 | 422 | 820 |
| loop_ratio, 15.5 windows (s) | 660 | | | |

  At CI's pace the loop at ff_cold would have taken about 20 minutes, the longest job of a CI run.
  The bench then ran 11.5 windows: four before the first step, with the lock read over the last
  window and a half (a first step one window late still lands before the read), four between the
  steps and 3.75 after the second, each settling read starting three windows after its step. In
  the clean-clone CI run of 1093eff its loop at ff_cold took 934 s, and 1045 s in the run after,
  which put CI at 28.3 and 29.6 minutes. The bench now runs 10.75 windows, with 3.5 windows after
  each step and each settling read over the half window from three windows after its step. With it,
  and the model bench's block decks run two at a time, the clean-clone CI run of e5b91e9 took
  26.4 minutes on 8 cores (sign-off rows 21.2 minutes, faults 3.9).
- **HD3 window.** A scratch copy of the hd3 bench with a 2.5 us window in place of 12.5 us
  (2026-12-24, commit 782fd80) read -45.40 and -52.00 dBc at tt against -43.65 and -47.23, and
  -40.21 and -45.18 at ff_cold against -40.90 and -45.51. 12.5 us is the shortest window that
  holds whole cycles of both the carrier and the clock, and with 2.5 us the product 9 fclk - f0
  (138.32 MHz) no longer falls on a bin of its own and leaks into 3 f0. The window stays 12.5 us.
- **HD3.** The maximum step went from 0.2 to 0.5 ns. At ss_hot code 0 read -40.00 dBc against
  -39.95 and code 31 -44.26 against -44.24; at tt -46.96 and -54.39 against -46.89 and -54.29. The
  bench took 7.4 minutes instead of 12 to 16 (ff_cold, the slowest, 12.7 in the CI of 5d8b555).
- **Spread.** The step went from 10 to 20 ps. At ss_hot the average step read 0.59945 ns against
  0.59953, the least and largest step ratios 0.9536 and 1.0979 against 0.9537 and 1.0977, and the
  lock time 1.514 us as before. The run took 176 s instead of 308. A 50 ps step moved the lock time
  to 1.611 us and was not taken for the bench.
- **Model's spread deck.** The model reads only the tap delays, once the step has locked, so its
  deck went from 20 to 50 ps. The step read 0.5989 ns against 0.5993 at tt, and the model bench took
  2.3 minutes instead of 4. The planted medium-select fault runs this bench at four corners, two at
  a time, after every other bench.
- **Time-outs.** The benches' minutes (20 for hd3, 30 for the loops) were set on the host that ran
  CI up to e5b91e9, where the hd3 bench took 7.4 minutes. Two CI runs on 2026-12-24 stopped on
  time-outs alone: the clean-clone run of 4689b98 on an 8-core machine of this workplace (68.4
  minutes; hd3 at tt past 20 minutes and the loop at ff_cold past 30) and the project's CI run of
  07a29d9 (55.7 minutes; hd3 and the loop at ff_cold). On the first machine hd3 at tt alone took
  13.5 minutes and read -43.649 and -47.23 dBc, as in the run of e5b91e9. The configuration's
  patience of 3 now triples every time-out; no bench, step or window changed. With it the
  clean-clone CI run of 8e875a8 on the same machine ended with exit 0 after 59.5 minutes
  (sign-off rows 48.5, open on the two listed model rows alone). hd3 at ff_cold took 33 minutes
  against 14 to 15 at the other corners, the loop at ff_cold 36 against 15 to 17, and the
  46.08 MHz loop at tt 22.
