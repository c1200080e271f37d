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

## Design failures and fixes

- **First sample after a code change.** The comparator decides on the rising edge at which the
  code changes, so that sample saw the old gain but was counted in the new window. With the repeat
  rule this biased a window towards "still past N", and the acquire loop hunted over three codes
  (17 to 19, 1.12 dB off). Each window now drops its first slot.
- **Acquire target truncated.** N_A >> 3 moved the acquire setpoint by -0.35 dB at N_A = 127. The
  target is now rounded, (N_A + 4) >> 3.
- **Reset released asynchronously.** RST_N rising close to a clock edge could release the flops on
  different cycles. Two flops now release it on the clock.
