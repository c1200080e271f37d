# amistep

amistep is a digitally stepped IF gain chain for SKY130 with its own amplitude-locking loop. It sits
ahead of the IF ADC of an automotive FM tuner and holds a carrier near 46 MHz at a programmable
amplitude. Its 32 codes step the gain by 1 dB from 11 to 42 dB. It runs from 1.62 to 1.98 V and from
-40 to 125 C.

```
            +--------+   +--------+   +--------+   +--------+
 IN+/IN- -->| coarse |-->| medium |-->|  fine  |-->| buffer |--+--> OUT+/OUT- (ADC, 1 pF each)
 200 ohm    | 0..24  |   | 3..9   |   | 8..9   |   |  SF    |  |
            +---^----+   +---^----+   +---^----+   +--------+  v
                | t1..t3     | m1..m3     | f1             +------------+ REFP/REFN (V_REF)
            +---+------------+------------+---+            | comparator |<-- spread <-- CLK 20.48 MHz
            |  decode (code[4:0] to selects)  |            +-----+------+
            +---------------^-----------------+                  | CMP
                            | code[4:0]          +---------------v--------+
                            +--------------------|  loop (SystemVerilog)  |<-- SPEED, N_A, BAND
                                                 +------------------------+
        bias: IREF (10 uA) -> mirrors -> every block
```

Each gain stage is a gain-boosted degenerated pair (a flipped voltage follower per side) whose gain
reduces to 2 RL / r, so the steps rest on resistor ratios. A cap_mim_m3_1 across the degeneration,
switched with r or with the load, puts a zero on each setting's load pole. The coarse stage switches
its degeneration (0, 8, 16, 24 dB), the medium and fine stages switch their loads (3 to 9 dB and 8 or
9 dB). The loop counts the comparator's high samples over a window of 64 (acquire) or 512 (track)
samples and steps the code by one a window until the count sits in a band around N_A.

## Results

The table is written by `doc/results.py` from the `spec/values.csv` of the two sign-off runs
(`signoff run signoff/amistep.toml` and `signoff run signoff/amistep_coarse.toml`) of the CI run
named in it, at the specification's four corners: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C),
ss_hot (1.62 V, 125 C) and ff_cold (1.98 V, -40 C), with the resistor and capacitor corners that
go with them. The netlist column says what was simulated. The coarse stage is drawn, and every
bench, the chain's included, simulates it extracted from its layout (`make pex`). The other six
blocks are simulated as schematics, with estimated wire loads between the blocks. Mismatch rows give the worst sample, or the mean minus or
plus three sigma, over 20 fixed-seed samples (10 at tt for the _mc step rows, 30 for the offset). The loop logic's rows run once and stand under tt.

<!-- results: written by doc/results.py, do not edit by hand -->

Written by `doc/results.py` from clean-clone CI run of 2026-12-24 on commit e5b91e9 (26.4 minutes on 8 cores). A blank cell is a corner where the row is not run.

