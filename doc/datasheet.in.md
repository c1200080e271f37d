# amistep datasheet

amistep is a 32-code IF gain chain for SKY130 with its own amplitude-locking loop. It sits ahead of
the IF ADC of an automotive FM tuner and holds a carrier near 46 MHz at a programmable amplitude.
The gain steps by 1 dB from 11 to 42 dB. It runs from 1.62 to 1.98 V and from -40 to 125 C.

Every figure on this sheet names where it comes from. The electrical characteristics and the first
three plots come from @RUN@: transistors, with the coarse stage simulated as extracted from its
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
figure in this section comes from the model, as run in the @RUN@.

@BANDS@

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

@CHARACTERISTICS@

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

![Gain against code at the four corners](@PLOT1@)

![Frequency response at codes 0, 16 and 31](@PLOT2@)

![Closed-loop acquisition on transistors](@PLOT3@)

![Model lock error against input level](@PLOT4@)

![Coarse stage layout](coarse_layout.png)

The plots are drawn by `doc/datasheet.py` from the same run (`make datasheet`). The layout picture
is drawn by `layout/png.py` from the GDS of `make core`.
