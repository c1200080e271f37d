# Comparator clock spread

The comparator's clock passes through amistep_spread, which delays CLK's rising edge by one of 16
taps, 0.61 ns apart. A current charges a ramp node from CLK rising, and a detector fires when the
ramp crosses its threshold, so the delay is C V / I. The node carries a bank of 15 equal MIM units,
switched in binary groups by s0 to s3. While CLK is low the ramp is held at vss, and the loop logic
changes the select only then, so a select change never glitches CLKD. CLKD falls with CLK.

The loop logic sets the tap from the window's slot on the falling edge, so that the sampling
instant moves one tap earlier every four counted samples. The loop's model shows that the pattern
helps only at a set step, so the step is now locked to the clock and must stay within 0.59 to
0.63 ns at every corner.

## Design

The drawn schematic is `xschem/amistep_spread.sch`; its comments give each device's reason.

**Replica and servo.** A replica ramp, built from the same source (4 units of 4/2 pfet), reset
switch, 3.44 um MIM units with their own 1/0.15 switches, and detector as the main ramp, holds 19
units always on. It is released and reset with the main ramp. A charge pump drives the hold node vc
up (2.5 uA) while the replica runs and has not fired, and down (2.5 uA) once it has fired, both only
inside the ramps' window (rst low). The loop therefore settles where the replica fires half way
through CLK's high phase, 12.2 ns after its release. vc sets the ramp current, so one unit takes
12.2 ns / (19 + the node's parasitics in units) = 0.61 ns: the threshold, the current and the MIM
corner drop out. The main ramp's tap k is then k units of the same current and capacitor.

**Current control.** pg is a pfet diode (4/2) that carries a fixed 2.5 uA from ibias (M2) plus the
current of the servo transconductor M3 (nfet 8/1, 12 kohm res_high_po source), whose gate is vc. The
fixed part keeps the ramps running at vc = 0, so the servo never starts from a dead ramp. M3 is wide
because pg sits at 0.2 V at ss, 1.62 V, -40 C (a pfet |Vt| of 1.15 V there). The clamp M26 keeps vc
below where M3 leaves saturation, which bounds how far vc can start above its lock point.

**Sampled source gates.** Each ramp source has its own gate node (pgm, pgr) that an nfet switch
connects to pg only while CLK is low (h). While the ramps run, the gates float on their own gate
capacitance, so a ramp's swing reaches neither the other ramp nor pg, and each source's current
follows the same law of its ramp voltage for every tap and the replica. With one shared pg node the
main ramp's swing moved the replica's current by several %, so the lock depended on the tap.

**Detector.** An nfet (2/0.15) with a 5 uA pfet load trips as the ramp passes its Vgs, 0.6 to
0.75 V, well inside the sources' saturation at 1.62 V; an inverter (0.42/0.15 pair) sharpens it.
A CMOS inverter detector, as before, sits in subthreshold at ss, 1.62 V, -40 C, where its trip
voltage moved with the ramp's slope; it also took a large crossbar current. The load has its own
diode (M31/M32) with a 50 fF hold cap, apart from the pump's diode.

**Pump.** The up current (M35) and the copy that sets the down current (M36, through the
always-on M37 into the diode M38, mirrored by M39) come from one pfet diode, so up and down agree
within 1% over the corners. Each current is steered either into vc or into vdump, a diode (M45, a
copy of M3) that sits near vc, so the sources' drains hardly move when the pump switches. A plain
switched pump put up to 4 fC per cycle on the hold node from the sources' drain capacitance and
shifted the lock by 10 to 20%, differently at each corner.

**Clock edges.** rst (five stages from CLK) releases and resets the replica and frames the pump's
window; rstm, a twin chain, does the same for the main ramp alone. All five stages are short
channel, so the window is CLK's high time within tens of ps at every corner. h falls at stage three,
before the release, and rises three slow stages after rst, once the ramps are reset, so the floating
gates return to their own charge before they are reconnected.

**Loop gain.** vc is one 0.74 pF MIM (19 x 19 um). With 2.5 uA a side, the measured correction is
0.18 of the error a cycle at ss_hot, 0.21 at ss_cold, 0.27 at tt and 0.35 to 0.44 at ff_cold near
lock (from vc sampled each cycle in the final run below). The servo settles without ringing: its
overshoot is 0.2 mV or less. The sampled gates add a lag of part of a cycle, which the correction figures above include.

**Supply.** 76 uA at tt: the two ramp sources run whenever their ramps are below the top, the
reset switches take their current while CLK is low, and pg, the pump, the dump and the detector
loads take about 20 uA by their design currents (not measured apart).

**Floorplan thought.** The 15 bank units and the 19 replica units in one interleaved array with
dummies round it, the main and replica sources as one common-centroid group of 8 units beside pg's
diode, and the hold capacitor (19 x 19 um) under the pump.

## Results

From `signoff sim signoff/amistep.toml spread --corner tt,ss_cold,ss_hot,ff_cold --samples 0` on
this commit's cells (schematic, loaded by the comparator). The bench starts the clock from the
operating point, alternates the select 0 and 15 for 50 cycles while the servo locks, then counts 0
to 15. Lock is the time from the first clock edge until the average step stays within 2% of the
count's value, and vc is the hold node at lock.

| corner | average step (ns) | least / largest step over average | tap 0 (ns) | tap 15 (ns) | CLK falling to CLKD falling (ns) | lock (us) | vc (V) | supply (uA) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.601 | 0.956 / 1.102 | 1.15 | 10.16 | 0.22 | 0.63 | 0.697 | 76.1 |
| ss_cold | 0.622 | 0.962 / 1.069 | 1.29 | 10.63 | 0.30 | 0.93 | 0.827 | 89.3 |
| ss_hot | 0.600 | 0.954 / 1.098 | 1.33 | 10.32 | 0.28 | 1.51 | 0.698 | 81.0 |
| ff_cold | 0.600 | 0.958 / 1.097 | 1.06 | 10.06 | 0.17 | 0.34 | 0.687 | 69.8 |

The step moves by 3.7% over the corners, against 30% (0.553 to 0.717 ns) with the fixed current
before the servo. ss_cold sits highest, and the servo's residue there was not traced. No glitch
appears on CLKD at any corner. At ss_cold and ss_hot the operating point leaves vc low, so CLKD
misses its pulse at select 15 in the first 2 and 6 cycles while the servo pulls the current up.
After lock no pulse is missed.

The block was first drawn with 14 replica units for a 0.8 ns step, which gave 0.790 to 0.796 ns at
the four corners in the same bench. At the crossings ff_hot_low_1v62 and ss_cold_low that version
gave 0.778 and 0.7755 ns (`signoff sim bench/crossings_chain.toml spread`), because the ramp node's
junction and gate capacitance does not follow the MIM corner. The crossings were not run again with
19 units. 18 units gave 0.629 to 0.644 ns.

Not run yet: mismatch samples (the replica against the main source and the pump's mirrors set the
spread over samples).

## Patterns and steps tried

`make model` writes `build/model/spread_study.md`, which holds every pattern on a plant of exact
1 dB steps without noise, from 45.8 to 46.2 MHz in 10 kHz steps (`model/spread_study.py`):

- A pseudo-random tap every sample over one carrier period makes the count a random draw and
  misses at every frequency (5.5 dB worst).
- Bit-reversed taps over a quarter period mend 46.08 MHz but break the even spread that the clock
  gives at 46 MHz (14 of 21 frequencies from 45.9 to 46.1 MHz past 1 dB).
- Up ramps, saws and triangles of the same 16 taps miss at 4 to 21 of those 21 frequencies.
- A down ramp of 16 taps held four samples each is best. A steady ramp shifts the clock ratio that
  the samples see, so it moves the blind ratio rather than removing it (to about 46.22 MHz at
  0.61 ns). At 0.61 ns no frequency from 45.9 to 46.1 MHz passes 1 dB on this grid, and from 45.8
  to 46.2 MHz 6 of 41 do (2 dB worst, near 46.2 MHz). At 0.55 to 0.59 ns and 0.63 to 0.76 ns one to
  three frequencies from 45.9 to 46.1 MHz reach 1.5 dB.

On a 5 kHz grid (a scratch run of the same study) 0.61 ns also leaves 3 of 41 frequencies from 45.9
to 46.1 MHz at 1.5 dB, so no step holds the whole band. Every such miss is one code past the
nearest, where a count error of one or two counts meets the acquire repeat rule.

At 46 MHz the down ramp also costs accuracy, because the clock alone already spreads a window's 64
samples evenly. A step of 0.68 ns shifts the ratio that the samples see by half a quarter cycle a
window, which puts a 46 MHz window's samples back on 64 even phases (the model gives 0.5 dB at
46 MHz there against 1.0 at 0.61 ns). In the cocotb bench the nominal taps at 0.68 ns gave no
failure, at 0.665 ns five and at the tt figures of this block (0.601 ns) seven, now listed misses.
That is how sharply the loop's acquire rule reads the count, so the step was left at 0.61 ns and
the acquire rule is the next lever.

