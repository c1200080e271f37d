# Coarse stage layout

`make core` runs `layout/coarse.tcl` in Magic and writes `build/layout/amistep_coarse.gds` with a
picture of it beside. Every size sits in the parameter section at the top of the script, and the
placement is computed from those sizes. Each device is drawn with the kit's own Magic device
procedures, and the script places and wires every one of them explicitly.

![coarse stage layout](../coarse_layout.png)

The picture is drawn by `layout/png.py` from the GDS that `make core` writes, and copied to `doc/`.

## Floorplan

The cell is one strip of devices over one routing channel, with the MIM capacitors in a row under
the channel. From left to right the strip holds the bias resistors, the bias devices with the
reference loop, the p side's output devices, the isolated wells, the degeneration and load row,
and the n side's output devices. The p side is drawn mirrored, so both S nodes stay short.

- Every source, drain, gate and well tap of a device is brought out on metal 2 to its own slot
  left of the device. From each slot a metal 3 drop runs down to the net's metal 4 track.
- Nets share a track level where their spans do not overlap. The S nodes, branch middles,
  outputs, X, Y and input gates take the top levels, so their drops are the shortest. A node
  never runs beside its twin of the other side. The supplies run the full width at the bottom,
  2 um wide.
- Each capacitor sits under its own block (bias loop, input pair, degeneration row or output
  side). Its plates rise in metal 3 to their tracks, and each capacitor is moved along until its rises
  clear every drop.

## Matching

- **Input pair.** M1 of each side is split into halves placed A B B A (p, n, n, p). Each well
  holds one half (20 fingers for the n pair in the middle, 10 for each p half) with one dummy
  finger at each end, its gate, source and drain on the well's own S. The input cascodes (MC1)
  and the bias replica (MB9) have wells of their own, so the deep n-well holds six p-wells.
- **M2 and M4.** Each has its own degeneration unit on its source, so the two cannot share a
  source column. Each side's pair is drawn as four 2-finger halves, A B B A, each in its own
  diffusion, with a dummy device on vss at each end.
- **Resistor row.** The p units fill the left half and the n units mirror them on the right.
  From the middle outwards each half holds branch 3, 2, 1 and 0, every branch starting at its
  middle node. The load units (six in series and a parallel quarter of four) and half of I1's 22-unit reference chain are spread evenly
  among them, so RL, r and the reference share one gradient. The mirror degeneration units follow
  as e2 e4 e4 e2, and two dummy units on vss close each end. The four switches sit in the middle
  of the row, between the two halves they join.
- **Branch capacitors.** C1 of branches 1 to 3 sit under the row in the order of the row, the
  p side's first.

## Wells and taps

| region | well | tap |
|---|---|---|
| input halves, MC1, MB9 | own p-well in one deep n-well | p+ strips above and below each device, to its source |
| deep n-well | n-well ring, and n-well between the p-wells | n+ ring on vdd |
| other nfets | substrate | p+ guard ring on vss |
| pfets | own n-well | n+ guard ring on vdd |
| resistors and capacitors | substrate | through the nfet rings |

## Ports

Every port is labelled on its metal 4 track in the top cell.

| port | metal |
|---|---|
| vdd, vss | metal 4, 2 um tracks |
| inp, inn, outp, outn, ibias, t1, t2, t3 | metal 4 |

## Results

DRC (KLayout deck and Magic's full rules) and LVS (Magic and netgen) are clean in
`signoff run signoff/amistep_coarse.toml`. The planted well-tap fault fails LVS in the same run.

`coarse.step_err_db` from that run, on the extracted layout of the redesigned stage before the
load's quarter unit was drawn, no mismatch (the README gives the CI run's figures, 0.351 to
0.845 dB):

| corner | step 0 to 8 (dB) | step 8 to 16 (dB) | step 16 to 24 (dB) | error (dB) | limit |
|---|---|---|---|---|---|
| tt | 7.496 | 7.930 | 8.139 | 0.504 | 0.3 |
| ss_cold | 7.355 | 7.896 | 8.187 | 0.645 | 0.3 |
| ss_hot | 7.204 | 7.742 | 7.842 | 0.796 | 0.3 |
| ff_cold | 7.673 | 8.030 | 8.272 | 0.327 | 0.3 |