| figure | limit | netlist | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| smallest step at 46 MHz (dB) | at least 0.7 | schematic, coarse extracted | 0.981 | 0.995 | 0.955 | 0.983 |
| largest step at 46 MHz (dB) | at most 1.3 | schematic, coarse extracted | 1.089 | 1.132 | 1.015 | 1.108 |
| smallest step, each mismatch sample (dB) | at least 0.7 | schematic, coarse extracted | 0.923 |  |  |  |
| largest step, each mismatch sample (dB) | at most 1.3 | schematic, coarse extracted | 1.104 |  |  |  |
| largest step error (dB), stretch | at most 0.2, stretch | schematic, coarse extracted | 0.089 | 0.132 | 0.045 | 0.108 |
| gain at code 0 (dB) | 9.5 to 12.5 | schematic, coarse extracted | 11.53 | 11.57 | 10.70 | 11.81 |
| gain at code 31 (dB) | 40.5 to 43.5 | schematic, coarse extracted | 42.67 | 42.90 | 41.78 | 42.94 |
| lowest -3 dB bandwidth over the codes (MHz) | at least 60 | schematic, coarse extracted | 156 | 178 | 113 | 191 |
| lowest -3 dB bandwidth, stretch (MHz) | at least 80, stretch | schematic, coarse extracted | 156 | 178 | 113 | 191 |
| HD3 at code 0, 400 mV diff peak out (dBc) | at most -35 | schematic, coarse extracted | -43.65 | -47.41 | -45.72 | -40.90 |
| HD3 at code 31, 400 mV diff peak out (dBc) | at most -35 | schematic, coarse extracted | -47.23 | -51.83 | -51.08 | -45.51 |
| input noise at 46 MHz, code 31 (nV/rtHz) | at most 9 | schematic, coarse extracted | 6.474 | 5.775 | 8.369 | 5.330 |
| comparator offset sigma (mV) | at most 4 | schematic, coarse extracted | 1.970 | 2.017 | 2.069 | 2.108 |
| closed loop, locked error at tt (dB) | at most 1 | schematic, coarse extracted | 0.162 |  |  |  |
| closed loop, locked error (dB) | at most 1 | schematic, coarse extracted | 0.162 | 0.047 | 0.094 | 0.793 |
| closed loop, error from the third window after +2 and -2 dB steps (dB) | at most 1 | schematic, coarse extracted | 0.955 | 0.144 | 0.102 | 0.794 |
| supply current (mA) | at most 3.2 | schematic, coarse extracted | 2.928 |  |  |  |
| start-up from a supply ramp (us) | at most 3 | schematic, coarse extracted | 2.367 | 2.835 | 2.605 | 2.106 |
| least phase margin of the boost loops (deg) | at least 45 | schematic, coarse extracted | 52.65 | 51.06 | 52.98 | 52.89 |
| model against transistors, largest gain difference over the codes (dB) | at most 0.25 | model against schematic, coarse extracted | 0.001 | 0.002 | 0.004 | 0.001 |
| loop logic's bench, failed checks | at most 0 | RTL against the model's plant | 0.000 |  |  |  |
| loop logic's bench, tests run | at least 5 | RTL against the model's plant | 19.00 |  |  |  |
| loop logic, outputs unknown after reset | at most 0 | RTL in Icarus | 0.000 |  |  |  |
| loop logic routed, detailed-route violations | at most 0 | routed logic | 0.000 |  |  |  |
| loop logic routed, antenna violations | at most 0 | routed logic | 0.000 |  |  |  |
| loop logic, worst setup slack at the slow corner (ns) | at least 0 | routed logic | 7.149 |  |  |  |
| loop logic, worst hold slack at the slow corner (ns) | at least 0 | routed logic | 0.420 |  |  |  |
| loop logic, worst setup slack at the fast corner (ns) | at least 0 | routed logic | 8.252 |  |  |  |
| loop logic, worst hold slack at the fast corner (ns) | at least 0 | routed logic | 0.093 |  |  |  |
| closed loop at 46.08 MHz, locked error (dB) | at most 1 | schematic, coarse extracted | 0.152 |  |  |  |
| closed loop at 46.08 MHz, error from the third window after +2 and -2 dB steps (dB) | at most 1 | schematic, coarse extracted | 0.236 |  |  |  |
| comparator trip error at REFP/REFN 0.85 and 1.2 V (mV) | -10 to 10 | schematic, coarse extracted | 5.030 | 4.653 | 6.281 | 5.370 |
| gain at code 0, each mismatch sample (dB) | 9.5 to 12.5 | schematic, coarse extracted |  | 11.79 | 10.30 |  |
| gain at code 31, each mismatch sample (dB) | 40.5 to 43.5 | schematic, coarse extracted |  | 43.16 | 41.09 |  |
| smallest step, mean - 3 sigma over mismatch (dB) | at least 0.7 | schematic, coarse extracted |  | 0.985 | 0.762 |  |
| largest step, mean + 3 sigma over mismatch (dB) | at most 1.3 | schematic, coarse extracted |  | 1.194 | 1.036 |  |
| comparator clock spread, average tap step (ns) | 0.59 to 0.63 | schematic, coarse extracted | 0.601 | 0.622 | 0.599 | 0.599 |
| comparator clock spread, least step over the average | at least 0.8 | schematic, coarse extracted | 0.954 | 0.962 | 0.954 | 0.954 |
| comparator clock spread, largest step over the average | at most 1.2 | schematic, coarse extracted | 1.102 | 1.070 | 1.098 | 1.100 |
| comparator clock spread, delay at tap 15 (ns) | at most 14.5 | schematic, coarse extracted | 10.16 | 10.63 | 10.32 | 10.06 |
| comparator clock spread, CLK falling to CLKD falling (ns) | at most 1.5 | schematic, coarse extracted | 0.220 | 0.304 | 0.283 | 0.174 |
| comparator clock spread, servo lock time (us) | at most 2 | schematic, coarse extracted | 0.635 | 0.928 | 1.514 | 0.342 |
| comparator clock spread, supply current (uA) | at most 80 | schematic, coarse extracted | 76.10 |  |  |  |
| phase margin of the coarse stage's V/R bias loop (deg) | at least 45 | schematic, coarse extracted | 68.30 | 64.30 | 76.84 | 60.51 |
| model's loop, locked error at acquire speed (dB) | at most 1 | model against schematic, coarse extracted | 0.545 | 0.567 | 0.761 | 0.752 |
| model's loop, locked error at track speed (dB) | at most 1 | model against schematic, coarse extracted | 0.545 | 0.567 | 0.507 | 0.752 |
| model's loop, error from the third window after 2 dB steps at acquire speed (dB) | at most 1 | model against schematic, coarse extracted | 0.767 | 0.754 | 1.011, unmet | 1.011, unmet |
| model's loop, error from the third window after 2 dB steps at track speed (dB) | at most 1 | model against schematic, coarse extracted | 0.767 | 0.754 | 0.785 | 0.765 |
| model's loop under an FM carrier, locked error at acquire speed (dB) | at most 1 | model against schematic, coarse extracted | 1.038, unmet |  |  |  |
| model's loop under an FM carrier, locked error at track speed (dB) | at most 1 | model against schematic, coarse extracted | 0.778 |  |  |  |
| coarse stage alone, largest 8 dB step error (dB) | at most 0.3 | extracted | 0.097 | 0.147 | 0.011 | 0.107 |

