<!-- written by doc/datasheet.py from doc/datasheet.in.md and clean-clone CI run of 2026-12-24 on commit e5b91e9 (26.4 minutes on 8 cores); do not edit -->

# amistep datasheet

amistep is a 32-code IF gain chain for SKY130 with its own amplitude-locking loop. It sits ahead of
the IF ADC of an automotive FM tuner and holds a carrier near 46 MHz at a programmable amplitude.
The gain steps by 1 dB from 11 to 42 dB. It runs from 1.62 to 1.98 V and from -40 to 125 C.

Every figure on this sheet names where it comes from. The electrical characteristics and the first
three plots come from clean-clone CI run of 2026-12-24 on commit e5b91e9 (26.4 minutes on 8 cores): transistors, with the coarse stage simulated as extracted from its
layout and the other blocks as schematics with estimated wire loads. The lock error plot comes
from the model, with its parameters from the model bench of the same run at tt.

## Block diagram

```
            +--------+   +--------+   +--------+   +--------+
 IN+/IN- -->| coarse |-->| medium |-->|  fine  |-->| buffer |--+--> OUT+/OUT- (ADC, 1 pF each)
 200 ohm    | 0..24  |   | 3..9   |   | 8..9   |   |  SF    |  |
            +---^----+   +---^----+   +---^----+   +--------+  v
                | t1..t3     | m1..m3     | f1             +------------+ REFP/REFN (V_REF)
            +---+------------+------------+---+            | comparator |<-- CLK 20.48 MHz
            |  decode (code[4:0] to selects)  |            +-----+------+
            +---------------^-----------------+                  | CMP
                            | code[4:0]          +---------------v--------+
                            +--------------------|  loop (SystemVerilog)  |<-- SPEED, N_A, BAND
                                                 +------------------------+
        bias: IREF (10 uA) -> mirrors -> every block
```

The loop counts the comparator's high samples over 64 (acquire) or 512 (track) clocks and steps the
code by one a window until the count sits in a band around N_A. The locked output amplitude is
V_REF / cos(pi N / W), 405 mV differential peak for V_REF = 300 mV and N_A = 120.

## Pins

| pin | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | IF input near 46 MHz from a 200 ohm differential source, AC coupled inside |
| outp, outn | out | to the ADC's sampling network, 1 pF per side |
| refp, refn | in | V_REF = REFP - REFN, 300 mV; common mode 0.85 to 1.2 V |
| clk | in | 20.48 MHz |
| iref | in | 10 uA bias current, sunk from vdd |
| rst_n | in | loop reset, active low, released on the clock |
| speed | in | 1 acquire (64-sample windows), 0 track (512) |
| n_a[8:0] | in | count that sets the locked amplitude |
| band[5:0] | in | half width of the hold band on track, in counts |
| manual | in | high: the baseband sets the code (synchronous to clk) |
| manual_code[4:0] | in | the baseband's code while MANUAL is high |
| code[4:0] | out | gain code, 11 + code dB |
| in_band | out | the last window's count was in the band; low while MANUAL is high |

Legal N_A and BAND keep N above B and N + B below W / 2 at both speeds (N and B are N_A and BAND
on track, (N_A + 4) >> 3 and max(1, BAND >> 3) on acquire), and the track band between 1.3 and
1.6 dB wide. At N_A = 120 BAND runs from 14 to 16, and at BAND = 14 N_A runs from 117 to 133.

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply | 1.62 | 1.8 | 1.98 | V |
| temperature | -40 | 27 | 125 | C |
| clock | | 20.48 | | MHz |
| carrier | | 46 | | MHz |
| bias current IREF | | 10 | | uA |
| V_REF | | 300 | | mV |
| REFP/REFN common mode | 0.85 | | 1.2 | V |

The comparator's clock is delayed by one of 16 taps, 0.600 to 0.622 ns apart at the four corners
with the step locked to the clock. The loop logic moves it one tap earlier every four samples, so
that a carrier near 9/4 of the clock (46.08 MHz) is still sampled over its whole cycle, and starts
the ramp one tap later in each 64-sample block of a track window. The closed loop at 46.08 MHz is
run on transistors at tt in CI (characteristics below).

## Carrier band

A tuner's carrier moves with tuning error and FM deviation. The model bench maps the lock error
and the settling error after +2 and -2 dB steps at each speed from 45.8 to 46.2 MHz in 20 kHz
steps, with the chain's gains, trip point and noise at each corner, input levels from code 10 to
20. The band is the run of map frequencies about 46 MHz where both stay within 1 dB. The FM rows
take a carrier with 75 kHz deviation at 1, 3 and 15 kHz, centred from 45.9 to 46.1 MHz. Every
figure in this section comes from the model, as run in the clean-clone CI run of 2026-12-24 on commit e5b91e9 (26.4 minutes on 8 cores).

