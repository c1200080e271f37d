# Loop logic

The loop counts the comparator's high samples over a window and moves the code by at most one
step when the window ends. A window is 65 clocks on acquire and 513 on track. Its first slot holds
the decision made at the edge that ended the last window, when the code may have changed, and is
never counted. The other 64 or 512 slots are counted. The count is compared with N + B and N - B,
where N and B are N_A and BAND on track, and round(N_A / 8) and max(1, BAND >> 3) on acquire.

After an acquire step, a count still past N (not only past the band) in the same direction steps
again. The acquire band is narrower than one step, and the window's own count error can hold a
code just outside 1 dB without this rule.

Reset is asserted asynchronously and released on the second rising clock edge after RST_N rises.
The code then starts at 16, and IN_BAND is low until the first window ends.

## Ideal-plant sweep

`tests/test_loop_sweep.py` runs the logic in Icarus against exact 1 dB steps, a 46 MHz carrier
(575/256 of the clock) and an ideal comparator. The levels place the ideal code across code 18.
Lock error is the worst distance of the held code from the setpoint, and after a +2 dB acquire step
it is read from three windows after the step. Track speed may not change the code at all once locked.
Misses stay in `tests/cases/loop_sweep_misses.txt`, and the test fails on any miss outside it.

| group | cases | misses, first cut | worst (dB), first cut | misses | worst (dB) |
|---|---|---|---|---|---|
| acquire lock, N_A = 120 | 320 | 6 | 1.125 | 0 | 0.825 |
| acquire lock, N_A = 127 | 80 | 2 | 1.275 | 0 | 0.925 |
| track lock, N_A = 120 | 100 | 0 | 0.675 | 0 | 0.675 |
| acquire step, +2 dB | 1300 | 78 | 1.150 | 0 | 0.750 |

The first-cut figures come from the same sweep on the earlier logic, whose windows are 64 clocks,
so its step cases are read from three windows and three clocks after the step. A wider scratch run
(1280 acquire lock cases, 3900 step cases) gave no miss, a worst lock error of 0.837 dB and a worst
step error of 0.875 dB. The same run without the repeat rule missed one step case by 1.025 dB.

## Reset test

`tests/reset_tb.sv` runs the logic in Icarus with every input at a known value (acquire, N_A = 120,
BAND = 14, and CMP from a fixed-seed LFSR that is high 7 times in 16). RST_N is held low for 8
clocks and released between edges. Two acquire windows and one track window follow, and then reset
is asserted again in mid-run and released once more. Every output bit is sampled four times a clock
from 1 ns after RST_N first falls, and each bit that was X or Z at any sample counts once in
`unknown_outputs`. If Icarus fails to compile or simulate, `tests/reset.sh` exits non-zero and
signoff reads no figure.

| logic | run | samples | unknown_outputs |
|---|---|---|---|
| `rtl/amistep_loop.sv` | `signoff sim signoff/amistep.toml reset` | 3680 | 0 |
| scratch copy, reset of IN_BAND removed | `signoff sim signoff/amistep.toml reset` (row missed) | 3680 | 1 (in_band) |
| scratch copy, reset of CODE removed | the testbench in Icarus alone | 3680 | 5 (code[4:0]) |

## Stock flow

`flow/run.py` takes the logic through the `finish` target of OpenROAD-flow-scripts in `$FLOW_HOME`
on sky130hd, with `flow/config.mk` and `flow/amistep_loop.sdc`, and works in `orfs/` under the run
folder (`build/flow/` when run alone). Synthesis reads the SystemVerilog with read_slang and maps
on the platform's typical Liberty. Every OpenROAD step loads two corners (`CORNERS = slow fast`):
ss at 100 C and 1.60 V, and ff at -40 C and 1.95 V. These are the kit's slowest and fastest
sky130_fd_sc_hd views that bracket our 1.62 to 1.98 V supply, since the kit has no 125 C view.

The SDC clocks the logic at 20.48 MHz with 0.2 ns of setup and 0.05 ns of hold uncertainty, and
derates cells and nets by 5% early and late. CMP is given an input delay of 0.2 to 1.5 ns from the
rising edge, which covers the comparator's 0.40 to 1.13 ns at the four corners. The half-period
paths from CMP into cmp_q and from cmp_q into the count and the code are therefore timed. The
settings, RST_N and the outputs take 20% of the period.

The stock final report gives only the worst slack over both corners. The flow therefore sources
`flow/corner_slack.tcl` after its final report (POST_FINAL_REPORT_TCL), which writes each corner's
worst setup and hold slack over every path group, recovery and removal included, from the same
session after the SPEF is read. The route violations are the route metrics' DRC count, checked
against the DRC report, and the antenna figure is the net count of the check after detailed routing.
The script fails when the flow stops or a report is missing or not understood.

| row | figure | limit | result |
|---|---|---|---|
| route_violations | detailed-route violations | 0 | 0 |
| antenna_violations | antenna violations | 0 | 0 |
| setup_slow | worst setup slack, slow (ns) | at least 0 | 12.984 |
| hold_slow | worst hold slack, slow (ns) | at least 0 | 0.389 |
| setup_fast | worst setup slack, fast (ns) | at least 0 | 20.819 |
| hold_fast | worst hold slack, fast (ns) | at least 0 | 0.139 |

The figures come from `signoff sim signoff/amistep.toml flow`, which took 2.1 minutes on two cores.
The routed logic has 475 cells (32 flip-flops and 31 buffers added by repair) in 3652 um2 at 42% utilisation.
The worst setup path runs from cmp_q on the falling edge through the count adder and the decision
into code[4] on the next rising edge. The worst hold check is the removal of the slot counter's
reset against the released reset at the fast corner.

## Design failures and fixes

- **First sample after a code change.** The comparator decides on the rising edge at which the
  code changes, so that sample saw the old gain but was counted in the new window. With the repeat
  rule this biased a window towards "still past N", and the acquire loop hunted over three codes
  (17 to 19, 1.12 dB off). Each window now drops its first slot.
- **Acquire target truncated.** N_A >> 3 moved the acquire setpoint by -0.35 dB at N_A = 127. The
  target is now rounded, (N_A + 4) >> 3.
- **Reset released asynchronously.** RST_N rising close to a clock edge could release the flops on
  different cycles. Two flops now release it on the clock.
