# Coarse stage design notes

The coarse stage is a flipped voltage follower per side with two cascodes added to the plan's
circuit. M1 (input, body on S) carries I1 = 200 uA from a pfet source into X, and X drives M2 and
M4 (k = 1). An input cascode sits between M1 and X, and a cascode on M2 shares its gate (vcas) with
the output cascode, so M2 and M4 see the same drain voltage. The degeneration r is four branches of
one res_high_po unit (W 1.41 um, L 2.321 um, 812 ohm) with an nfet switch at each branch middle,
and C1 sits across each half branch. The failures below are the ones we hit on the way, in the order
we met them.

## Gain accuracy

- **Miller load on the input.** In the plain follower, X swings up to four times the input at
  code 24 in antiphase, so the overlap capacitance of a 300 um M1 loaded the gate with about 0.4 pF.
  Against the 1.4 pF coupling capacitor this lost 2.1 dB at code 24 and far less at code 0. We added
  the input cascode, which holds the M1 drain (Y) still.
- **M1 at minimum length.** At L = 0.15 um the intrinsic gain of M1 is about 11, so S followed the
  gate by 0.9 and the loss moved with the corner. M1 is now L = 0.25 um (gm/gds about 40).
- **gds of M2.** S carries the full input swing, and with M4's drain held only at the DC level of S
  the M2 current through its own gds was not copied to the output. At code 0 (2/r = 0.25 mS) this
  added 22 % of output current, and step 0 to 8 came out about 1.2 dB short. The cascode on M2, biased
  from the same replica as the output cascode, fixed it.
- **M2 and M4 at the edge of saturation.** A first bias put the M2 drain 45 mV below the M4 drain
  with M2 at its saturation edge, and the gm mismatch cost about 1.2 dB at code 0. The drains now sit at
  0.30 V (tt) with both cascodes at L = 0.3 um.

## Headroom

- **Stack under X.** X = V_GS2 must hold M2, its cascode, M1 and the input cascode. With M2 at
  W = 8 um the gate of the input cascode (vcg) sat 0.27 V below vdd at ss_cold, where its 10 uA
  pfet source needs 0.25 V, so that pfet was 17 mV from triode. We widened M2 to 12 um at L = 0.5 um, fed vcg from a separate
  low-overdrive pfet (Vdsat 0.13 V) and put the input cascode's body on its own source.
- **Input cascode body on S.** Tying that body to S placed the X-to-S junction across the loop and
  gave a parasitic zero at code 0 with 5 dB of peaking. The body now goes to Y.
- **Resistor-set levels at ss_hot.** S, Y and the M2 drains are set by 10 uA into res_high_po, so
  they rise about 14 % at the high resistor corner while X does not. At ss_hot this left the input
  cascode 13 mV from triode and step 16 to 24 came out at 7.87 dB. We lowered S by 28 mV and Y - S
  by 40 mV (tt), which leaves every conducting device at least 68 mV above Vdsat at all four
  corners and brings the ss_hot steps to within 0.04 dB of 8 dB.
- **Long pfets for noise.** Moving the I1 sources and their reference to L = 2 um lowered the input
  noise by 5 %, but the reference diode then needed a source-gate voltage near 1.5 V at ss and its
  nfet pull-down fell into triode, so I1 dropped to 143 uA. We kept L = 1 um.

## Current and gm1

gm1 of 4 mS cannot be reached at 150 uA in this kit, since gm/Id of nfet_01v8 tops out near 23 even
at W = 640 um. We raised I1 to 200 uA (187 uA as mirrored, gm1 = 4.1 mS at tt) and kept r, so the
output DC sits at vdd - 0.92 V instead of vdd - 0.6 V. The stage draws 0.80 mA at tt.

RL had to grow by 15 % (4.87 kohm, 4.59 kohm with the 80 kohm load) to make up the 1.2 dB lost at
the gate and at S. With the first unit this left r at code 24 at 487 ohm including its switch, under the
500 ohm floor, so the unit was lengthened to 812 ohm and the branches retuned. r at code 24 is now
494 ohm of resistor plus 10 ohm of switch.

## Stability

- **Low phase margin at code 0.** With no capacitance at X the loop crossed near 600 MHz at code 0
  with 15 degrees of margin, set by the S pole (Cgs of a long M1 to a low-impedance gate). A shorter
  M1 and 0.32 pF at X give 52 to 64 degrees at every setting and corner. 0.1 pF of that
  capacitance is switched off at code 24, because the loop gain at 46 MHz sets Z_S there.
- **The X step overstates the ringing.** A 2 mV input step makes X overshoot 21 to 67 %, most at
  ss_cold, because the C1 zero and the charging current of the S node pass through M2. Read with
  the second-order relation this suggests 15 to 47 degrees, while the broken-loop gain gives 52 to
  64 degrees. The log decrement between the first overshoot and the following undershoot at X
  agrees with the loop gain (51 to 72 degrees), so the stab bench should take its damping from
  that decrement or from a broken loop.

## Bandwidth and the C1 zero

- **Output pole below the zero.** With a 2.85 um unit and ten parallel units next to the output, the
  load pole sat at 197 MHz while C1 put the zero at 400 MHz. The unit is now 1.41 um wide, parallel
  groups sit at the middle of each branch, and the load pole is 275 MHz (C_out 126 fF). C1 gives
  the same 0.59 ns on branches 1 to 3 (0.60 ns with the switch), a zero 4 % below the load pole.
  Branch 0 needs no C1, since the parasitics at S already place its zero.

## Schematic

- **Coincident labels.** Two pin labels placed on one point joined an RL unit to the output, and
  code 0 came out 1.7 dB low. Every label point in the schematic is now unique, which we check
  before netlisting.

## Open

- Input noise at code 24 is 8.9 nV/rtHz at tt and 11.1 nV/rtHz at ss_hot, against about
  6 nV/rtHz aimed for, so the chain limit fails at ss_hot on this stage alone. At tt, M1 gives
  33 %, the I1 sources 21 % and M2 with M4 24 %. The channel noise factor of nfet_01v8 is about 1.6
  here, Cgs of M1 against Cc lifts the M1 term by about 1.8, and current injected at X is referred
  to the input through r/2 + 1/gm1 rather than 1/gm1. A trial at 300 uA per side with every
  ratio resistor scaled by 2/3 (1.18 mA for the stage) gave 7.8 and 9.7 nV/rtHz, so the limit
  needs a decision on the topology or the power budget rather than more sizing.
- Mismatch moves the steps far more than the corners do. Ten tt_mm samples (seeds 11 to 15 and 21
  to 25) gave a step sigma of 0.07 to 0.09 dB, against 0.013 dB for a 3-sigma share of 0.04 dB.
  The 1.41 um unit is small for matching (the head alone varies 5.3 % per unit). With resistor
  mismatch switched off, two samples still moved code 0 by -0.09 dB and code 24 by -0.07 and
  +0.03 dB, so transistor mismatch contributes as well. A trial with 2.85 um units and L = 0.5 um cascodes on M2 and M4 halved the spread of code 0
  and code 24, but in six samples not clearly that of the steps, and it raised the code 0 peaking
  to 2.4 dB. It was not adopted.

## What was run

Every figure in these notes comes from block benches run on the schematic netlist while designing,
outside CI, with the stage driven from 100 ohm per side and loaded by a coupling capacitor, 80 kohm
and 50 fF per side. The ss and ff corners include the resistor and capacitor corners. Mismatch was
run at tt only (ten samples). The chain figures are those of the README, from the sign-off run.