| speed | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| acquire | 45.98 to 46.02 MHz | 46.00 to 46.02 MHz | none | none |
| track | 45.94 to 46.06 MHz | 45.98 to 46.06 MHz | 45.98 to 46.00 MHz | 45.94 to 46.00 MHz |
| FM carrier, worst lock error at acquire speed (dB) | 1.04 | not run | not run | not run |
| FM carrier, worst lock error at track speed (dB) | 0.78 | not run | not run | not run |

Track speed holds 1 dB over a band about 46 MHz and under the FM carrier. Acquire speed holds a
narrower band or none: a 64-sample count carries up to about 2.5 counts of error from where the
samples fall on the carrier's cycle, and at some levels and carrier phases the count stays in
band for two or more windows after a 2 dB step, so the code is still on its old code at the third
window, or a code one step past the nearest is held for a window as an FM carrier sweeps.
The loop should therefore be moved to track speed once acquired. Outside the bands the misses are
a code one step off, and near 46.2 MHz the ramp's blind clock ratio gives settling errors up to
2.5 dB.

## Electrical characteristics

Over the four corners of the specification: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 125 C) and ff_cold (1.98 V, -40 C), with the resistor and capacitor corners that go with
them. Typical is tt. A mismatch row gives its worst sample, or the mean less or plus three sigma.

| parameter | min | typ | max | unit | limit | netlist |
|---|---|---|---|---|---|---|
| smallest step at 46 MHz | 0.955 | 0.981 | 0.995 | dB | at least 0.7 | schematic, coarse extracted |
| largest step at 46 MHz | 1.015 | 1.089 | 1.132 | dB | at most 1.3 | schematic, coarse extracted |
| smallest step, each mismatch sample | 0.923 | 0.990 | 0.990 | dB | at least 0.7 | schematic, coarse extracted |
| largest step, each mismatch sample | 1.036 | 1.089 | 1.104 | dB | at most 1.3 | schematic, coarse extracted |
| largest step error (dB), stretch | 0.045 | 0.089 | 0.132 | dB | at most 0.2, stretch | schematic, coarse extracted |
| gain at code 0 | 10.70 | 11.53 | 11.81 | dB | 9.5 to 12.5 | schematic, coarse extracted |
| gain at code 31 | 41.78 | 42.67 | 42.94 | dB | 40.5 to 43.5 | schematic, coarse extracted |
| lowest -3 dB bandwidth over the codes | 113 | 156 | 191 | MHz | at least 60 | schematic, coarse extracted |
| lowest -3 dB bandwidth, stretch | 113 | 156 | 191 | MHz | at least 80, stretch | schematic, coarse extracted |
| HD3 at code 0, 400 mV diff peak out | -47.41 | -43.65 | -40.90 | dBc | at most -35 | schematic, coarse extracted |
| HD3 at code 31, 400 mV diff peak out | -51.83 | -47.23 | -45.51 | dBc | at most -35 | schematic, coarse extracted |
| input noise at 46 MHz, code 31 | 5.330 | 6.474 | 8.369 | nV/rtHz | at most 9 | schematic, coarse extracted |
| comparator offset sigma | 1.970 | 1.970 | 2.108 | mV | at most 4 | schematic, coarse extracted |
| closed loop, locked error at tt | 0.162 | 0.162 | 0.162 | dB | at most 1 | schematic, coarse extracted |
| closed loop, locked error | 0.047 | 0.162 | 0.793 | dB | at most 1 | schematic, coarse extracted |
| closed loop, error from the third window after +2 and -2 dB steps | 0.102 | 0.955 | 0.955 | dB | at most 1 | schematic, coarse extracted |
| supply current | 2.928 | 2.928 | 2.928 | mA | at most 3.2 | schematic, coarse extracted |
| start-up from a supply ramp | 2.106 | 2.367 | 2.835 | us | at most 3 | schematic, coarse extracted |
| least phase margin of the boost loops | 51.06 | 52.65 | 52.98 | deg | at least 45 | schematic, coarse extracted |
| model against transistors, largest gain difference over the codes | 0.001 | 0.001 | 0.004 | dB | at most 0.25 | model against schematic, coarse extracted |
| loop logic's bench, failed checks | 0.000 | 0.000 | 0.000 |  | at most 0 | RTL against the model's plant |
| loop logic's bench, tests run | 19.00 | 19.00 | 19.00 |  | at least 5 | RTL against the model's plant |
| loop logic, outputs unknown after reset | 0.000 | 0.000 | 0.000 |  | at most 0 | RTL in Icarus |
| loop logic routed, detailed-route violations | 0.000 | 0.000 | 0.000 |  | at most 0 | routed logic |
| loop logic routed, antenna violations | 0.000 | 0.000 | 0.000 |  | at most 0 | routed logic |
| loop logic, worst setup slack at the slow corner | 7.149 | 7.149 | 7.149 | ns | at least 0 | routed logic |
| loop logic, worst hold slack at the slow corner | 0.420 | 0.420 | 0.420 | ns | at least 0 | routed logic |
| loop logic, worst setup slack at the fast corner | 8.252 | 8.252 | 8.252 | ns | at least 0 | routed logic |
| loop logic, worst hold slack at the fast corner | 0.093 | 0.093 | 0.093 | ns | at least 0 | routed logic |
| closed loop at 46.08 MHz, locked error | 0.152 | 0.152 | 0.152 | dB | at most 1 | schematic, coarse extracted |
| closed loop at 46.08 MHz, error from the third window after +2 and -2 dB steps | 0.236 | 0.236 | 0.236 | dB | at most 1 | schematic, coarse extracted |
| comparator trip error at REFP/REFN 0.85 and 1.2 V | 3.882 | 4.630 | 6.281 | mV | -10 to 10 | schematic, coarse extracted |
| gain at code 0, each mismatch sample | 10.30 |  | 11.79 | dB | 9.5 to 12.5 | schematic, coarse extracted |
| gain at code 31, each mismatch sample | 41.09 |  | 43.16 | dB | 40.5 to 43.5 | schematic, coarse extracted |
| smallest step, mean - 3 sigma over mismatch | 0.762 |  | 1.084 | dB | at least 0.7 | schematic, coarse extracted |
| largest step, mean + 3 sigma over mismatch | 0.996 |  | 1.194 | dB | at most 1.3 | schematic, coarse extracted |
| comparator clock spread, average tap step | 0.599 | 0.601 | 0.622 | ns | 0.59 to 0.63 | schematic, coarse extracted |
| comparator clock spread, least step over the average | 0.954 | 0.954 | 0.962 | ratio | at least 0.8 | schematic, coarse extracted |
| comparator clock spread, largest step over the average | 1.070 | 1.102 | 1.102 | ratio | at most 1.2 | schematic, coarse extracted |
| comparator clock spread, delay at tap 15 | 10.06 | 10.16 | 10.63 | ns | at most 14.5 | schematic, coarse extracted |
| comparator clock spread, CLK falling to CLKD falling | 0.174 | 0.220 | 0.304 | ns | at most 1.5 | schematic, coarse extracted |
| comparator clock spread, servo lock time | 0.342 | 0.635 | 1.514 | us | at most 2 | schematic, coarse extracted |
| comparator clock spread, supply current | 76.10 | 76.10 | 76.10 | uA | at most 80 | schematic, coarse extracted |
| phase margin of the coarse stage's V/R bias loop | 60.51 | 68.30 | 76.84 | deg | at least 45 | schematic, coarse extracted |
| model's loop, locked error at acquire speed | 0.545 | 0.545 | 0.761 | dB | at most 1 | model against schematic, coarse extracted |
| model's loop, locked error at track speed | 0.507 | 0.545 | 0.752 | dB | at most 1 | model against schematic, coarse extracted |
| model's loop, error from the third window after 2 dB steps at acquire speed | 0.754 | 0.767 | 1.011 | dB | at most 1 | model against schematic, coarse extracted |
| model's loop, error from the third window after 2 dB steps at track speed | 0.754 | 0.767 | 0.785 | dB | at most 1 | model against schematic, coarse extracted |
| model's loop under an FM carrier, locked error at acquire speed | 1.038 | 1.038 | 1.038 | dB | at most 1 | model against schematic, coarse extracted |
| model's loop under an FM carrier, locked error at track speed | 0.778 | 0.778 | 0.778 | dB | at most 1 | model against schematic, coarse extracted |
| coarse stage alone, largest 8 dB step error | 0.011 | 0.097 | 0.147 | dB | at most 0.3 | extracted |

