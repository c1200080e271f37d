# Coarse stage layout

`make core` runs `layout/coarse.tcl` in Magic and writes `build/layout/amistep_coarse.gds` with a
picture of it beside. Every size sits in the parameter section at the top of the script, and the
placement is computed from those sizes. Each device is drawn with the kit's own Magic device
procedures, and the script places and wires every one of them explicitly.

![coarse stage layout](../coarse_layout.png)

## Floorplan

The cell is one strip of devices over one routing channel, with the MIM capacitors in a row under
the channel. From left to right the strip holds the bias resistors, the bias devices, the p side's
output devices, the isolated wells, the degeneration and load row, and the n side's output
devices. The p side is drawn mirrored, so both S nodes stay short.

- Every source, drain, gate and well tap of a device is brought out on metal 2 to its own slot
  left of the device. From each slot a metal 3 drop runs down to the net's metal 4 track.
- Nets share a track level where their spans do not overlap. The S nodes, branch middles,
  outputs, X, Y and input gates take the top levels, so their drops are the shortest. A node
  never runs beside its twin of the other side. The supplies run the full width at the bottom,
  2 um wide.
- Each capacitor sits under its own block (input pair, degeneration row or output side). Its
  plates rise in metal 3 to their tracks, and each capacitor is moved along until its rises
  clear every drop.

## Matching

- **Input pair.** M1 of each side is split into halves placed A B B A (p, n, n, p). Each well
  holds one half (20 fingers for the n pair in the middle, 10 for each p half) with one dummy
  finger at each end, its gate, source and drain on the well's own S. The input cascodes and the
  bias replica have wells of their own, so the deep n-well holds six p-wells.
- **M2 and M4.** Each side's pair shares one diffusion of ten fingers: dummy, A B B A, dummy,
  with the shared sources on vss and the dummies off.
- **Resistor row.** The p units fill the left half and the n units mirror them on the right.
  From the middle outwards each half holds branch 3, 2, 1 and 0, every branch starting at its
  middle node, with the six load units spread evenly among them. Two dummy units on vss close
  each end. The four switches sit in the middle of the row, between the two halves they join.
- **Branch capacitors.** C1 of branches 1 to 3 sit under the row, the p side's under the left
  half.

## Wells and taps

| region | well | tap |
|---|---|---|
| input halves, input cascodes, bias replica | own p-well in one deep n-well | p+ strips above and below each device, to its source |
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

`coarse.step_err_db` from that run, on the extracted layout, no mismatch:

| corner | step 0 to 8 (dB) | step 8 to 16 (dB) | step 16 to 24 (dB) | error (dB) | limit |
|---|---|---|---|---|---|
| tt | 7.787 | 7.991 | 8.155 | 0.213 | 0.3 |
| ss_cold | 7.801 | 8.028 | 8.255 | 0.255 | 0.3 |
| ss_hot | 7.677 | 7.925 | 8.070 | 0.323 | 0.3 |
| ff_cold | 7.837 | 8.019 | 8.180 | 0.180 | 0.3 |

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

The first extraction put step 0 to 8 at 7.05 dB (ss_hot). The code 0 gain rises with every
femtofarad to ground on S and on the branch middles, because the current that flows there is
copied to the output like the current in r. The switches are open at code 0, so each branch's C1
hangs from S through the middle node's capacitance. We took the error from 0.95 dB to 0.32 dB
(ss_hot) by keeping each output side beside its own S node, giving those nodes the top tracks
and shared levels, cutting the p-wells to the devices and keeping twins apart. What is left is
mostly in the devices and capacitors themselves:

| node | capacitance (fF, ss_hot extraction) | source |
|---|---|---|
| S to Y | 46 | input device's interleaved source and drain |
| S to vdd | 41 | p-well to deep n-well junction |
| S to vss | 23 | tracks and drops |
| m3 to vss | 22 | C11 bottom plate and its track |
| m3p to m3n | 12 | switch fingers |

Note that the devices as drawn also simulate differently from the schematic's. Twenty 3 um
fingers read 0.15 to 0.2 dB less gain at every code than one W = 60 um, nf = 20 instance, and the
output sits 55 mV lower at ss_hot. The schematic netlist with each device split into its fingers
(W/nf, nf = 1, mult = nf) gives the same as the extracted netlist with its capacitors removed, so
this is the models' handling of nf and not the layout.
