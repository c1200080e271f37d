# Behavioural model

The model (`model/`) describes the chain by its gain per code at the carrier, the comparator's
trip point and the rms noise at OUT, and the loop by the same window arithmetic as the RTL. Every
figure in these notes comes from the model unless it says otherwise.

## Parameters from block simulations

The model bench (`model/simulate.py`, bench `model` in `signoff/amistep.toml`) runs at each
corner on the same netlists as the other benches, the coarse stage extracted:

| deck | what it gives |
|---|---|
| `model/decks/coarse.spice` | coarse gain at its four settings, driven from 100 ohm a side, loaded by the medium stage |
| `model/decks/medium.spice` | medium gain at its four settings, pin to pin, fed by a coarse stage for its input level, loaded by the fine stage |
| `model/decks/fine.spice` | fine gain at its two settings, loaded by the buffer, the comparator and the ADC's sampling network |
| `model/decks/buffer.spice` | the buffer's loss into the comparator and the sampling network |
| `bench/cmp.spice` | the comparator's trip point at V_REF = 300 mV (the comparator bench's own deck) |
| `model/decks/noise.spice` | rms noise at OUT, `.noise` of the chain at code 16 integrated from 1 MHz to 2 GHz |
| `model/decks/chain.spice` | the transistor chain's gain at all 32 codes, for the comparison |

The gain of a code is the sum of its stages' gains in dB (`model/chain.py`). Each stage is taken
pin to pin with its real load, so the sum holds wherever the stages do not load their drivers
back, and row model_gain holds it to the chain within 0.25 dB at every corner. The comparator's
own input-referred noise is not in the model: ngspice's devices are silent in a transient and a
latch has no small-signal operating point, so the noise at OUT is the chain's alone and is an
estimate from `.noise`.

## The loop on the model

`model/count.py` gives the comparator's decision at each rising clock edge for a carrier of
given amplitude, frequency and phase, with fresh Gaussian noise at every edge (fixed seeds).
`model/loop.py` counts those decisions window by window exactly as the RTL does: the first slot
of a window is dropped, the acquire target is (N_A + 4) >> 3, and the repeat rule steps again
after an acquire step while the count is still past N. `make model` runs the model bench at tt
and writes the studies below into `build/model/report.md`.
