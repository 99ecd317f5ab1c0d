# CPU time of the sign-off run

The sign-off run is bound by CPU, and ngspice takes nearly all of it, so we keep its budget in CPU seconds. The tables below give, for one CI run, the ngspice CPU of every bench at every corner, crossing and mismatch sample, its wall time and decks, the planted faults, the whole run's CPU and elapsed time, and the machine. They hold two runs on the same machine: commit fa91b08, before the change that cut the run's CPU, and commit 33ca88b, after it.

## The run before the change

.ci/run ran once under `/usr/bin/time -v` on a clean clone of commit fa91b08, on 8 cores, and exited 0. It took 18,694 s of CPU and 46.1 minutes, of which the sirdll spec stage was 38.7 minutes and its faults stage 6.8 minutes. The vcdl run beside it took under two minutes.

- The decks that print their CPU took 17,848 s of ngspice, 95% of the whole run. The remaining 846 s are pip, pytest, Magic, OpenROAD, Icarus, Python, signoff itself and the seven decks that signoff runs itself.
- The kick bench is the largest, at 4,966 s (28% of the ngspice CPU). The loop, rail rate, rates and model benches follow at 1,614 to 2,043 s each, the duty bench takes 1,459 s (1,258 s of it in its 20 mismatch samples at tt) and the pump budget 1,096 s. These seven benches hold 84% of the ngspice CPU.
- The faults stage is 1,908 s of ngspice CPU, of which 1,432 s is filters_swapped rerunning the whole rates bench at three corners.
- The spec stage ends on the rail rate bench. Its 16 cases run one after another at each corner, and its runs started about 1,530 s into the stage and the last ended at 2,319 s, after every other bench.
- The kick, loop and rates benches run decks side by side, so for most of the first 1,700 s of the stage 10 to 20 ngspice processes shared the 8 cores. A bench's wall time therefore says little about its own cost. The model bench, for example, took 970 to 1,000 s per corner for 534 to 540 s of ngspice CPU and 4 s of Python.

## The run after the change

.ci/run ran once the same way on a clean clone of commit 33ca88b and exited 0. It took 16,085 s of CPU, 86.0% of the run before, and 39.1 minutes; the spec stage took 32.4 minutes and the faults 6.0. For its first 12 minutes the machine also ran four loop decks of a convergence run (doc/notes/convergence.md), which the run's own CPU does not count but which slowed its decks by contention; the duty, pfdrace and line benches, which did not change, took 8 to 17% more CPU than before, so the saving below is if anything understated. No row, corner, sample or case was dropped, and no limit changed.

| Change | ngspice CPU before | after | Saved |
|---|---|---|---|
| Loop and kick benches as one bench, whose lock deck is the kicks' quiet run (the 40-cycle lock deck at 10 ps goes) | 7,009 s | 6,065 s | 944 s |
| The model bench's delay-cell kicks at an 8 ps step instead of 1 ps (doc/notes/noise-estimate.md) | 1,614 s | 523 s | 1,091 s |
| The dummy steps in a bench of their own, which reads the committed fit instead of the line, pump and node decks | 1,841 s (rates) | 760 s (rates) and 841 s (dummy) | 240 s |
| filters_swapped reruns only the smaller rates bench | 1,432 s | 647 s | 785 s |

The rail-rate bench runs its 16 cases a corner side by side, which takes no CPU away but brought its longest corner from 762 to 466 s of wall, so it no longer ends the stage.

