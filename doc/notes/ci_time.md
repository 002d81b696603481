# CI time

The design review's finding LM4 asks that CI stay within 30 minutes on 8 cores, and the review of the second output (SO4) that the spec check's summed run time fall to half of commit 538a3cf's, measured on one machine. Neither is met. The clean-clone CI run of commit 0351e4e took 61.4 minutes on another machine, 3,412 s of it in the spec check of ldo.toml, whose runs summed to 26,938 s; on this machine the spec check of 538a3cf sums to 13,526 s and that of commit 832f76c to 14,666 s (attempt 2). The row ci_time stays in signoff/pending.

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

Eight at once do half the work of four. The same eight runs held to four CPUs with taskset took 405 s, so the loss is in the machine, not in the number of processes. `signoff run -j N` and `signoff sim -j N` set how many runs go side by side; attempt 3 below times four against eight on the whole spec check.

## Attempt 1: a coarser print step on the long transients
ngspice caps its time step at the print step, so the 60 us start-up transient at 5 ns takes at least 12,000 steps. Every nominal and mismatch deck of the CI run of commit 0351e4e was re-run by hand with the step raised: startup, bias_startup, out2_startup and cross_enable at 20 ns, regulate at 10 ns (121 runs in all).

- Alone, the start-up deck ran in 21 s instead of 60 s; the start-up error 20 us after EN agreed to three figures, and regulate's output means to five.
- 6 of the 60 start-up mismatch runs stopped with 'timestep too small', at node vref in five and at node en in one, at 3.5 to 4.2 us during the power-up ramp or at 16.3 us just after EN, where they had run to the end at 5 ns.
- bias_startup's settling time is read on the print-step grid, so at 20 ns every tt mismatch sample read 0.155 us where 5 ns gave 0.165 to 0.175 us: the row would no longer see mismatch.
- The second output's start-up overshoot read up to 11 % lower (0.180 against 0.203 % at ss_cold, 2 mA), and the shift of VOUT on EN2 up to 2 % higher; at 10 ns the overshoot read 0.190 %.

Result: not taken. Only out2_startup, cross_enable and regulate would keep working, and they would save about 3,000 run-seconds, some 7 minutes, at a loss of accuracy on the peak rows. The benches keep their steps.

## Attempt 2: each long transient's own maximum step, shorter windows, and KLU
ngspice caps its time step at the print step unless `tran` names a maximum step of its own, so a deck can keep its print step, and the resolution of every figure read from it, while the step grows where nothing moves. Each change below was first tried on one bench at one corner with `signoff sim`, with the figures compared to the deck before it, and kept only where the figures held:

| Bench | Before (538a3cf) | Now | Alone, at tt on the extracted cells |
|---|---|---|---|
| regulate | `tran 2n 63u uic` | `tran 2n 63u 0 25n uic` | 226 s to 25 s, the same figures |
| bias_startup | `tran 5n 35u uic` | `tran 5n 35u 0 15n uic` | at 25 ns one of 10 tt samples stopped at node vref near 3.4 us; at 15 ns all ran |
| out2_startup | `tran 5n 30u` | `tran 5n 30u 0 25n`, trtol 3 | 37.6 s to 15.4 s, the figures within their last printed figure |
| cross_enable | `tran 5n 35u` | `tran 5n 35u 0 25n`, trtol 3 | 44 s to 19 s; the shift of VOUT on EN2 read 5.042 against 5.015 mV |
| quiescent, quiescent2 | `tran 10n 10u` | `tran 10n 10u 0 100n` | 28 s to 13.6 s, the same figures |
| trim_search | step at the print step | 25 ns maximum step | at least three points in each half of the settled window |
| budget | the 40-copy deck with ngspice's default solver | `.option klu` | |
| startup | `tran 5n 60u uic` | `tran 5n 50u uic`, final value read from 45 to 50 us | the output is settled to a few uV 30 us after EN |

