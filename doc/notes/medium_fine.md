# Medium and fine stages

Both cells use the flipped voltage follower of the gain-stage plan. On each side M1 (body on S) takes I1 from the pfet M5, X drives M2 at S and its k = 1 copy M4, and M4 feeds the load through the cascode M3. M3 matches M1 and its gate sits on vbin, the bias level of M1's gate, so M4's drain is held at the DC level of S. The degeneration r and every load branch are built from one res_high_po unit (W 0.69 um, L 7.3 um, 3.96 kohm at tt). The load branches are switched by pfets at the vdd end, each sized to the same fraction of its branch, and the always-on branch has a dummy switch.

A DC sink on each output keeps the output level constant across settings. Each sink copies M2 through a low-pass from X, so it follows the actual I1 rather than the bias current. A deselected sink is steered to vdd instead of being switched off. The switched part of C1 is a pair of MIM caps in series across sp and sn, with the nfet switch between them.

## Design failures and fixes

- **Output level moved with the setting.** The first pfet I1 source (L 0.35 um) gave 85 uA instead of 100 uA, because its Vsd was 0.15 V below that of its diode. The sinks were mirrored from ibias, so they no longer matched I1, and the medium output moved by 51 mV across settings. We moved the pfets to L 1 um and derived the sinks from M2's gate through 160 kohm per side and 1 pF. I1 is now 93 uA (medium) and 116 uA (fine) at tt, and the static output step is below 7 mV at all four corners.
- **The low-pass loaded X.** With 80 kohm per side, the filter cost 0.07 dB of gain in every setting. We doubled it to 160 kohm per side.
- **Load pole too low.** With a W 1.41 um unit, the off branches and the distributed poly capacitance put the 9 dB load pole of the medium stage at 145 MHz. The gain drooped 0.5 dB between 20 and 46 MHz, and C1 would have needed 0.5 pF per side. We changed the unit to W 0.69 um. The poles are now 237 to 670 MHz (medium) and 282 to 376 MHz (fine) at tt. Unit mismatch is about 1.2 %, and the 30-sample mismatch run gives a step sigma of 0.010 dB or less.
- **Follower loss.** With M1 at L 0.18 um, S followed the gate by only 0.95 because of M1's output conductance. L 0.35 um brought this to 0.96.
- **Medium span changed over corners.** The inductive impedance at S, C_X / (gm1 gm2), adds gain in proportion to C1, so the 9 dB setting gained against the 3 dB setting where gm is low. The 3 to 9 dB span reached 6.086 dB at ss_hot. In the medium stage a wider M1 (20 um) and 0.15 pF at X raise the loop gain at 46 MHz from 16.5 to 19.2 dB and bring the worst span to 6.053 dB, with a margin of 59.9 degrees or more.
- **Output dip on a code step down.** Going from 9 dB to 3 dB, the output common mode fell by 317 mV. Switched-off sinks had collapsed their internal nodes, took charge from the output when they turned on, and kicked the sink gate filter, which left a 100 ns tail. Steering the deselected sinks to vdd keeps them biased, and the dip is now about 100 mV for less than 1 ns.
- **Output spike on a code step up.** Every upward step gave a 130 mV spike lasting 2 ns. The first C1 switches grounded each cap's lower plate, and that plate floated at the S level while open. Closing the switch pulled 27 fC out of S, which M2 and M4 copied into the load. With the switch between two series caps across sp and sn, both sides move together and closing it moves no net charge. The spike is now 56 mV or less.
- **Fine stage HD3 at ss_hot.** At 420 mV differential peak the fine stage gave -44 dBc at ss_hot, because RL and the S level both rise there and M3 ran out of drain voltage on the output troughs. A lower S level (0.28 V at tt) fixed ss_hot but gave -42.9 dBc at ff_cold, where M2 neared the triode region. We settled on 30 kohm for RS (S at 0.31 V at tt), which gives -46.8 dBc or better at every corner.
- **Switched C1 over-compensated in the chain.** In the chain gain run at ss_hot the fine step read 1.078 dB and the medium span 6.18 dB, so the coarse transitions fell to 0.694 dB. The excess was at 46 MHz only. At 10 MHz the chain gave a fine step of 1.013 dB (tt) and 1.016 dB (ss_hot) and a span of 5.996 dB and 5.994 dB, so the load units were right and the switched C1 was too large. Two things hid this on the block benches. They ran without the PDK ngspice init (ngbehavior=hsa), which the sign-off runs load, and with it the fine step reads 1.029 dB instead of 0.997 dB at tt. The chain output also carries 30 fF of wire and a light next-stage input instead of 50 fF, which moves the load pole up and adds another 0.012 dB. The peaking from C1 also grows where gm is low, by a factor of about 1.8 from tt to ss_hot. We cut the switched C1 area to 60 % (medium) and 35 % (fine), with the same scale on every medium pair so the settings still track each other, and left the fixed C1, the load units, sinks and switches unchanged. The chain now gives a fine step of 1.005 dB and a span of 6.007 dB at tt. The worst steps are 0.910 dB (ss_hot) and 1.099 dB (ss_cold), both at coarse transitions, and they are set by the coarse step moving from 7.96 to 8.12 dB over corners. The code 31 gain at ss_hot drops from 41.08 to 40.86 dB because the peaking is gone.