Every row of the specification is met at the four corners, the closed loop at the one input level
run at each corner. Input noise met its limit on the fourth attempt (coarse stage notes). On the
model, the settling after 2 dB steps at acquire speed misses by 0.011 dB at ss_hot and ff_cold on
the study's grid, and by more at levels and carrier phases between its points, where the count
stays in band for two or more windows after a 2 dB step, so the code is still on its old code at
the third window. The lock under an FM carrier at acquire speed (tt) misses by a code one step past
the nearest, held for a window. The carrier band section gives both, and they stand as pending
with four recorded attempts.

HD3 at code 0 misses its -35 dBc limit at two crossings that these corners leave out: -33.8 dBc at
ff, 1.62 V, 125 C and -32.5 dBc at ss, 125 C with low passives (make crossings, schematic with the
coarse stage extracted, crossing notes). It stands in signoff/pending.

## Plots

![Gain against code at the four corners](datasheet/gain_code.png)

![Frequency response at codes 0, 16 and 31](datasheet/frequency_response.png)

![Closed-loop acquisition on transistors](datasheet/acquisition.png)

![Model lock error against input level](datasheet/model_lock_error.png)

![Coarse stage layout](coarse_layout.png)

The plots are drawn by `doc/datasheet.py` from the same run (`make datasheet`). The layout picture
is drawn by `layout/png.py` from the GDS of `make core`.