<!-- end of results -->

The noise figure is a `.noise` estimate with the clock stopped, because ngspice
has no periodic noise analysis. The closed loop runs the transistor chain with the loop logic in
Icarus through d_cosim, at acquire speed, with the chain's noise at its input (white samples sized
per corner so that OUT carries its `.noise` figure, seed 1). It locks from code 16, a +2 dB input
step then falls 16 samples before a window ends, and three and a half windows later a -2 dB step
takes the input back. The lock error is read over the window and a half before the first step, and each
settling error over the half window from three windows after its step; the settling rows take
the larger. On
acquire the band is one count either side of N (0.77 dB wide), narrower than a step, and one count
wider after a window in band, so that one window's count error does not move a held code. OUT's
common mode step at each code change is printed by the loop bench as `cm_step_mv`. Track speed
is checked on the loop logic in Icarus (against an ideal plant and the model's plant) and on the
model's loop, not on transistors. The comparator's clock is delayed by one of 16 taps that the
loop logic moves one step earlier every four samples, so that a carrier at 46.08 MHz, 9/4 of the
clock, is still sampled over the whole cycle. The step (about 0.61 ns) is locked to the clock by a
replica ramp and a charge pump inside the spread block (`doc/notes/spread.md`). The bench
loop_ratio runs the same closed loop at 46.08 MHz at tt in CI, and `make corners` runs it at the
other corners.

The loop logic's own bench (`make logic-bench`, about 90 s) runs it through cocotb against the
model's plant of the chain and comparator, with each corner's gains, trip point, noise and tap
delays from the model bench (`tests/cases/plant_corners.json`, written by `model/plant_corners.py`).
It checks lock, input steps at both speeds, SPEED changed in mid-window, reset in mid-run, the
MANUAL mode, saturation at codes 0 and 31, and N_A and BAND at the ends of the range that this
README first gave (N_A 15 to 255, BAND 0 to 63). It lists 31 misses with their causes in
`tests/cases/logic_misses.txt`. Nine of them are at those ends, which lie outside the bounds stated
under the loop logic's pins below; the others are single windows in which a code one step off the
nearest is held or taken, which the model's notes explain.

Every row of the specification is met at the four corners, the closed loop at the one input level
run at each corner, and so are the project's rows on transistors. On the model, the settling after
a 2 dB step at acquire speed misses by 0.011 dB at ss_hot and ff_cold on the study's grid, and by
more at levels and carrier phases between its points, where the count can stay in band for two or
more windows after the step. The lock under an FM carrier at acquire speed misses by 0.038 dB at
tt, a code one step past the nearest that a 64-sample count cannot tell apart (model notes). Both
stand in `signoff/pending` with four recorded attempts, beside the carrier map's single-code
misses (clock_ratio) and HD3 at two low-passive crossings (crossing_hd3). The datasheet is
`doc/datasheet.md`.

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice, xschem, Icarus Verilog,
Magic, KLayout, Yosys, OpenROAD, OpenROAD-flow-scripts under `$FLOW_HOME`, the sky130A kit under
`$PDK_ROOT` and the `signoff` command installed):

