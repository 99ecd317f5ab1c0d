# Convergence of the long transients

ngspice's chgtol is the charge floor of its truncation-error control. Its default of 10 fC is the charge of about 45 ps of phase error at 224 uA, far above a pump's charge a cycle near lock, so the time step never followed the few fC that set the loop's small-signal rates. Every deck whose figure rests on such charges now takes its options from `sim.spice.charge_options` (method=trap chgtol=1e-16): the loop deck and every bench built on it (kick, cold start, ripple), the model's pump, climb and step decks, the pump budget, rail and rail-rate benches, and the hand-run pump decks of bench/cpump.py. tests/test_charge_options.py fails any of those decks without the shared options.

Two more differences between hand runs and CI came out of this work:

- signoff gives its command benches an ngspice start-up file (SPICE_USERINIT_DIR) with hsa behaviour, ten-digit output and no model check. Hand runs read none, so a bench run by hand and the same bench in CI fitted different dummy minima at tt (design review V5). sim/spice.py now points hand runs at sim/ngspice/.spiceinit, which holds the same lines.
- ngspice writes a breakpoint's time twice in some runs. sim.measure.merge_repeated keeps the last sample of each repeated time, and sim.spice.read_wrdata applies it, so a run is no longer refused for it.

## Check

bench/convergence.py runs one bench at one corner under one setting, each in its own folder under build/convergence/, and reports every figure's move:

- base: the options as signed off.
- step: CONVERGENCE=step halves the largest step of every charge deck (the loop deck's 10 ps print step, which sets ngspice's TMAX, and the 20 ps TMAX of the fit decks).
- reltol: CONVERGENCE=reltol adds reltol=1e-4.

A figure passes when it moves by under 5% of its base figure under both settings. Static timing offsets (pfd1 and pfd2 errors, the split of the halves) are held to 1 ps instead. A figure missing from a run fails.

The runs used commit cffc092's benches (the loop bench's own fit, the committed fits for the kick bench), the extracted line and every other block as its schematic, one ngspice thread a deck, at most eight decks at once on 8 cores.

## Loop bench

150 cycles from the presets at 500 MHz. Settling is the last cycle outside 10% of the step.

| Corner | Figure | base | step | reltol |
|---|---|---|---|---|
| tt | pfd1 error (ps) | 5.749 | 5.577 | stopped |
| tt | pfd2 error (ps) | 7.250 | 6.363 | stopped |
| tt | split (ps) | 4.314 | 2.570 | stopped |
| tt | settling, transistors / model (ns) | 58.69 / 58.00 | 58.69 / 58.00 | stopped |
| ss_hot | pfd1 error (ps) | 4.301 | 4.102 | no run |
| ss_hot | pfd2 error (ps) | 14.74 | 14.74 | no run |
| ss_hot | split (ps) | 27.51 | 27.17 | no run |
| ss_hot | settling, transistors / model (ns) | 68.83 / 74.00 | 68.83 / 72.00 | no run |
| ff_cold | pfd1 error (ps) | 6.765 | 7.094 | stopped |
| ff_cold | pfd2 error (ps) | 21.85 | 21.07 | stopped |
| ff_cold | split (ps) | 26.33 | 25.24 | stopped |
| ff_cold | settling, transistors / model (ns) | 56.58 / 64.00 | 56.58 / 64.00 | stopped |

The settling times do not move at all, and neither does the verdict of the specification's settling row (1.2%, 7.5% and 13.1% of the 20%). The static errors move by up to 0.89 ps, inside 1 ps, but the split at tt moves by 1.74 ps and at ff_cold by 1.09 ps. The split is 2ε2 − ε1 plus the line's own offsets, so it carries twice pfd2's move.

The tt run has not finished settling when its last 32 cycles are read. Measured again from the same run cut to fewer cycles (`bench/loop.py --reuse --cycles N`), the pfd1 error is 7.34 ps over cycles 68 to 100, 6.42 ps over 78 to 110 and 5.75 ps over 118 to 150, and at ss_hot 2.85, 3.75 and 4.30 ps. The error overshoots to about 17 ps near 100 ns at tt and then decays slowly. A small change of the step moves the run along this tail, which is why the static figures move more than a settled lock would. The deck was not lengthened, because each cycle costs 10 to 15 s of CPU.

