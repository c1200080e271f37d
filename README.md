# amistep

amistep is a digitally stepped IF gain chain for SKY130 with its own amplitude-locking loop. It sits
ahead of the IF ADC of an automotive FM tuner and holds a carrier near 46 MHz at a programmable
amplitude. Its 32 codes step the gain by 1 dB from 11 to 42 dB. It runs from 1.62 to 1.98 V and from
-40 to 125 C.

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

Each gain stage is a gain-boosted degenerated pair (a flipped voltage follower per side) whose gain
reduces to 2 RL / r, so the steps rest on resistor ratios. A cap_mim_m3_1 across the degeneration,
switched with r or with the load, puts a zero on each setting's load pole. The coarse stage switches
its degeneration (0, 8, 16, 24 dB), the medium and fine stages switch their loads (3 to 9 dB and 8 or
9 dB). The loop counts the comparator's high samples over a window of 64 (acquire) or 512 (track)
samples and steps the code by one a window until the count sits in a band around N_A.

## Results

RESULTS_TABLE

## Set-up and use

Two commands do all the set-up on a fresh machine of this kind (ngspice, xschem, Icarus Verilog,
the sky130A kit under `$PDK_ROOT` and the `signoff` command installed):

```
make typ      # netlists the cells, sweeps codes 0 to 31 and runs the closed loop at typical
make test     # installs the pinned Python packages and runs the project's own tests
```

`make corners` and `make mc` repeat the gain sweep and the closed loop at the other corners and
under fixed-seed mismatch. `make signoff` runs the whole sign-off, as CI does.

The project needs the `signoff` command, which judges every row of the specification at every
corner. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all
that failed is listed in `signoff/pending`, which CI prints at the end of every run.

## Files

| folder | contents |
|---|---|
| `xschem/` | leaf cells: coarse, medium and fine stages, buffer, comparator, bias, decoder |
| `spice/` | `amistep_chain.spice`, the hand-written top |
| `rtl/` | `amistep_loop.sv`, the loop logic (Icarus through ngspice's d_cosim in the loop bench) |
| `bench/` | ngspice decks for every row, the shared fixture, and the measurement scripts |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code |
| `doc/` | design review, design notes and failures met while building |

## Ports

The chain (`amistep_chain`) has these ports, in this order:

| port | direction | use |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | in | IF input near 46 MHz from a 200 ohm differential source, AC coupled inside |
| outp, outn | out | to the ADC's sampling network (1 pF per side); DC level 0.45 V (ss, cold) to 0.9 V (ff, cold) |
| refp, refn | in | V_REF = REFP - REFN (300 mV in the benches); common mode 0.85 to 1.2 V |
| clk | in | 20.48 MHz; the comparator decides on the rising edge |
| cmp | out | high when OUT+ - OUT- exceeded V_REF at the last rising edge, held for the cycle |
| iref | in | 10 uA bias current, sunk from vdd |
| c0 to c4 | in | gain code, c0 the least significant bit; gain is 11 + code dB |

The REFP/REFN common mode biases the comparator's input pair. Outside 0.85 to 1.2 V the pair can
leave saturation at a corner, and with REFN at vss it is off, so CMP stays low and the loop runs the
code to 31.

The loop logic (`amistep_loop`) runs on CLK and takes CMP on the falling edge:

| port | direction | use |
|---|---|---|
| clk | in | 20.48 MHz |
| rst_n | in | asynchronous, active low; the code resets to 16 |
| speed | in | 1 selects acquire (64-sample windows), 0 track (512); taken at each window's start |
| n_a[8:0] | in | N_A, the count that sets the amplitude on the track window |
| band[5:0] | in | half-width of the hold band in counts on the track window |
| cmp | in | from the comparator |
| code[4:0] | out | gain code, one step a window at most, saturating at 0 and 31 |
| in_band | out | the last window's count was inside the band |

At a window's end the count is compared with N and B. N and B are N_A and BAND on track, and
N_A >> 3 and max(1, BAND >> 3) on acquire. A count above N + B steps the code down, one below N - B
(clamped at 0) steps it up. In the window after an acquire step, a count still past N in the same
direction steps again. The locked output amplitude is V_M = V_REF / cos(pi N / W), which is 405 mV
differential peak for V_REF = 300 mV and N_A = 120. The band must be wider than the largest legal
step (1.3 dB), which needs BAND of at least 14 at N_A = 120 (the benches use 14).
