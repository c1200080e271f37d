# Crossings

The locked corners pair low passives with cold and high passives with hot. We ran the short
benches once more at every crossing that the specification's ranges allow: ss and ff at 1.62 V
with -40 C and 125 C, each with both passive corners (res and cap low, or both high), and ff at
1.98 V and 125 C with both passive corners. The corner names give process, temperature, passives
and, where it is not the corner's usual supply, the supply. ss_cold and ss_hot are locked corners
and are repeated for reference.

The figures come from `make crossings` on the cells of this commit (`signoff sim` of the gain,
cmp, stab and supply benches on the schematics, nominal devices, and the coarse bench on the
extracted coarse stage). Every chain row holds at every crossing.

| crossing | smallest step (dB) | largest step (dB) | code 0 (dB) | code 31 (dB) | bandwidth (MHz) | phase margin (deg) | start-up (us) | trip error (mV) | coarse error, extracted (dB) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.998 | 1.098 | 11.10 | 42.28 | 244 | 51.9 | 2.83 | 4.65 | 0.690 |
| ss_hot | 0.887 | 1.011 | 10.28 | 41.18 | 150 | 50.3 | 2.66 | 6.28 | 0.845 |
| ss_cold_low | 0.983 | 1.055 | 10.78 | 41.80 | 243 | 49.4 | 1.95 | 5.74 | 0.453 |
| ss_hot_low | 0.886 | 1.007 | 10.02 | 40.75 | 155 | 49.6 | 1.86 | 6.18 | 0.593 |
| ff_cold_low_1v62 | 0.983 | 1.065 | 11.03 | 42.12 | 268 | 52.8 | 1.97 | 5.37 | 0.386 |
| ff_cold_high_1v62 | 1.000 | 1.102 | 11.28 | 42.55 | 258 | 55.2 | 2.91 | 4.68 | 0.583 |
| ff_hot_low_1v62 | 0.906 | 1.007 | 10.23 | 41.02 | 166 | 52.9 | 1.87 | 6.21 | 0.520 |
| ff_hot_high_1v62 | 0.909 | 1.010 | 10.33 | 41.25 | 153 | 55.0 | 2.73 | 5.90 | 0.735 |
| ff_hot_low | 0.946 | 1.007 | 10.60 | 41.47 | 173 | 53.1 | 1.88 | 5.80 | 0.451 |
| ff_hot_high | 0.945 | 1.006 | 10.64 | 41.61 | 159 | 55.1 | 2.85 | 5.10 | 0.672 |

- **Code 31 at 125 C with low passives.** Before the coarse load gained its quarter unit, ss_hot_low
  gave 40.46 dB at code 31 against 40.5 dB. The coarse stage loses 0.8 to 1.1 dB there, with the
  steps intact, so we raised every code by 0.31 dB (coarse notes, gain centring). It now gives
  40.75 dB.
- **Start-up.** The slowest start-up is 2.91 us (ff, 1.62 V, -40 C, high passives) against 3 us,
  set by the coarse stage's bias loop and its 4 pF capacitor. The margin is thin.
- **Input noise.** A noise run at the same crossings (before the quarter unit) reached 11.39
  nV/rtHz (ff, 1.62 V, 125 C, high passives), unmet like the locked ss_hot corner and listed with it.
- **Coarse stage on its extraction.** The stage's own row misses at every crossing, as at the
  locked corners. On the schematic the same bench gives 0.14 dB at worst (ff, 1.62 V, -40 C, high
  passives). This is the open item of the coarse notes, and `make crossings` exits non-zero on it.