## Failures met

- **Step that moved with the corner.** The first block charged its ramp from a fixed 40 uA, so its
  step was C V / I and ran from 0.553 ns at ff_cold to 0.717 ns at ss_cold. At ff_cold the closed
  loop at 46 MHz then locked 1.21 dB off in CI, and the block was taken out of the chain. The step is
  now locked to CLK's high time by the replica and its servo.
- **Step chosen away from the map.** The servo was first built for 0.8 ns, where the model's worst
  over 45.8 to 46.2 MHz is lowest. In the cocotb bench at 46 MHz that step made the track code hunt
  in four cases that 0.61 ns holds, and from 45.9 to 46.1 MHz 0.61 ns misses fewer frequencies, so
  the replica went from 14 to 19 units.
- **Spread left on the old RTL.** A first run of the 46.08 MHz bench used a loop netlist compiled
  before the spread output existed, because a copied build folder kept the newer time stamp. The
  logic is now rebuilt from source before such a run.
- **Shared source gate.** With both ramps' sources on the diode node pg, the main ramp's swing
  (and its sources going into triode at the top) kicked pg by 30 to 60 mV; the replica's current
  then depended on the main tap, and the lock differed by 7 to 8% between the 0/15 alternation and the
  count. Fixed by sampling pg onto each ramp's own gate while CLK is low.
