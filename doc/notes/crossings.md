# Crossings

The locked corners pair low passives with cold and high passives with hot. We ran the short
benches once more at every crossing that the specification's ranges allow: ss and ff at 1.62 V
with -40 C and 125 C, each with both passive corners (res and cap low, or both high), and ff at
1.98 V and 125 C with both passive corners. The corner names give process, temperature, passives
and, where it is not the corner's usual supply, the supply. ss_cold and ss_hot are locked corners
and are repeated for reference.

The figures come from `make crossings` on the cells of this commit (`signoff sim` of the gain,
cmp, stab, supply and noise benches, nominal devices, and the coarse bench), with the coarse stage
extracted from its layout in every bench and the other blocks as schematics. Every chain row
holds at every crossing except input noise, which misses at every hot crossing as it does at the
locked ss_hot corner.

| crossing | smallest step (dB) | largest step (dB) | code 0 (dB) | code 31 (dB) | bandwidth (MHz) | phase margin (deg) | start-up (us) | trip error (mV) | input noise (nV/rtHz) | coarse error (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.999 | 1.121 | 11.12 | 42.43 | 196 | 49.1 | 2.90 | 4.65 | 7.35 | 0.139 |
| ss_hot | 0.921 | 1.010 | 10.24 | 41.23 | 118 | 47.5 | 2.67 | 6.28 | 10.77 | 0.031 |
| ss_cold_low | 0.881 | 1.063 | 11.03 | 41.93 | 196 | 46.7 | 2.05 | 5.74 | 6.81 | 0.128 |
| ss_hot_low | 0.777 | 1.007 | 10.25 | 40.80 | 123 | 46.5 | 1.95 | 6.18 | 9.91 | 0.221 |
| ff_cold_low_1v62 | 0.921 | 1.078 | 11.26 | 42.31 | 218 | 48.3 | 2.08 | 5.37 | 6.86 | 0.083 |
| ff_cold_high_1v62 | 1.000 | 1.132 | 11.26 | 42.77 | 205 | 50.7 | 2.98 | 4.68 | 7.43 | 0.169 |
| ff_hot_low_1v62 | 0.829 | 1.007 | 10.47 | 41.14 | 133 | 48.5 | 1.98 | 6.21 | 10.08 | 0.180 |
| ff_hot_high_1v62 | 0.924 | 1.048 | 10.29 | 41.38 | 122 | 50.8 | 2.76 | 5.90 | 10.99 | 0.071 |
| ff_hot_low | 0.880 | 1.007 | 10.86 | 41.62 | 139 | 48.7 | 1.98 | 5.80 | 9.96 | 0.131 |
| ff_hot_high | 0.964 | 1.095 | 10.62 | 41.78 | 127 | 50.9 | 2.97 | 5.10 | 10.89 | 0.108 |

- **Code 31 at 125 C with low passives.** Before the coarse load gained its quarter unit, ss_hot_low
  gave 40.46 dB at code 31 against 40.5 dB on the schematic. The drawn stage first gave 40.49 dB
  there after its half unit, and a larger coupling capacitor (CC 32 um from 27.5 um), which divides
  the input less against the gate's own capacitance, brought it to 40.80 dB.
- **Smallest step with low passives.** Step 7 to 8 is the smallest at the low-passive crossings
  (0.777 dB at ss_hot_low), because the coarse stage's code 0 pole is a MIM capacitor and the
  zero that it cancels is mostly wiring (coarse notes, open items). The crossings run no mismatch,
  so no 3-sigma figure is given here.
- **Start-up.** The slowest start-up is 2.98 us (ff, 1.62 V, -40 C, high passives) against 3 us,
  set by the coarse stage's bias loop and its 4 pF capacitor. The margin is thin.
- **Input noise.** The hot crossings read 9.91 to 10.99 nV/rtHz, unmet like the locked ss_hot
  corner and listed with it.