The band changed at tt (band 3, the start-up's), which leaves the loop bench's decks at tt within 10% of their CPU in band 2.

## The run of the second-round pump

.ci/run ran once the same way on a clean clone of commit a3e845c (the second-round pump, its fits and
settled states) and exited 0: 14,598 s of CPU and 36.3 minutes, the sirdll spec stage 30.4 minutes
and its faults 5.4. One cold-start deck (make coldstart at tt) ran beside it throughout. The ngspice CPU
of its benches was 12,774 s and of its faults 1,088 s. Against the run of commit 33ca88b the loop bench
took 5,610 s (6,065 s before), the pump budget 934 s with its three new figures read from its existing
decks, the dummy bench 629 s (841 s), the rates bench 645 s and filters_swapped 603 s. The rail-rate
bench is unchanged at 1,872 s, since this pump still runs its cases to their bound. These figures come
from doc/cpu_table.py on that run; the tables below keep the two earlier runs, whose folders are gone.
The run before it, of commit 55fce1b, which failed only on a pending key run into its reason, took
17,207 s of CPU and 47.2 minutes beside three cold-start decks.

## The run of the power-up part

.ci/run ran once the same way on a clean clone of commit 9325155, whose benches in CI are those of
commit a3e845c, on another machine (8 cores, Intel Xeon at 2.0 GHz) with nothing beside it, and exited
0: 30,569 s of CPU and 72.2 minutes, the sirdll spec stage 3,677 s and its faults 587 s. That is 2.1
times the CPU of the run of commit a3e845c, so this machine is the slowest recorded. doc/cpu_table.py
was not run on it.

## What is left to take away

- The pump with still switch nodes takes away most of the rail-rate bench: the cases from the supply and those that never reach 1.2 V run to the bound that a pump at the row's 0.4 share would need, which was 518, 646 and 474 s of its 650, 684 and 583 s at tt, ss_hot and ff_cold in the run before (1,638 s in all). It also takes the four dummy steps away (the dummy bench, 841 s, and 872 s of the old rates bench's 1,841 s).
- The duty bench's 20 mismatch samples at tt take 1,258 to 1,381 s and cannot be cut without dropping samples.
- ff_cold's kick rates are not converged at 5 ps (doc/notes/convergence.md). Moving ff_cold's three decks from the settled state to 2.5 ps would add about 850 s, at the 1.5 times a deck's CPU that the step-halved runs took.

The run is still over 45 minutes on a machine 1.6 times slower per core than the AMD EPYC (a kick deck took 902 s of CPU there against about 540 s on the EPYC), and took 72.2 minutes on the Intel Xeon above, which is why signoff/pending keeps its ci-time row.

## Block benches outside CI

- `python3 bench/wincmp.py --part powerup`, the reference ladder from a supply ramp: one deck a corner,
  239 s (tt), 235 s (ss_hot), 414 s (ff_cold) and 342 s (ss_cold) of ngspice CPU, two decks side by
  side on an 8-core Intel Xeon at 2.0 GHz (doc/notes/wincmp-ladder-power-up.md).

## How each figure is taken

- **ngspice CPU of a deck.** sim.spice.run() takes the user and system time of the ngspice child from wait4 and appends it to the deck's log as `* ngspice CPU 12.34 s`. The script sums these lines over every deck (a NAME.sp with its NAME.log) in the run's folder and its subfolders. A deck without a log, or a log whose CPU line is missing, garbled or not the last line, stops the script. Where a bench prints its own table of deck CPU (model, rates, pump budget, rail rate), the logs must add up to at least its printed total, which catches a log overwritten by a later deck of the same name. In this run they agree to 0.05 s.
- **signoff's own deck runs.** The rail and wincmpheld benches are decks that signoff runs. Their ngspice runs from a .control section and prints no time figure, so these seven decks are counted but carry no CPU. Each is one ngspice on one thread, so its wall time bounds its CPU, at most 104 s for rail's three runs and 385 s for wincmpheld's four.
- **Wall time of a bench run.** It runs from the creation of the run's command.log (signoff's run.log for a deck bench) to the last write of that log (of post.log where the bench has a post script). signoff creates the log once the run has its core, so the wait in signoff's queue is left out. The command.log.cmd beside it is written before that wait, so its time is not used. The creation time is the file system's birth time, read with GNU stat, and a copy of a run folder takes new birth times, so the script refuses a log that was created after its last write. These times agree with signoff's own figure for the stage, since the last sirdll bench ended 2,319 s after the first began, and report.json gives the spec stage 2,320 s.
- **Longest run and span.** The longest run is the longest single corner, crossing or sample of the bench, and the span runs from its first start to its last end.
- **Stages.** The spec and faults stages are the seconds that signoff's report.json gives each check, for each configuration.
- **Faults.** A fault runs from the creation of the first log in its folder (patch.log) to the last write of its last (run.log of the nested signoff run). Its CPU is the sum of the deck logs under the nested run's spec folder. The Magic extraction that varactor_well_on_supply runs as its build is not ngspice and is not counted.
- **Whole run.** User plus system time and elapsed time of `/usr/bin/time -v bash .ci/run`, which counts every child that was waited for.
- **Machine.** Cores as nproc counts them (the cores that signoff uses by default) and the processor model of /proc/cpuinfo. The script records the machine that reads the run, and since it refuses copies that is the machine that made the run. A later run on the same machine therefore gets the same entry.