- **Switched pump.** Up and down sources switched in series put their drain capacitance's charge on
  the hold node at each turn-on; up and down charge differed by 12% at ss_cold and 21% at ff_cold. Fixed by
  steering both currents between vc and the dump node vdump.
- **Up and down from different mirrors.** The up current came through a pfet diode fed at 0.28 V
  and the down current straight from ibias; at ss_cold they differed by 5%. Fixed by deriving the
  down current from a copy of the up current through a matching switch drop.
- **Transfer switch that never closed.** A first servo kept a pump node and a hold node apart
  during the ramps and joined them while CLK was low, through a transmission gate. At ss, 1.62 V,
  -40 C, with vc near 0.8 V, neither half conducts (Vtn + |Vtp| exceeds the supply), so the loop
  overshot and crept. The sampled source gates made the split needless: the pump now drives vc
  directly.
- **Slow reset edge in the window.** rst from one long-channel inverter rose 0.6 ns later after
  CLK falling than it fell after CLK rising at ss_cold, which stretched the pump's window by 1.5%.
  Fixed with five short-channel stages, and h delayed in its own chain.
- **Slope-dependent detector.** The first CMOS detector's trip voltage moved from 1.14 to 0.88 V
  with the ramp's slope at ss_cold, so the step grew by 4% there and the largest step reached 1.08
  of the average. The biased nfet detector trips near its Vgs at every corner.