## Stability measurement

An input step is not a good probe of the boost loop in these stages. The C1 zero lies below the loop crossover, so the input-to-X response has a zero, and X overshoots 47 to 108 % at the largest C1 although the loop itself is well damped. Read through the second-order relation, the medium stage at 9 dB would show about 10 degrees at tt and none at ss_cold. We therefore measure the loop in two ways that agree within 3 degrees:

- a 2 uA differential current step into sp and sn, observed at X (this transfer has no zero)
- the AC loop gain with the loop broken at M2's drain by a 0 V source and a current injected into S

The margin is 59.9 degrees or more (medium, 9 dB, ss_cold) and 67.0 degrees or more (fine, 9 dB, ss_cold).

## What was run

Every check is a scratch deck run outside CI on the schematic netlist, with the output loaded by a coupling cap, 80 kohm res_high_po and 50 fF per side. The corners are tt, ss_cold, ss_hot and ff_cold, with the resistor and capacitor corners taken from the PDK parameter files. The mismatch run (30 fixed seeds) was done at tt only, and .noise at tt and ss_hot only. The C1 change was checked only with the chain gain bench at the four corners, including its 10 mismatch samples. The stability, HD3 and noise checks above were not repeated after it. No layout or crossing corner was run for these cells.

## Headroom

Every conducting device of these stages keeps at least 100 mV above Vdsat at the four corners.
The figures are the least Vds - Vdsat (mV) of each block from `.op` at codes 0 and 31 on the chain
(schematic, nominal devices, a scratch deck with the gain bench's fixture run through `signoff sim`
at each corner). Switches are left out: the load switches and the fine stage's sink steering
switches sit in triode by design.

| block | tt | ss_cold | ss_hot | ff_cold | least at |
|---|---|---|---|---|---|
| medium | 116 | 142 | 102 | 113 | sink mirror, sink cascode at ss_hot |
| fine | 123 | 152 | 107 | 118 | sink mirror, sink cascode at ss_hot |
| buffer | 516 | 309 | 258 | 642 | follower source |
| bias | 503 | 246 | 419 | 585 | mirror |

- **Sink mirrors near triode.** The medium stage's sink mirrors sat 86 to 94 mV above Vdsat at
  ss_hot, because the sink cascodes were narrow and dropped the mirror's drain. We widened the
  cascodes (MK0C 6.6 to 8.2 um, MK1C 5.2 to 10.4 um, MK2C 4.2 to 8.4 um). Wider still would push
  the cascodes themselves under 100 mV, since both share the room between the output and vss.