At ss_hot the reltol run stopped in the loop bench's own fit. With reltol 1e-4 the step deck's operating point started pump two's dummy 0.22 V away from pump one's, the two had not met by the step, and the follower fit ended on its damping floor (6.5e9 rad/s, 0.010), which the fit now refuses. The base and step runs of the same deck start both dummies together. No reltol figure was taken at ss_hot.

The reltol runs at tt and ff_cold finished their fits (2,630 and 3,160 s of CPU) but their loop decks were stopped unfinished after 4,040 and 2,590 s of CPU, to leave the machine to a CI run, so the table has no reltol figure. With reltol 1e-4 the loop deck takes more than twice the CPU of the base run.

CPU of the loop deck: 1,878, 1,487 and 2,300 s at tt, ss_hot and ff_cold (base) and 2,527, 2,432 and 2,681 s (step). Each fit took 1,070 to 1,250 s (base), 1,000 to 1,540 s (step) and 2,630 to 3,160 s (reltol).

## Fits

make fits on the shared options, with the dummy follower fitted from fifteen starts. The committed fits and the loop bench's own base fits of the same commit are identical at tt, ss_hot and ff_cold (WN1, WN2, Q, fn, the lock point and both dummies to four digits). At tt pump two's dummy lands on 41.6 fF, 1.60e8 rad/s and damping 0.35, where the old committed fit had found 650 fF and 0.99.

The follower has no zero, so the dip at the start of each step trace stays in its rms miss: 1.2 to 1.4 mV at tt, 4.2 to 5.6 mV at ss_hot and 5.2 to 8.2 mV at ff_cold on a 20 mV step. A fit that misses by more than half of the step, or ends on a bound, fails.

Because the two are identical and each fit now takes 1,070 to 1,250 s of CPU, the loop bench reads the committed fit of its corner (as the kick bench does) and fails when the fit is older than the cells, top or layout it was made from; `bench/loop.py --fresh` fits afresh. The runs of the table above were made with the bench's own fit, before this change. The model bench now does the same (`bench/model.py --fresh` fits afresh), so no CI bench repeats a whole fit. The rates bench still simulates the lock point's line, pump and node tables and the four dummy steps at every corner in CI, and the filter fault is aimed at it.

A fit stays stale-checked only against the cells, top and layout that it hashes. A change to the fit's own decks (model/fit.py, sim/) is not detected, and needs make fits by hand.

The rates bench runs the dummy step in the wide setting as well, which the fit does not. At ff_cold (signoff sim of the rates bench on this code) the wide setting's follower on node 1 rings at a damping near 0.02 and misses its trace by 12.25 mV rms on the 20 mV step, over the half-step limit, so the fit is refused. The bench used to stop there, and with it the Q and fn rows at ff_cold, which is why CI's run of commit 0da6a6b failed rates_q. It now prints the refusal and no dummy figure (the three dummy rows are on the pending list and are not measured at ff_cold) and goes on to Q 0.7444 and fn 8.967 MHz. A follower refused in the lock setting would stop the model's fit, as before.

## Solver