## Tables

<!-- cpu table: written by doc/cpu_table.py; do not edit by hand -->
CPU is user and system time and wall is elapsed time, both in seconds.

| | before (commit fa91b08) | after (commit 33ca88b) |
|---|---|---|
| Machine | 8 cores, AMD EPYC | 8 cores, AMD EPYC |
| Exit status of .ci/run | 0 | 0 |
| Whole run, CPU (user + sys) | 18,694 s | 16,085 s |
| Whole run, elapsed | 2,765 s (46.1 min) | 2,344 s (39.1 min) |
| ngspice CPU of the benches | 15,940 s | 14,044 s |
| ngspice CPU of the faults | 1,908 s | 1,167 s |
| ngspice CPU in all | 17,848 s (95% of the whole run) | 15,211 s (95% of the whole run) |
| Decks whose ngspice printed no CPU | 7 | 7 |
| sirdll, spec stage, wall | 2,320 s (38.7 min) | 1,947 s (32.4 min) |
| sirdll, faults stage, wall | 407 s (6.8 min) | 361 s (6.0 min) |
| vcdl, spec stage, wall | 97 s (1.6 min) | 146 s (2.4 min) |
| vcdl, faults stage, wall | 3.3 s (0.1 min) | 3.8 s (0.1 min) |

ngspice CPU of each bench by where it ran. A corner without a run reads 'missing', a point that the bench does not have reads '-', a run without ngspice reads 'no deck' and signoff's own deck runs, whose ngspice prints no CPU, read 'not printed'. The longest run names its point, and the span runs from the first start to the last end of the bench's runs.