The row is missed at every corner. The same netlist with its parasitic capacitors removed gives
7.92, 7.92 and 7.96 dB at ss_hot (ngspice on a copy of the signoff deck), so the loss is all
capacitance. The chain's gain bench with this layout (`signoff sim signoff/amistep.toml gain`,
each corner, no mismatch, with the layout key then in that configuration) gives a smallest step of 0.481 (tt), 0.336 (ss_cold), 0.156 (ss_hot)
and 0.666 dB (ff_cold) against 0.7, at step 7 to 8, and 40.40 dB at code 31 at ss_hot against
40.5. The stab, noise and supply benches at tt meet their rows.

## Failures met

- **Integer division in Tcl.** `$w / 2` with an integer width dropped the half, so every bar of a
  3 um device landed 0.5 um low and no gate was connected. Sizes are now made doubles on entry.
- **Vias with no cut.** A via centred on a half grid point was rounded to 0.255 um, under the
  0.26 um that Magic needs for a cut, so some drains floated. Via centres are snapped to the grid
  before the via is drawn.
- **Dummy fingers on a drain.** The first column next to an end dummy was a drain, so the dummy
  joined drain and source and LVS kept it as a device. Columns next to the dummies are now sources.
- **Bottom poly contacts.** Leaving them out made the device cell asymmetric and moved every
  computed position. Both rows are drawn, and the bottom row gets its own bar, since a single
  contact under 0.33 um long misses the metal 1 minimum area.
- **Gate vias.** A via whose metal 1 ran along y reached within 0.095 um of the drain stripes.
  Gate and ring vias now run their metal 1 along x.
- **Notches in metal 3.** Two via pads 0.145 um apart on a 0.3 um drop left a notch that both
  decks flag. Drops with more than one via are filled to the pad width between them.
- **Capacitor plates.** Metal 3 taken straight off a bottom plate counted as unrelated metal
  within 1.2 um of the plate and within 1.34 um of the top plate. Both plates now leave in
  metal 4 and drop to metal 3 1.8 um above the capacitor.
- **Snake resistors short.** Magic extracts a folded resistor shorter than the bars drawn, by
  0.53 to 0.87 um a bend, so R2 and R4 came out 1 % and 1.3 % short. Each snake is drawn longer by
  its own allowance, read from its extraction.
- **P-tap turned n-tap.** Painting the deep n-well's inner n-well over the tap strips turned them
  into n-taps. The strips are painted after the wells.
- **Latch-up distance.** With one strip under a 15 um device its top was more than 15 um from a
  tap. Each isolated device has a strip above and below.

## Parasitics and the steps

The code 0 gain rises with every femtofarad to ground on S and on the branch middles, because the
current that flows there is copied to the output like the current in r. The switches are open at
code 0, so each branch's C1 hangs from S through the middle node's capacitance. On the first cut
of the stage the first extraction put step 0 to 8 at 7.05 dB (ss_hot). We took the error from
0.95 dB to 0.32 dB there by keeping each output side beside its own S node, giving those nodes the
top tracks and shared levels, cutting the p-wells to the devices and keeping twins apart. The
redesigned stage adds a 200 um M2 cascode (MC2) on S, and its error is back at 0.80 dB. What is
left sits mostly in the devices and capacitors themselves (ss_hot extraction of the redesign):

| node | capacitance (fF) | source |
|---|---|---|
| S to Y | 46 | input device's interleaved source and drain |
| S to vdd | 40 | p-well to deep n-well junction |
| S to Z | 27 | MC2's interleaved source and drain |
| S to vss | 26 | tracks and drops |
| m3 to vss | 22 | C13 bottom plate and its track |
| m3p to m3n | 12 | switch fingers |

Removing only the capacitors on S lifts step 0 to 8 from 7.11 to 7.47 dB, and removing only those
on the branch middles lifts it to 7.57 dB (runs on a copy of the ss_hot deck). The stage has to be
tuned on its extracted netlist, for example by setting the branches' C1 and the code 0 zero
against this capacitance.

Note that the devices as drawn also simulate differently from the schematic's. On the first cut
at ss_hot, the stage's multi-finger devices drawn as single fingers read 0.15 to 0.22 dB less gain
at every code than the schematic's W, nf instances, and the output sat 55 mV lower. The schematic
netlist with each device split into its fingers (W/nf, nf = 1, mult = nf) gave the same as the
extracted netlist with its capacitors removed, so this is the models' handling of nf and not the
layout. The steps move by 0.04 dB at most with it.
