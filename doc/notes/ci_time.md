# CI time

The design review's finding LM4 asks that CI stay within 30 minutes on 8 cores. It does not: the clean-clone CI run of commit 0351e4e took 61.4 minutes, 3,412 s of it in the spec check of ldo.toml, whose runs sum to 26,938 s (datasheet, section Bench run times). The row ci_time stays in signoff/pending.

## Where the time goes
The locked rows' benches alone sum to 13,162 run-seconds, 7,935 of them in the 66 start-up transients; the trim's benches add 7,071 s and the second output's 6,269 s. The clean-clone CI run of commit f86ed71 took 28.0 minutes with the trim's rows, but the same start-up bench (commit 878fb65, re-run here in a worktree) now takes 124 to 155 s a run against 55 s then.

Measured here, with the start-up deck at tt and 5 mA (20 ns print step) copied N times and run side by side, one ngspice thread each:

| Runs side by side | Wall time |
|---|---|
| 1 | 21 s |
| 2 | 23 s |
| 4 | 27 s |
| 6 | 58 s |
| 8 | 114 s |

Eight at once do half the work of four. The same eight runs held to four CPUs with taskset took 405 s, so the loss is in the machine, not in the number of processes. The sign-off command chooses how many runs it starts, and that is not ours to change.

## Attempt 1: a coarser print step on the long transients
ngspice caps its time step at the print step, so the 60 us start-up transient at 5 ns takes at least 12,000 steps. Every nominal and mismatch deck of the CI run of commit 0351e4e was re-run by hand with the step raised: startup, bias_startup, out2_startup and cross_enable at 20 ns, regulate at 10 ns (121 runs in all).

- Alone, the start-up deck ran in 21 s instead of 60 s; the start-up error 20 us after EN agreed to three figures, and regulate's output means to five.
- 6 of the 60 start-up mismatch runs stopped with 'timestep too small', at node vref in five and at node en in one, at 3.5 to 4.2 us during the power-up ramp or at 16.3 us just after EN, where they had run to the end at 5 ns.
- bias_startup's settling time is read on the print-step grid, so at 20 ns every tt mismatch sample read 0.155 us where 5 ns gave 0.165 to 0.175 us: the row would no longer see mismatch.
- The second output's start-up overshoot read up to 11 % lower (0.180 against 0.203 % at ss_cold, 2 mA), and the shift of VOUT on EN2 up to 2 % higher; at 10 ns the overshoot read 0.190 %.

Result: not taken. Only out2_startup, cross_enable and regulate would keep working, and they would save about 3,000 run-seconds, some 7 minutes, at a loss of accuracy on the peak rows. The benches keep their steps.

Attempts left open: running fewer ngspice processes at once, which only the sign-off command can choose; shorter start-up transients, which would change the locked rows' measuring windows.