| Bench | Run | tt | ss_hot | ff_cold | Crossings | Samples | Total | Decks | Longest run, wall | Span, wall |
|---|---|---|---|---|---|---|---|---|---|---|
| kick | before (commit fa91b08) | 1,645 | 1,543 | 1,778 | - | - | 4,966 | 9 | 1,114 (ff_cold) | 1,264 |
| loop | before (commit fa91b08) | 671 | 536 | 836 | - | - | 2,043 | 9 | 843 (ff_cold) | 843 |
| loop | after (commit 33ca88b) | 2,055 | 1,809 | 2,201 | - | - | 6,065 | 15 | 1,416 (ff_cold) | 1,416 |
| railrate | before (commit fa91b08) | 650 | 684 | 582 | - | - | 1,917 | 54 | 762 (ss_hot) | 789 |
| railrate | after (commit 33ca88b) | 713 | 723 | 599 | - | - | 2,035 | 54 | 466 (tt) | 569 |
| rates | before (commit fa91b08) | 500 | 679 | 662 | - | - | 1,841 | 39 | 607 (ss_hot) | 895 |
| rates | after (commit 33ca88b) | 214 | 259 | 287 | - | - | 760 | 13 | 335 (ff_cold) | 392 |
| model | before (commit fa91b08) | 534 | 540 | 540 | - | - | 1,614 | 18 | 1,004 (ff_cold) | 1,031 |
| model | after (commit 33ca88b) | 176 | 171 | 176 | - | - | 523 | 18 | 480 (ff_cold) | 571 |
| duty | before (commit fa91b08) | 67 | 61 | 74 | - | 1,258 | 1,459 | 46 | 108 (tt_sample_2) | 523 |
| duty | after (commit 33ca88b) | 78 | 72 | 79 | - | 1,381 | 1,610 | 46 | 172 (tt_sample_1) | 958 |
| pumpbudget | before (commit fa91b08) | 365 | 330 | 401 | - | - | 1,096 | 12 | 507 (ff_cold) | 559 |
| pumpbudget | after (commit 33ca88b) | 379 | 332 | 406 | - | - | 1,117 | 12 | 537 (tt) | 567 |
| tuning | before (commit fa91b08) | 101 | 94 | 114 | 221 | - | 530 | 5 | 187 (ff_cold) | 1,877 |
| tuning | after (commit 33ca88b) | 107 | 100 | 119 | 226 | - | 553 | 5 | 279 (ff_cold) | 1,848 |
| pfdrace | before (commit fa91b08) | 72 | 73 | 70 | 66 | - | 281 | 20 | 74 (ss_hot) | 141 |
| pfdrace | after (commit 33ca88b) | 81 | 89 | 74 | 84 | - | 328 | 20 | 90 (ss_hot) | 164 |
| line | before (commit fa91b08) | 48 | 45 | 54 | 46 | - | 193 | 4 | 96 (ff_cold) | 96 |
| line | after (commit 33ca88b) | 54 | 49 | 57 | 52 | - | 212 | 4 | 145 (ff_cold) | 145 |
| flow | before (commit fa91b08) | no deck | - | - | - | - | no deck | 0 | 306 (tt) | 306 |
| flow | after (commit 33ca88b) | no deck | - | - | - | - | no deck | 0 | 447 (tt) | 447 |
| logic | before (commit fa91b08) | no deck | - | - | - | - | no deck | 0 | 12 (tt) | 12 |
| logic | after (commit 33ca88b) | no deck | - | - | - | - | no deck | 0 | 21 (tt) | 21 |
| rail | before (commit fa91b08) | not printed | not printed | not printed | - | - | not printed | 3 | 39 (ff_cold) | 77 |
| rail | after (commit 33ca88b) | not printed | not printed | not printed | - | - | not printed | 3 | 48 (tt) | 88 |
| wincmpheld | before (commit fa91b08) | not printed | not printed | not printed | not printed | - | not printed | 4 | 101 (ff_cold) | 155 |
| wincmpheld | after (commit 33ca88b) | not printed | not printed | not printed | not printed | - | not printed | 4 | 115 (tt) | 132 |
| dummy | after (commit 33ca88b) | 206 | 352 | 283 | - | - | 841 | 23 | 183 (ss_hot) | 228 |

Planted faults, each rerunning the checks it is aimed at in a copy of the project.

| Fault | Run | Checks rerun | Benches rerun | ngspice CPU | Decks | Wall |
|---|---|---|---|---|---|---|
| filters_swapped | before (commit fa91b08) | spec | rates | 1,432 | 39 | 407 |
| filters_swapped | after (commit 33ca88b) | spec | rates | 647 | 13 | 360 |
| outbuf_pmos_as_nmos | before (commit fa91b08) | spec | duty | 178 | 6 | 123 |
| outbuf_pmos_as_nmos | after (commit 33ca88b) | spec | duty | 206 | 6 | 140 |
| rng_polarity | before (commit fa91b08) | spec | logic | no deck | 0 | 8.8 |
| rng_polarity | after (commit 33ca88b) | spec | logic | no deck | 0 | 11 |
| varactor_well_on_supply | before (commit fa91b08) | spec | tuning | 297 | 3 | 231 |
| varactor_well_on_supply | after (commit 33ca88b) | spec | tuning | 314 | 3 | 216 |
| vc_rail_joined | before (commit fa91b08) | lvs | - | no deck | 0 | 3.0 |
| vc_rail_joined | after (commit 33ca88b) | lvs | - | no deck | 0 | 3.4 |

