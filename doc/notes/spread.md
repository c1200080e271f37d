# Comparator clock spread

The comparator's clock passes through amistep_spread, which delays CLK's rising edge by one of 16
taps. A 40 uA copy of the bias current charges a ramp node from CLK rising, and a detector fires
when the ramp crosses its threshold, so the delay is C V / I. The node carries a fixed capacitor
and a bank of 15 equal MIM units, switched in binary groups by s0 to s3. While CLK is low the ramp
is held at vss, and the loop logic changes the select only then, so a select change never
glitches CLKD. CLKD falls within 0.4 ns of CLK falling.

The loop logic sets the tap from the window's slot on the falling edge, so that the sampling
instant moves one tap (0.61 ns) earlier every four counted samples. The carrier's phase then
advances about 0.007 cycle a sample less than the clock alone gives. At 46.08 MHz (9/4 of the
clock) a window's decisions land on 64 phases in place of four.

## Results

From `signoff sim signoff/amistep.toml spread --samples 0` at the four corners (schematic, loaded
by the comparator):

| corner | tap 0 (ns) | tap 15 (ns) | average step (ns) | least / largest step over average | CLK falling to CLKD falling (ns) | supply (uA) |
|---|---|---|---|---|---|---|
| tt | 1.64 | 10.85 | 0.614 | 0.996 / 1.007 | 0.29 | 43.8 |
| ss_cold | 2.04 | 12.79 | 0.717 | 0.965 / 1.071 | 0.40 | 40.9 |
| ss_hot | 1.92 | 12.54 | 0.708 | 0.994 / 1.015 | 0.38 | 43.3 |
| ff_cold | 1.45 | 9.75 | 0.553 | 0.999 / 1.003 | 0.23 | 45.2 |

The step follows C V / I with the fixed bias current, so it moves with the supply and the
capacitor corner, 0.55 to 0.72 ns. The latest decision (tap 15, 12.8 ns, plus the comparator's
1.2 ns) comes well before the falling edge that captures CMP.

On transistors at tt with the coarse stage extracted, the closed loop at 46.08 MHz locked 0.22 dB
off and settled within 0.27 dB (bench loop_ratio). The same bench before the spread was built
locked 1.22 dB off. The loop at 46 MHz gave 0.22 and 0.27 dB, the figures it gave without the
spread.

## Patterns tried

`make model` writes `build/model/spread_study.md`, which holds every pattern on a plant of exact
1 dB steps without noise, from 45.9 to 46.1 MHz:

- A pseudo-random tap over one carrier period turns the count into a binomial draw, about 3.4
  counts rms on a 64-sample window (1.3 dB), and misses at every frequency.
- Bit-reversed taps over a quarter period mend 46.08 MHz but break the even spread that the
  clock gives at 46 MHz (14 of 21 frequencies past 1 dB).
- A down ramp of 16 taps held four samples each holds every frequency within 1 dB at 0.61 ns a
  step. With 8, 32 or 64 taps, or other steps from 0.35 to 1.04 ns, a few frequencies reach
  1.5 dB, against 9 frequencies and up to 8 dB without the spread.

## Failures met

- **Spread left on the old RTL.** A first run of the 46.08 MHz bench used a loop netlist compiled
  before the spread output existed, because a copied build folder kept the newer time stamp. The
  logic is now rebuilt from source before such a run.