The loop deck, and so the kick, cold-start and ripple decks, use KLU, ngspice's sparse solver (`.options klu`). The loop deck at tt, 30 cycles from the presets on commit 0da6a6b's deck: 256 s of CPU with KLU against 327 s without, 7,411 against 7,409 time points, and vc1 and vc2 within 0.20 and 0.32 mV of each other over the whole run (1.2075 V and 0.8140 V at its end). The whole loop bench at ff_cold on KLU (signoff sim of commit d81fed4, committed fit): pfd1 error 6.762 ps, pfd2 error 21.831 ps, split 26.295 ps and settling 56.58 / 64.00 ns, against 6.765, 21.85, 26.33 and 56.58 / 64.00 in the base run without it, for 1,741 s of CPU against 2,300 s. The kick bench on KLU (CI's sign-off run of commit 87b805f) moves further: Q 0.713, 0.789 and 0.954 at tt, ss_hot and ff_cold against 0.700, 0.788 and 0.940 in the base runs, WN1 2.94e7, 4.10e7 and 4.62e7 rad/s against 2.87e7, 4.10e7 and 4.52e7, and the model's rate error 18.2, 9.1 and 48.5% against 16.6, 9.1 and 47.5%. A change of the linear solver alone, which leaves the loop bench's figures within 0.04 ps, moves tt's and ff_cold's kick rates by 2%, another sign that those kick figures rest on differences that the simulator resolves only roughly. The tables above were run without KLU. KLU breaks .noise (tool notes), and none of these decks runs it; the fit decks keep the default solver.

## Kick bench

Three decks a corner (quiet, vc1 kicked, vc2 kicked), each from the fit's lock point at the band of the search with the presets open, 20 fC half a period after the 20th reference edge, 87 cycles. The quiet run's lock is its mean over its last 16 cycles.

| Corner | Figure | base | step | reltol |
|---|---|---|---|---|
| tt | WN1, WN2 (rad/s) | 2.87e7, 5.85e7 | no run | no run |
| tt | Q, fn | 0.700, 6.51 MHz | no run | no run |
| ss_hot | WN1, WN2 (rad/s) | 4.10e7, 6.60e7 | no run | no run |
| ss_hot | Q, fn | 0.788, 8.28 MHz | no run | no run |
| ff_cold | WN1, WN2 (rad/s) | 4.52e7, 5.11e7 | 3.71e7, 5.54e7 | stopped |
| ff_cold | Q, fn | 0.940, 7.65 MHz | 0.818, 7.21 MHz | stopped |
| ff_cold | residual, undershoot | 27.6%, 3.2% | 26.5%, 0.1% | stopped |
| ff_cold | model rates, model lock | 47.5%, 116.1 mV | 36.2%, 114.7 mV | stopped |

The reltol run at ff_cold was stopped unfinished after about 1,320 s of CPU a deck, to leave the machine to a CI run.

At ff_cold chgtol at 0.1 fC is not enough: halving the step still moves WN1 by 18% and Q from 0.940 to 0.818, and the kick_q row misses at the base setting. What moves is vc1's decay after its kick, as on the default options. The kick rows at ff_cold are on the pending list with both figures, and the bench has not yet moved to a step that the check shows converged. The quiet run at ff_cold is still settling when the kicks land. Its vc1, from the fit's lock point of 0.864 V, is 0.954 V at the kick (cycle 20), 0.967 V 25 ns later and 0.975 V from about 90 ns on, a first-order approach with a time constant near 25 ns (1/WN1); vc2 and the pumps' dummy, bias and replica nodes sit within 5 mV of their end from cycle 15 on. The model's lock point lies 116 mV from the transistors' at ff_cold against 60 and 68 mV at tt and ss_hot, so ff_cold's kicks land furthest from a settled lock, and the kicked run less the quiet one is a difference of two runs along a moving, slightly nonlinear path. This is offered as the likely reason that ff_cold alone moves with the step, not shown: no run with a later kick or a closer start was made. The kick_model_lock row (the model's lock point within 30 mV) is what would put the start on the lock, and it is open.

### With the step halved at tt and ss_hot, on KLU

`bench/convergence.py run --bench kick --corner C --setting step` on commit 4210303's benches (the kick bench as in CI, committed fits, KLU), against CI's sign-off run of commit 6d5d0c0 as the base, which runs the same kick bench with signoff's corner header:

| Corner | Figure | base (CI) | step | moved |
|---|---|---|---|---|
| tt | WN1, WN2 (rad/s) | 2.935e7, 5.768e7 | 3.188e7, 6.128e7 | +8.6%, +6.2% |
| tt | Q, fn | 0.7134, 6.549 MHz | 0.7213, 7.035 MHz | +1.1%, +7.4% |
| tt | residual, undershoot | 17.83%, 0 | 18.06%, 0 | +1.3%, none |
| tt | model rates, model lock | 18.20%, 59.8 mV | 11.26%, 57.3 mV | -38%, -4.2% |
| ss_hot | WN1, WN2 (rad/s) | 4.099e7, 6.588e7 | 4.085e7, 6.621e7 | -0.3%, +0.5% |
| ss_hot | Q, fn | 0.7888, 8.27 MHz | 0.7855, 8.277 MHz | -0.4%, +0.1% |
| ss_hot | residual, undershoot | 17.87%, 0 | 17.44%, 0 | -2.4%, none |
| ss_hot | model rates, model lock | 9.12%, 67.6 mV | 8.81%, 68.2 mV | -3.4%, +0.9% |

ss_hot is converged in the step: every figure moves by under 5%. tt is not: both rates rise by 6 to 9% with the step halved, so fn moves by 7.4% and the model's rate error, a difference of two rates, from 18.2% to 11.3%; Q, the square root of their ratio, moves by 1.1%. Together with ff_cold's 18% on WN1, the kick rates at the 10 ps step are converged only at ss_hot, and the kick bench has not moved to a setting that converges at all three corners; With the step halved a deck took 1,238 to 1,292 s of ngspice CPU at tt and 1,141 to 1,165 s at ss_hot, about 1.1 to 1.3 times the base decks, against 1,540 to 4,690 s at ff_cold without KLU. (The bench's own per-deck CPU lines summed the usage of every child that had ended, so with three decks side by side they gave up to 3,800 s; the bench now prints each deck's own figure.) With reltol 1e-4 at ss_hot (commit ad32ce7, whose decks are those of 4210303; 2,476 to 2,508 s of CPU a deck) the figures are WN1 4.102e7 and WN2 6.694e7 rad/s, Q 0.7828, fn 8.34 MHz, residual 17.15%, no undershoot, the model's rate error 9.19% and its lock 68.6 mV: every kick figure at ss_hot moves by under 5% under both settings (`bench/convergence.py report --bench kick`, largest move 4.0% on the residual). The reltol run at tt was not made.

### A start at the transistors' own lock

A lock run of 200 cycles gave the transistors' lock at each corner to within 0.3 mV (doc/notes/loop-lock-start.md), 57 mV (tt, vc1), 70 mV (ss_hot, vc2) and 111 mV (ff_cold, vc1) from the fit's points. Decks started there lose one reference edge when the detectors arm in lock, and vc1 jumps by about 0.37 V at tt; four ways round it were tried by hand and none kept the quiet run within a few mV. The kick decks therefore still start at the fit's lock point, and the drift above stays.

CPU of one kick deck: 1,090 to 1,160 s (tt), 860 to 930 s (ss_hot) and 1,330 to 1,390 s (ff_cold) at base; 1,540 to 4,690 s at ff_cold with the step halved.

## From the settled state

The kick decks and the loop bench's lock deck now go on from every node of a settled run, committed by make locks (doc/notes/loop-lock-start.md). The runs below are `bench/convergence.py run` on this change's benches (committed fits, KLU), except where named.

### Loop bench

Static figures from the 40-cycle lock deck's last 32 cycles; settling from the 80-cycle step from the presets, to the lock deck's mean error. The step column ran with CONVERGENCE=step and the committed fit (`bench/loop.py`, not `--fresh`), so its model settling is the base fit's; its transistor figures are those of the halved step.

| Corner | Figure | base | step | moved |
|---|---|---|---|---|
| tt | pfd1, pfd2 error (ps) | 5.670, 7.180 | 5.802, 6.448 | 0.13, 0.73 ps |
| tt | split (ps) | 4.006 | 2.844 | 1.16 ps |
| tt | settling, transistors / model (ns) | 58.70 / 58.00 | 58.69 / 58.00 | none |
| ss_hot | pfd1, pfd2 error (ps) | 4.316, 14.789 | 4.242, 14.757 | 0.07, 0.03 ps |
| ss_hot | split (ps) | 27.743 | 27.475 | 0.27 ps |
| ss_hot | settling, transistors / model (ns) | 68.83 / 74.00 | 68.83 / 74.00 | none |
| ff_cold | pfd1, pfd2 error (ps) | 6.779, 21.812 | 7.237, 21.155 | 0.46, 0.66 ps |
| ff_cold | split (ps) | 26.254 | 25.508 | 0.75 ps |
| ff_cold | settling, transistors / model (ns) | 56.58 / 64.00 | 56.58 / 64.00 | none |

Every static error moves by under 1 ps and no settling moves, but the split at tt still moves by 1.16 ps, twice pfd2's 0.73 ps less pfd1's move, as the split carries 2ε2 − ε1. Read on a lock deck, the slow tail of the 150-cycle deck is gone (pfd1 at tt 5.67 ps against 5.75 ps over cycles 118 to 150, 7.34 ps over cycles 68 to 100). CPU: step and lock decks 820 and 411 s (tt), 658 and 332 s (ss_hot), 989 and 495 s (ff_cold) at 10 ps; 1,054 and 515, 947 and 480, 1,056 and 516 s with the step halved. No reltol run was made.

### Kick bench

The kick lands half a period after the fourth reference edge from the state; each deck runs 69 cycles. At the loop deck's 10 ps largest step the figures from the state were not converged either, and the rates halved to 5 ps agree with the 5 ps runs from the fit's lock point (tt: 3.184e7 and 6.140e7 against 3.188e7 and 6.128e7 rad/s), so the kick bench now runs at 5 ps and the check halves that.

| Corner | Figure | 10 ps | 5 ps (base) | 2.5 ps (step) |
|---|---|---|---|---|
| tt | WN1, WN2 (rad/s) | 3.253e7, 5.432e7 | 3.184e7, 6.140e7 | 3.190e7, 6.131e7 |
| tt | Q, fn | 0.774, 6.69 MHz | 0.720, 7.04 MHz | 0.721, 7.04 MHz |
| tt | residual, undershoot | 18.00%, 0 | 18.00%, 0 | 18.05%, 0 |
| tt | model rates, model lock | 25.5%, 60.2 mV | 11.0%, 57.5 mV | 11.2%, 57.2 mV |
| ss_hot | WN1, WN2 (rad/s) | 4.146e7, 6.269e7 | 3.992e7, 6.589e7 | 4.010e7, 6.607e7 |
| ss_hot | Q, fn | 0.813, 8.11 MHz | 0.778, 8.16 MHz | 0.779, 8.19 MHz |
| ss_hot | residual, undershoot | 20.65%, 0 | 19.96%, 0 | 19.90%, 0 |
| ss_hot | model rates, model lock | 14.5%, 69.5 mV | 8.9%, 69.9 mV | 8.6%, 69.9 mV |
| ff_cold | WN1, WN2 (rad/s) | 3.647e7, 5.698e7 | 3.561e7, 5.734e7 | 3.602e7, 5.392e7 |
| ff_cold | Q, fn | 0.800, 7.25 MHz | 0.788, 7.19 MHz | 0.817, 7.01 MHz |
| ff_cold | residual, undershoot | 27.62%, 2.84% | 26.43%, 0.11% | 26.80%, 0 |
| ff_cold | model rates, model lock | 32.4%, 116.2 mV | 31.5%, 115.0 mV | 39.9%, 114.9 mV |

From 5 to 2.5 ps every kick figure at tt and ss_hot moves by under 5% (largest: the model's rate error at ss_hot, 3.4%, a difference of two rates), so the kick rows there are converged in the step. At ff_cold they are not: WN2 falls by 6.0% and the model's rate error rises from 31.5 to 39.9%; Q moves by 3.7% (0.788 to 0.817, inside the row at both), fn by 2.5%, the residual by 1.4%, and the undershoot goes from 0.11% to none. At 10 ps the same figures moved by 13% (WN2 at tt) and 18% (WN1 at ff_cold from the fit's lock point). The kick bench runs at 5 ps in CI; ff_cold's rates stay on the pending list as not converged.

The quiet run holds the state's cycle means to 0.3 mV at 10 ps, the step of the lock run; at 5 ps it moves by 1 to 4 mV over its 69 cycles (vc1 at tt 1.1748 V after the kick, 1.1728 V over the last 16 cycles; vc2 at ff_cold 0.7359 and 0.7370 V), a lock point a few mV away at the finer step, which the kicked run less the quiet one removes. The state was not rerun at 5 ps. CPU a deck: 673 to 685 s (tt), 540 to 554 s (ss_hot) and 817 to 822 s (ff_cold) at 10 ps; 902 to 909, 836 to 859 and 934 to 940 s at 5 ps; 1,458 to 1,472 s (tt), 1,459 to 1,467 s (ss_hot) and 1,501 to 1,511 s (ff_cold) at 2.5 ps. No reltol run from the state finished: those at tt and ff_cold were stopped after about 4 minutes of CPU a deck, to leave the machine to the step runs and CI.

## One loop bench

The loop and kick benches are now one bench (bench/loop.py on sim/closedloop.py), in the band that the start-up ends in (doc/notes/loop-start-band.md). Its lock deck is the quiet kick deck, 69 cycles at 5 ps from the settled state, and gives the static figures over its last 32 cycles; the 40-cycle lock deck at 10 ps is gone. The kicked decks and the step from the presets are unchanged.

Against the two benches, CI's sign-off runs of commit fa91b08 (two benches) and commit 33ca88b (one bench) give:

| Corner | Figure | two benches | one bench |
|---|---|---|---|
| tt | band | 2 | 3 |
| tt | pfd1, pfd2 error, split (ps) | 5.670, 7.180, 4.006 | 8.458, 8.263, 20.190 |
| tt | lock margin, power | 0.2246 V, 4.841 mW | 0.1413 V, 4.930 mW |
| tt | Q, fn, residual | 0.7201, 7.037 MHz, 18.00% | 0.7286, 6.786 MHz, 14.58% |
| tt | model rates, model lock, settling | 11.04%, 57.5 mV, 1.18% | 25.04%, 57.2 mV, 15.55% |
| ss_hot | pfd1, pfd2 error, split (ps) | 4.316, 14.789, 27.743 | 4.143, 14.781, 27.439 |
| ss_hot | lock margin | 0.4808 V | 0.4809 V |
| ss_hot | kick and settling figures | Q 0.7784, fn 8.162 MHz, 19.96%, 8.91%, 69.9 mV, 7.51% | the same |
| ff_cold | pfd1, pfd2 error, split (ps) | 6.779, 21.812, 26.254 | 7.109, 21.077, 25.244 |
| ff_cold | lock margin | 0.3328 V | 0.3370 V |
| ff_cold | kick and settling figures | Q 0.7881, fn 7.192 MHz, 26.43%, 31.52%, 115.0 mV, 13.12% | the same |

At ss_hot and ff_cold the kick and settling figures are equal to the printed digits, since those decks did not change, and the static figures moved by 0.17 to 1.01 ps, from the 10 ps lock deck to the 5 ps one. At tt every figure moved with the band. The bench's ngspice CPU is in doc/notes/cpu.md (7,009 s for both benches before, 6,065 s after).

`make convergence CORNER=C SETTING=S` (bench/convergence.py run --bench loop) on commit 33ca88b, committed fits, the extracted line and every other block as schematic; `make convergence-report` gives the table. The step deck from the presets and the kicked decks at ss_hot and ff_cold are the decks of the kick and loop benches above, so their step-halved runs there stand; the runs below are the whole bench, lock deck included.

| Corner | Figure | base | step | reltol | moved |
|---|---|---|---|---|---|
| ss_hot | pfd1, pfd2 error, split (ps) | 4.143, 14.781, 27.439 | 4.078, 14.705, 27.234 | 4.087, 14.854, 27.551 | 0.20 ps at most |
| ss_hot | WN1, WN2 (rad/s) | 3.992e7, 6.589e7 | 4.010e7, 6.607e7 | 3.987e7, 6.645e7 | 0.8% |
| ss_hot | Q, fn, residual | 0.7784, 8.162 MHz, 19.96% | 0.7790, 8.191 MHz, 19.90% | 0.7746, 8.192 MHz, 19.85% | 0.6% |
| ss_hot | model rates, model lock | 8.91%, 69.9 mV | 8.61%, 69.9 mV | 7.98%, 70.3 mV | 10.4% (0.9 points) |
| ss_hot | settling, transistors / model | 68.83 / 74.00 ns | the same | the same | none |
| ff_cold | pfd1, pfd2 error, split (ps) | 7.109, 21.077, 25.244 | 7.145, 20.966, 25.134 | 7.154, 20.920, 25.000 | 0.25 ps at most |
| ff_cold | WN1, WN2 (rad/s) | 3.561e7, 5.734e7 | 3.602e7, 5.392e7 | 3.606e7, 5.414e7 | 6.0% |
| ff_cold | Q, fn, residual | 0.7881, 7.192 MHz, 26.43% | 0.8173, 7.014 MHz, 26.80% | 0.8161, 7.032 MHz, 26.79% | 3.7% |
| ff_cold | undershoot | 0.11% | 0 | 0 | all of it |
| ff_cold | model rates, model lock | 31.52%, 115.0 mV | 39.86%, 114.9 mV | 39.30%, 114.4 mV | 26.5% |
| ff_cold | settling, transistors / model | 56.58 / 64.00 ns | the same | the same | none |
| tt | pfd1, pfd2 error, split (ps) | 8.458, 8.263, 20.190 | 8.527, 8.194, 20.150 | 8.527, 8.193, 20.060 | 0.13 ps at most |
| tt | WN1, WN2 (rad/s) | 3.107e7, 5.851e7 | 3.196e7, 5.827e7 | 3.178e7, 5.835e7 | 2.9% |
| tt | Q, fn, residual | 0.7286, 6.786 MHz, 14.58% | 0.7406, 6.869 MHz, 14.70% | 0.7380, 6.854 MHz, 14.66% | 1.6% |
| tt | model rates, model lock | 25.04%, 57.2 mV | 21.53%, 57.4 mV | 22.22%, 57.1 mV | 14.0% (3.5 points) |
| tt | settling, transistors / model | 72.70 / 84.00 ns | 72.69 / 84.00 ns | the same as step | 0.0% |

At tt (band 3) every figure holds under both settings except the model's rate error, a difference of two rates of 25% that moved by 3.5 points while WN1 moved by 2.9%; it stays over its 20% row under both. At ss_hot every figure holds under both settings except the model's rate error under reltol, a difference of two rates of 9% that moved by 0.9 points while the rates moved by under 1%. At ff_cold the static figures, the settling and Q hold, but WN2 moves by 6.0% under both settings, and the two settings agree with each other within 0.4%: the 5 ps base is the outlier, and a 2.5 ps deck is the converged one. Moving ff_cold's three decks from the settled state to 2.5 ps would add about 850 s to CI (doc/notes/cpu.md); it was not made in this change, and ff_cold's kick rates stay on signoff/pending as not converged. The 0.11% undershoot at ff_cold is one cycle mean of 0.03 mV and goes to zero under both settings.

CPU a deck (step, lock, vc1, vc2) at base: 458, 497, 495, 492 s (tt), 421, 525, 518, 520 s (ss_hot) and 609, 567, 552, 571 s (ff_cold); with the step halved 558, 856, 810, 846 s (tt), 531, 802, 797, 791 s (ss_hot) and 617, 839, 824, 825 s (ff_cold); with reltol 1,293, 1,106, 1,071, 1,094 s (tt), 1,029, 873, 865, 864 s (ss_hot) and 1,469, 1,192, 1,196, 1,178 s (ff_cold), 28,600 s for the nine runs. Up to 20 decks shared the 8 cores, so these are up to a fifth over a quiet machine's.

## Second-round pump

`make convergence CORNER=ss_hot SETTING=base` and `SETTING=step` on the second-round pump, its fits
and its settled states, the machine shared with three cold starts. The base run gives the signoff
run's figures to the printed digits. reltol 1e-4 was not run.

| Figure | base | step halved | moved |
|---|---|---|---|
| pfd1, pfd2 error, split (ps) | 4.162, 3.969, 6.616 | 4.119, 4.001, 6.630 | 0.04 ps at most |
| WN1, WN2 (rad/s) | 3.921e7, 7.658e7 | 3.919e7, 7.665e7 | 0.1% |
| Q, fn, residual | 0.7156, 8.722 MHz, 12.63% | 0.7150, 8.723 MHz, 12.63% | 0.1% |
| model rates, model lock | 3.41%, 49.8 mV | 3.46%, 50.1 mV | 1.5% |
| settling, transistors / model | 62.83 / 72.00 ns | the same | none |
| power, lock margin | 3.944 mW, 0.4870 V | 3.944 mW, 0.4868 V | 0.04% |

Every figure holds within 5% (1 ps for the static errors). CPU a deck (step, lock, vc1, vc2): 379,
464, 464, 474 s at base and 574, 792, 781, 785 s with the step halved.

## Not run

- The cold start's lock time at any setting. `bench/convergence.py run --bench coldstart --setting base` was started at tt, ss_hot and ff_cold on commit a3f0865's benches and stopped unfinished after 71 to 90 minutes of CPU each, and again at tt on commit 30c9c57's benches after 58 minutes of CPU, each time to leave the machine to other runs and CI; no cold-start figure on the shared options exists.
- make ripple-2mhz with the step halved or reltol 1e-4 at any corner. Its base runs on the shared options and KLU are done at all three corners (9.10, 7.20 and 7.71 ps rippled less quiet at tt, ss_hot and ff_cold, 14,022, 9,750 and 16,737 s of CPU for both decks, doc/notes/ripple-transistors.md). The tt run was made in band 2, before the ripple bench took the start-up's band, and was not rerun in band 3.
- The model bench's and the rates bench's figures, which are not long transients of the loop; the model bench's noise kicks have their own step check (doc/notes/noise-estimate.md).