What each bench's decks run. A run is one corner, crossing or sample.

| Bench | Configuration | Decks a run | What they are for |
|---|---|---|---|
| kick | sirdll | 3 (before (commit fa91b08)) | a quiet deck and one kicked with 20 fC on each of vc1 and vc2, 69 cycles at 5 ps from the committed settled state, side by side |
| loop | sirdll | 3 (before (commit fa91b08)), 5 (after (commit 33ca88b)) | operating point, then a step from the presets (80 cycles at 10 ps) beside decks from the committed settled state: before, one lock deck of 40 cycles at 10 ps; after, the lock deck and one kicked with 20 fC on each of vc1 and vc2, 69 cycles at 5 ps, the lock deck serving as the kicks' quiet run |
| railrate | sirdll | 18 (before (commit fa91b08)), 18 (after (commit 33ca88b)) | a reference deck and 8 cases from above the window in each setting; before, one after another, after, side by side |
| rates | sirdll | 12 to 14 (before (commit fa91b08)), 4 to 5 (after (commit 33ca88b)) | line table and receiver duty, then the pump table and the node totals at the lock point; before, also the wide setting's pump table and the floor and step decks of the four dummy steps |
| model | sirdll | 6 (before (commit fa91b08)), 6 (after (commit 33ca88b)) | the random jitter estimate: the delay cell's charge kicks (most of the bench) and .noise of the cells and pumps |
| duty | sirdll | 2 (before (commit fa91b08)), 2 (after (commit 33ca88b)) | the line table for the band, then receiver, line and output buffer at the lock point, also in 20 mismatch samples at tt |
| pumpbudget | sirdll | 4 (before (commit fa91b08)), 4 (after (commit 33ca88b)) | a DC sweep deck, then a gain, a lone-pulse and a dummy deck, each with both settings |
| tuning | sirdll | 1 (before (commit fa91b08)), 1 (after (commit 33ca88b)) | one deck of 8 bands by 11 control voltages on the extracted line |
| pfdrace | sirdll | 5 (before (commit fa91b08)), 5 (after (commit 33ca88b)) | the detector at a reference lag of 160 ps, then its arm race at lags of 0, 10, 20 and -20 ps |
| line | vcdl | 1 (before (commit fa91b08)), 1 (after (commit 33ca88b)) | the extracted line's delay table at 8 bands by 5 control voltages |
| flow | sirdll | 0 (before (commit fa91b08)), 0 (after (commit 33ca88b)) | no ngspice deck: the controller through OpenROAD on sky130hd |
| logic | sirdll | 0 (before (commit fa91b08)), 0 (after (commit 33ca88b)) | no ngspice deck: the controller in Icarus with cocotb, closed around the committed fits |
| rail | sirdll | 1 (before (commit fa91b08)), 1 (after (commit 33ca88b)) | signoff's own deck: pump one from 100 mV above the supply with a 200 ps late feedback edge |
| wincmpheld | sirdll | 1 (before (commit fa91b08)), 1 (after (commit 33ca88b)) | signoff's own deck: 17 held pairs of vc1 and vc2 into the window comparator |
| dummy | sirdll | 7 to 8 (after (commit 33ca88b)) | the floor and step decks of the four dummy steps, both nodes in both settings, at the committed fit's lock point, side by side |
<!-- end of cpu table -->

The tables were written by `python3 doc/cpu_table.py --run "before (commit fa91b08)" CLONE/build/signoff TIME_LOG`, where CLONE is the clean clone in which `/usr/bin/time -v bash .ci/run` ran and TIME_LOG is the output of time. The run after the change is added with a second `--run LABEL CLONE/build/signoff TIME_LOG` in the same command, with the first run's folder still in place, and the script then rewrites both. It has not been made yet.