Tried and not taken:
- startup with a maximum step of 25, 20, 15, 12 or 10 ns (13.6 s alone against 49.5 s at 5 ns at tt, with the same figures), or with trtol at 3, or with abstol at 1e-11: in whole spec checks and in `signoff sim` at ss_cold, 1 of 66 runs (15 ns), 3 of 22 (12 ns) and 1 of 22 (10 ns, and 10 ns with abstol) stopped with 'timestep too small' at node vref near 4.2 us, where VIN passes 0.8 V on its ramp and the trim selector's receivers and inverters begin to switch. At the 5 ns print step every run of three spec checks ran through. The start-up stays at 5 ns and is now 34 % of the summed time.
- load_step, cross_load and trim with a maximum step above their print step: the peaks that their rows read moved (undershoot by 0.16 to 1.2 mV; the trim transient's excursion from 0.12 to 0.24 mV at 25 ns, for 10 % less time).
- model with a 2 ns maximum step: it halved the transistor runs' time but read either output's undershoot 0.16 mV deeper at tt, the figure that the model is compared with.
- starting the start-up benches from an operating point with VIN up and EN low, which would drop their power-up ramp: with both enables low that operating point still falls back in about one run in ten over mismatch (design note "Operating point with a channel, a receiver or the bias disabled").

The SO3 change, every VOUT bench on ldo_dual rather than ldo_regulator, adds channel 2's devices to every run, and the op_states and op_supply benches add 15 runs.

### Result
Both trees ran `signoff run signoff/ldo.toml --only spec` with the sign-off's default of eight runs side by side on this 8-CPU machine, one after the other on 2026-12-25 with nothing else running: commit 832f76c from 15:35 and commit 538a3cf (a worktree with its own build/venv, GDS and gate netlist) from 16:11. The tables are in the datasheet, section Bench run times.

| Tree | Spec check | Summed run time | Runs |
|---|---|---|---|
| 538a3cf | 1,804 s | 13,526 s | 704 |
| 832f76c | 2,017 s | 14,666 s | 719 |

The summed time is 1.08 times 538a3cf's, not half. The steps saved what the trials showed (regulate 428 to 88 s, out2_startup 1,858 to 891 s, cross_enable 173 to 74 s, quiescent and quiescent2 92 to 43 s, bias_startup 473 to 376 s), but the whole analog in every VOUT bench (SO3) about doubled the short benches (accuracy 613 to 1,161 s, loop 86 to 223 s, load_step 139 to 262 s, operating 131 to 261 s, en_trip 60 to 188 s without rshunt), and the start-up, which had to keep its 5 ns step, went from 3,905 to 4,961 s with channel 2 present. The row ci_time stays open.

### Figures before and after
The table compares every row that a changed bench reads, least and greatest over the nominal runs and samples at each corner, from the values.csv of the two spec checks above (generated by doc/compare_runs.py). The two trees differ in more than the steps: the holds of the design note "Operating point with a channel, a receiver or the bias disabled", the N1 hold of the design note "Output kick when a channel is disabled", the whole analog in every VOUT bench (design note "VOUT benches on the whole analog"), and the nodesets. The holds add devices to the core, so every mismatch sample draws other values, and the mismatch columns compare different samples.

| Row | Corner | Before (values) | After (values) |
|---|---|---|---|
| bias_startup | ff_hot | 0.145 (1) | 0.68 (1) |
| bias_startup | ss_cold | 0.24 (1) | 1.325 (1) |
| bias_startup | tt | 0.17 (1) | 0.855 (1) |
| bias_startup_mismatch | tt | 0.165 to 0.175 (10) | 0.825 to 0.89 (10) |
| cross_vout2_on_en | ff_hot | 6.0793 to 6.9146 (2) | 7.5144 to 8.5921 (2) |
| cross_vout2_on_en | ss_cold | 4.0258 to 5.0872 (2) | 5.1102 to 6.0867 (2) |
| cross_vout2_on_en | tt | 5.0155 to 6.1376 (2) | 6.3046 to 7.3979 (2) |
| cross_vout_on_en2 | ff_hot | 2.7667 to 5.0159 (4) | 1.5413 to 4.9758 (4) |
| cross_vout_on_en2 | ss_cold | 2.1901 to 3.1684 (4) | 1.2785 to 2.3914 (4) |
| cross_vout_on_en2 | tt | 2.6276 to 3.9513 (4) | 1.4619 to 3.1832 (4) |
| error_budget | ff_hot | 21.085 (1) | 23.42 (1) |
| error_budget | ss_cold | 21.133 (1) | 23.104 (1) |
| error_budget | tt | 21.111 (1) | 23.263 (1) |
| function | ff_hot | 1.7994 to 1.7998 (2) | 1.7994 to 1.7998 (3) |
| function | ss_cold | 1.7981 to 1.799 (5) | 1.798 to 1.7991 (5) |
| function | tt | 1.799 to 1.7995 (3) | 1.799 to 1.7995 (4) |
| function_typical | tt | 1.799 to 1.7995 (3) | 1.799 to 1.7995 (4) |
| quiescent | tt | 167.12 (1) | 167.12 (1) |
| regulate_before_enable | ff_hot | 3.1852e-06 (1) | 3.1848e-06 (1) |
| regulate_before_enable | ss_cold | -1.5834e-11 (1) | 8.0827e-11 (1) |
| regulate_before_enable | tt | 1.5286e-08 (1) | 1.5448e-08 (1) |
| regulate_lowest | ff_hot | -0.0032653 (1) | -0.0030757 (1) |
| regulate_lowest | ss_cold | -0.0020317 (1) | -0.0018542 (1) |
| regulate_lowest | tt | -0.0026369 (1) | -0.0024751 (1) |
| startup_overshoot | ff_hot | 4.4653e-09 to 5.557e-09 (2) | 1.4438e-12 to 1.8259e-12 (2) |
| startup_overshoot | ss_cold | 1.5225e-05 to 1.5229e-05 (2) | 0.00080854 to 0.00080891 (2) |
| startup_overshoot | tt | 8.0164e-09 to 1.235e-08 (2) | 2.1134e-06 to 2.1236e-06 (2) |
| startup_overshoot_mismatch | ff_hot | 1.2345e-14 to 1.2092e-07 (20) | 0 to 1.0719e-07 (20) |
| startup_overshoot_mismatch | ss_cold | 1.5186e-05 to 1.8276e-05 (20) | 0.00073014 to 0.00096531 (20) |
| startup_overshoot_mismatch | tt | 3.9703e-09 to 1.6765e-08 (20) | 1.9036e-06 to 2.8176e-06 (20) |
| startup_settle | ff_hot | 1.1253e-06 to 1.1329e-06 (2) | 1.3031e-06 to 1.3131e-06 (2) |
| startup_settle | ss_cold | 0.10941 to 0.10946 (2) | 0.12381 to 0.12387 (2) |
| startup_settle | tt | 0.0024432 to 0.002444 (2) | 0.002701 to 0.0027017 (2) |
| startup_settle_mismatch | ff_hot | 1.0207e-06 to 1.4838e-06 (20) | 1.0997e-06 to 1.876e-06 (20) |
| startup_settle_mismatch | ss_cold | 0.10749 to 0.12671 (20) | 0.11092 to 0.14207 (20) |
| startup_settle_mismatch | tt | 0.0024054 to 0.0028566 (20) | 0.0024447 to 0.0032057 (20) |
| trim_range_down | ff_hot | 3.856 (1) | 3.8559 (1) |
| trim_range_down | ss_cold | 3.8401 (1) | 3.84 (1) |
| trim_range_down | tt | 3.8487 (1) | 3.8486 (1) |
| trim_range_up | ff_hot | 3.6362 (1) | 3.6361 (1) |
| trim_range_up | ss_cold | 3.6199 (1) | 3.6199 (1) |
| trim_range_up | tt | 3.6286 (1) | 3.6285 (1) |
| trim_step | ff_hot | 0.46597 to 0.53556 (15) | 0.46596 to 0.53556 (15) |
| trim_step | ss_cold | 0.46396 to 0.53308 (15) | 0.46394 to 0.53308 (15) |
| trim_step | tt | 0.46504 to 0.5344 (15) | 0.46503 to 0.5344 (15) |
| trim_step_mismatch | ff_hot | 0.45482 to 0.54759 (300) | 0.46083 to 0.5477 (300) |
| trim_step_mismatch | ss_cold | 0.45281 to 0.54512 (300) | 0.45881 to 0.54522 (300) |
| trim_step_mismatch | tt | 0.45389 to 0.54644 (300) | 0.4599 to 0.54655 (300) |
| trimmed_output | ff_hot | 0.17149 (1) | 0.16518 (1) |
| trimmed_output | ss_cold | 0.96642 (1) | 0.93965 (1) |
| trimmed_output | tt | 0.4753 (1) | 0.45877 (1) |
| trimmed_output_mismatch | ff_hot | 0.1465 to 4.3388 (20) | 0.1255 to 4.3953 (20) |
| trimmed_output_mismatch | ss_cold | 0.45897 to 4.4659 (20) | 0.62988 to 4.3732 (20) |
| trimmed_output_mismatch | tt | 0.054554 to 4.1718 (20) | 0.63828 to 4.4165 (20) |
| vout2_quiescent | tt | 98.683 (1) | 98.683 (1) |
| vout2_soft_start_vref_current | ff_hot | 0.86975 to 0.86976 (2) | 0.86961 to 0.86961 (2) |
| vout2_soft_start_vref_current | ss_cold | 0.40707 to 0.4071 (2) | 0.40683 to 0.40683 (2) |
| vout2_soft_start_vref_current | tt | 0.57074 to 0.57074 (2) | 0.57056 (2) |
| vout2_startup_overshoot | ff_hot | 0.042031 to 0.045314 (2) | 0.027394 to 0.039398 (2) |
| vout2_startup_overshoot | ss_cold | 0.14482 to 0.20271 (2) | 0.12271 to 0.15313 (2) |
| vout2_startup_overshoot | tt | 0.091545 to 0.11362 (2) | 0.058362 to 0.069565 (2) |
| vout2_startup_overshoot_mismatch | ff_hot | 0.034654 to 0.049557 (10) | 0.025729 to 0.030248 (10) |
| vout2_startup_overshoot_mismatch | ss_cold | 0.19261 to 0.22263 (10) | 0.14064 to 0.16139 (10) |
| vout2_startup_overshoot_mismatch | tt | 0.10323 to 0.12402 (10) | 0.055989 to 0.067439 (10) |
| vout2_startup_settle | ff_hot | 8.3794e-07 to 8.8002e-07 (2) | 8.6692e-07 to 9.0127e-07 (2) |
| vout2_startup_settle | ss_cold | 0.056633 to 0.056661 (2) | 0.05665 to 0.056679 (2) |
| vout2_startup_settle | tt | 0.0015499 to 0.0015504 (2) | 0.0015498 to 0.0015504 (2) |
| vout2_startup_settle_mismatch | ff_hot | 7.5943e-07 to 9.4089e-07 (10) | 8.8411e-07 to 1.074e-06 (10) |
| vout2_startup_settle_mismatch | ss_cold | 0.052828 to 0.062592 (10) | 0.054729 to 0.062405 (10) |
| vout2_startup_settle_mismatch | tt | 0.0014212 to 0.0016986 (10) | 0.0014941 to 0.0017454 (10) |
| vout_before_enable | ff_hot | 9.0948e-07 to 3.1852e-06 (2) | 9.0937e-07 to 3.1848e-06 (2) |
| vout_before_enable | ss_cold | -1.5957e-11 to -4.4794e-12 (2) | 2.1465e-11 to 8.0826e-11 (2) |
| vout_before_enable | tt | 4.2299e-09 to 1.5287e-08 (2) | 4.2747e-09 to 1.5448e-08 (2) |
| vout_lowest | ff_hot | -0.0032583 to -0.0010578 (2) | -0.0030757 to -0.00098646 (2) |
| vout_lowest | ss_cold | -0.0020293 to -0.00059383 (2) | -0.0018491 to -0.0005355 (2) |
| vout_lowest | tt | -0.0026341 to -0.00080848 (2) | -0.0024685 to -0.00075108 (2) |

What moved beyond its last printed figure, and why:
- bias_startup, 0.17 to 0.855 us at tt and 0.24 to 1.325 us at ss_cold: channel 2's 4 pF on VBN (SO3); the step alone passed every tt sample, and the ramp deck gave the same 0.86 us.
- startup_settle, 0.109 to 0.124 % at ss_cold and 0.0024 to 0.0027 % at tt: channel 2 present; two hand runs with channel 2 present and disabled before the change gave 0.125 % and 0.0027 % (datasheet, Not run, in its earlier form). startup_overshoot at ss_cold rose from 0.000015 to 0.0008 % (0.27 to 14.5 uV); with channel 2 present this change was not separated from the others.
- cross_vout2_on_en, 5.0 to 6.1 mV at tt before and 6.3 to 7.4 mV after: in the trial of the step alone the figure read 5.042 against 5.015 mV at tt, so the rest comes with the circuit's changes (the holds and the N1 hold change what EN's edges move).
- cross_vout_on_en2 fell, and vout2_startup_overshoot fell from 0.09 to 0.11 % to 0.06 to 0.07 % at tt: with the N1 hold channel 2 no longer kicks on its own enable's edges.
- trimmed_output and the mismatch rows: other samples, as said above. error_budget, 21.1 to 23.3 mV: the 40 copies' amplifiers hold the new devices, so the fixed seed falls on other draws, as happened before in the datasheet's section Error budget.
- regulate_before_enable at ss_cold, -1.6e-11 to 8.1e-11 V: both are ngspice's residue at 0 V.

## Attempt 3: four runs side by side instead of eight
The Makefile was set to `-j 4` and the clean-clone CI run of commit 239ef56 (16:42 on 2026-12-25, only the system directories on PATH and an empty HOME) ran the spec check of ldo.toml with it. 47 minutes in (2,820 s), 21 of its 27 benches had started, while the whole check of the same benches at eight side by side had taken 2,017 s (attempt 2). From then on the machine also ran `make crossings` and a clean-clone `make`; the check ended at 3,303 s, and the CI run passed in 3,541 s (`make test` 3,521 s), so neither end is a clean measure of four, but four were already slower than eight at 2,820 s. Result: not taken; the Makefile leaves the number to the sign-off, which starts one run per core. So on this machine the whole check did not gain what the start-up deck alone showed on the earlier one; why was not traced (a guess, not checked: the long single runs, trim, budget, model and cross_load, wait longer behind the short ones with four slots).

Attempts left open: starting the start-up benches from an operating point once it converges over mismatch with both enables low, which would drop the 5 ns power-up ramp from 66 runs; and moving rows of the same bench into one deck.