```
make typ      # netlists and draws the cells, sweeps codes 0 to 31 and runs the closed loop at typical
make test     # installs the pinned Python packages and runs the project's own tests
```

`PDK_ROOT` defaults to `/opt/pdk`, and make stops with a message if `$PDK_ROOT/sky130A` is missing.
If xschem gives no netlist, make prints its log. `make typ` runs nominal devices only. With the
netlists built, its closed loop took 22 minutes at tt in the last CI run (with the spread block, 8
runs sharing 8 cores) and 11.5 minutes alone before the spread, and a gain sweep at one corner under
1.5 minutes (one core each; `make typ` as a whole was not timed
since the coarse stage was drawn). At the end it
prints the gain at 46 MHz, the step and the -3 dB bandwidth of every code, then the code and OUT
amplitude of every loop window.

| folder | contents |
|---|---|
| `build/xschem/` | cell netlists and each cell's xschem log |
| `build/rtl/` | the compiled loop logic |
| `build/signoff/amistep.sim.BENCH/spec/BENCH/CORNER/` | one bench run: deck, ngspice log, records (`gain.txt`, `loop.txt`) and the post's figures |
| `build/signoff/amistep.sim.BENCH/spec/` | `table.md` and `values.csv`, the rows that the run judged |

`make datasheet` writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the sign-off runs
in `build/signoff/` (`make signoff` first). `make model` runs the model bench at tt and the loop studies on the model (acquisition,
settling, lock spread, alternation and the carrier's frequency) into `build/model/report.md`, in
about a minute. `make core` draws the coarse stage in Magic into `build/layout/`, and `make pex` writes the
netlist that the benches simulate into `build/pex/` (signoff's extraction with the parallel
fingers merged; every build does both). `make
crossings` runs the short benches at the crossings of process, temperature and passives that the
locked corners leave out, into `build/crossings/`. `make logic` runs the loop logic's reset test
in Icarus and takes the logic through the stock OpenROAD flow on sky130_fd_sc_hd (about 2.5
minutes on two cores), into `build/signoff/amistep.sim.reset/` and `build/signoff/amistep.sim.flow/`.
`make corners` repeats the gain sweep and the closed loop at the other corners, the loop at
46.08 MHz too, and `make mc` repeats the gain sweep, the comparator's offset and the closed loop at
tt (10 samples) under fixed-seed mismatch. `make signoff` runs the whole sign-off, as CI does, into
`build/signoff/amistep/` and `build/signoff/amistep_coarse/`, and `make results` then rewrites
the table above from them.

The project needs the `signoff` command, which judges every row of the specification at every
corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells and their symbols: coarse, medium and fine stages, buffer, comparator, bias, decoder, comparator clock spread |
| `layout/` | the coarse stage's Magic script, its picture script and the extraction's finger merger |
| `spice/` | `amistep_chain.spice`, the hand-written top |
| `rtl/` | `amistep_loop.sv`, the loop logic (Icarus through ngspice's d_cosim in the loop bench) |
| `flow/` | the loop logic's OpenROAD-flow-scripts configuration, its constraints and the script that runs it |
| `bench/` | ngspice decks for every row, the shared fixture, the measurement scripts, and the loop logic's cocotb bench |
| `model/` | the behavioural model: its block decks, the chain's gain per code, the comparator's decisions and the plant, the loop window by window, and the studies of make model |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code, the model and the plant, the loop logic's ideal-plant sweep and reset test in Icarus, listed misses, and the planted faults |
| `doc/` | the datasheet and its generator, design review, design notes and failures met while building, the layout picture, the results writer |

## Ports

The chain (`amistep_chain`) has these ports, in this order:

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | IF input near 46 MHz from a 200 ohm differential source, AC coupled inside |
| outp, outn | out | to the ADC's sampling network (1 pF per side); DC level 0.45 V (ss, cold) to 0.9 V (ff, cold) |
| refp, refn | in | V_REF = REFP - REFN (300 mV in the benches); common mode 0.85 to 1.2 V |
| clk | in | 20.48 MHz; the comparator decides on the rising edge delayed by the spread's tap (1.06 to 10.63 ns over the corners) |
| cmp | out | high when OUT+ - OUT- exceeded V_REF at the last decision, held for the cycle |
| iref | in | 10 uA bias current, sunk from vdd |
| c0 to c4 | in | gain code, c0 the least significant bit; gain is 11 + code dB |
| s0 to s3 | in | spread tap from the loop logic's spread[3:0], s0 the least significant bit; change only while CLK is low |

The REFP/REFN common mode biases the comparator's input pair. Outside 0.85 to 1.2 V the pair can
leave saturation at a corner, and with REFN at vss it is off, so CMP stays low and the loop runs the
code to 31.

The loop logic (`amistep_loop`) runs on CLK and takes CMP on the falling edge:

| port | direction | use |
|---|---|---|
| clk | in | 20.48 MHz |
| rst_n | in | active low, asserted asynchronously and released on the second rising CLK edge after it rises; the code resets to 16 |
| speed | in | 1 selects acquire (64 counted samples), 0 track (512); taken at each window's start |
| n_a[8:0] | in | N_A, the count that sets the amplitude on the track window (legal range below) |
| band[5:0] | in | BAND, half-width of the hold band in counts on the track window |
| cmp | in | from the comparator |
| manual | in | high: the baseband sets the code; synchronous to CLK |
| manual_code[4:0] | in | the baseband's code, taken on each rising CLK edge while MANUAL is high |
| code[4:0] | out | gain code, one step a window at most, saturating at 0 and 31; MANUAL_CODE while MANUAL is high |
| in_band | out | the last window's count was in the band, whether or not the code could move; low from reset until the first window ends, and while MANUAL is high |
| spread[3:0] | out | tap of the comparator clock's delay, set on the falling edge for the next rising edge, 15 from reset (counted sample n of a window takes tap 15 - (((n >> 2) + (n >> 6)) mod 16)) |

A window is 65 clocks on acquire and 513 on track. Its first slot holds the decision made at the
edge where the last window ended, on the old code, and is not counted. At a window's end the count
of the other 64 or 512 samples is compared with N and B. N and B are N_A and BAND on track, and
round(N_A / 8) and max(1, BAND >> 3) on acquire. A count above N + B steps the code down, one below
N - B steps it up. On acquire, a window that follows one in band (IN_BAND high) takes B + 1.

While MANUAL is high the code follows MANUAL_CODE on every rising edge, no window runs and IN_BAND
is low. When MANUAL falls the loop starts a fresh window from the baseband's last code, so its first
step comes at the end of that whole window. MANUAL during reset has no effect until the release.

The locked output amplitude is V_M = V_REF / cos(pi N / W), which is 405 mV differential peak for
V_REF = 300 mV and N_A = 120. The settings must keep these bounds:

- N above B at both speeds, because with N at or below B a dead carrier (a count of 0) reads in
  band.
- N + B below W / 2 at both speeds, since no carrier lifts the count to W / 2 and the code could
  never step down: N_A + BAND below 256, and (N_A + 4) >> 3 + max(1, BAND >> 3) below 32.
- On track, a band between 1.3 dB (the largest step, so that a code holds) and 1.6 dB wide. The
  model holds the code within 1 dB up to 1.6 dB with the chain's noise and the comparator's
  offset, and not at 2 dB. The count moves by s = (W / pi) cot(pi N / W) / 8.69 counts per dB,
  20.7 at N_A = 120, so BAND lies between 0.65 s and 0.8 s: 14 to 16 at N_A = 120, and N_A from
  117 to 133 at BAND = 14.

The rows are held at N_A = 120 and BAND = 14. On acquire B = 1 gives 0.77 dB, narrower than a
step, so the code can alternate between two neighbours that are both within 1 dB of the
setpoint. The model's notes give the lock error and the alternation at the ends of these ranges.
