# Decks started at the transistors' lock

## Aim

The kick bench's decks start at the fit's lock point with the presets open and arm both detectors at 4 ns. The model's lock point lies 60, 68 and 116 mV from the transistors' at tt, ss_hot and ff_cold, so the quiet run is still settling when the kicks land (doc/notes/convergence.md), and at ff_cold the kick figures move with the time step. The loop bench reads its static figures over the last 32 of 150 cycles from the presets, where the tt run still drifts. Both would be shorter and steadier if their decks started at the transistors' own lock.

## The transistors' lock

A lock run (commit 40fdebd, `bench/smallsignal.py --corner C --lock`): the quiet kick deck from the fit's lock point, presets open, 200 cycles, each node's mean over the last 16 cycles and its move from the 16 before. Extracted line, every other block schematic, shared charge options, KLU, one ngspice thread a deck.

| Corner | vc1 (fit's point) | vc2 (fit's point) | Move over the last 16 cycles | CPU |
|---|---|---|---|---|
| tt | 1.1753 V (1.118) | 1.0871 V (1.066) | -0.04 and +0.27 mV | 1,589 s |
| ss_hot | 0.8808 V (0.913) | 0.9182 V (0.848) | +0.03 and +0.14 mV | 1,281 s |
| ff_cold | 0.9748 V (0.864) | 0.7325 V (0.761) | +0.14 and -0.12 mV | 1,896 s |

The pumps' dummy, nbias and rep nodes moved by under 0.25 mV over the same cycles. The distances from the fit's points (57 mV on vc1 at tt, 70 mV on vc2 at ss_hot, 111 mV on vc1 at ff_cold) agree with the kick bench's model-lock figures from CI (59.8, 67.6 and 116.1 mV).

## What went wrong

Started at that lock, with the pumps' slow nodes set to their means too, and armed at 4 ns as before, the quiet deck at tt did not stay there: vc1's cycle mean went from 1.19 V to 1.55 V within two cycles, and was still 1.40 V at 15 ns and 1.35 V at 25 ns. In pfd1 the first feedback edge after arm raised dn1 at 5.31 ns, and the reference edge that had come just before it was not counted, so dn1 stayed high until the next reference edge, 2.1 ns in all (one pulse of about 500 fC). This is the detector's arm latch at work: after arm it counts a feedback edge first and only then releases the reference side (doc/notes/pfd-arm-race.md). In lock the reference edge leads at the detector by a few ps (the static errors of 4 to 7 ps), so arming there always loses one reference edge. Starting vc1 and vc2 alone, without the pump nodes, gave the same figures to 1 mV.

The product never arms there: the sequencer drives pre as the complement of arm (rtl/sirdll_sequencer.sv), so the detectors arm only as the presets open, with both nodes at vss and the line short of the period by far more than the race. The deck from the fit's lock point armed with the line 13 to 21 ps short of the lock at each corner (K1 and K2 of the fits against the distances above), which is why it never showed the lost edge.

## Attempts

1. Detectors armed from t = 0 instead of at 4 ns. The operating point left pfd1's up and dn both high; they reset at 1.27 ns, the next feedback edge was lost and an up pulse lasted 2.3 ns (3.29 to 5.57 ns). vc2 reached 1.68 V at 4 ns.
2. Switches (1 ohm on, 1e15 ohm off) holding vc1 and vc2 at the lock's cycle means until 14 ns, so that the long first pulse goes into the holding sources. Held, the nodes lose the line's kicks within each cycle, and pfd1's error sat at 26 to 30 ps instead of 5. At the release vc1 fell by 40 mV and vc2 rose by 55 mV at tt (24 and 21 mV at ff_cold), and the loop took about 50 ns to come back.
3. The same switches at the values that vc1 and vc2 take at refr's rising edge in the lock run (tt 1.1619 and 1.0949 V, ff_cold 0.9781 and 0.7177 V), released at a refr edge. Worse: vc1 at tt fell to 1.066 V and vc2 at ff_cold to 0.565 V before coming back.
4. vc1 at its lock and vc2 started low by 25 ps of line delay over K2 (87 mV at tt, 117 mV at ff_cold), so that the feedback edge leads at arm. The loop left the lock far behind: at tt vc2 fell to 0.78 V and vc1 rose to 1.37 V, at ff_cold vc2 fell to 0.34 V, outside the window, and at ss_hot both nodes jumped by about 0.24 V at 8.8 ns, which looks like a lost edge again.

Each of these was a 40-cycle deck (15 cycles for the first) by hand on the same cells, outside any bench, and none left a start from which the quiet run stays within a few mV.

5. The whole state of a settled run. Deck A is the quiet kick deck at tt from the fit's lock point, run to T_s = 204 ns (100 cycles after the arm, a whole number of clock periods) with `tran 10p 204n 203.996n 10p` and `wrdata ... all`, which writes every vector over the last 4 ps only (1,271 s of CPU). Deck B is the loop deck with an .ic on each of the 557 circuit nodes at T_s (the devices' own body nodes left to the operating point), the detectors armed from t = 0, and each clock leg at the phase it has at T_s (the periodic wave carried back to t = 0, so that it starts low on the p leg instead of at the common mode). Over its 30 cycles (343 s of CPU) vc1's cycle mean stays within 1.1734 to 1.1774 V and vc2's within 1.0830 to 1.0898 V, and pfd1's error within 3.8 to 7.1 ps, repeating every eight cycles with clk_div: the loop carries on in lock from the first cycle. The largest step must be given to tran with a tstart, or ngspice takes (tstop - tstart)/50; the first try without it ran at 80 fs and stopped at 4.2 ns ("Timestep too small").

## Built

The fifth attempt is now the start of the kick decks and of a lock deck of the loop bench (sim/lockstate.py):

- `make locks` (bench/smallsignal.py --corner C --lock) runs the quiet kick deck from the fit's lock point, armed at 4 ns, to 404 ns (200 cycles, to a whole clock period), storing only its last 4 ps with the largest step given to tran, and commits every circuit node at 404 ns to model/locks/C.json with its generator: 546 nodes (the devices' own body nodes and branch currents left out, and the nodes that a source drives). CPU: 1,840 s (tt), 1,483 s (ss_hot), 2,207 s (ff_cold).
- A deck from the state sets an .ic on each node, arms the detectors and opens the presets from t = 0, and starts each clock leg at the level that the running wave has at a whole period (sim.stimulus.clock_leg with periodic), so its first edge comes 0.2 ns in, as at 404.2 ns in the lock run.
- The record holds a hash of the deck's circuit (its lines less comments, options, .ic lines, the control block and the arm, preset, clock and kick sources, sorted, since signoff writes the same cells in its own order) with the corner, frequency and band. A bench refuses a state made on another circuit, corner, frequency or band, and asks for make locks; tests/test_lockstate.py holds these checks.
- The kick decks start from the state and kick half a period after the fourth reference edge (9 ns); each deck is 69 cycles, against 87 from the fit's lock point.
- The loop bench runs a 40-cycle lock deck from the state beside an 80-cycle step from the presets, and reads the static figures over the lock deck's last 32 cycles; the step gives the settling and the model's comparison. At a crossing, another frequency, with stand-ins or where no state is committed, one 150-cycle deck from the presets gives every figure, as before.

The kick bench from the states (`bench/convergence.py run --bench kick --setting base`, this change's benches, committed fits, KLU):

| Corner | Quiet vc1, vc2 over the 16 cycles after the kick | Over the last 16 | Q | fn | Model rates | CPU a deck |
|---|---|---|---|---|---|---|
| tt | 1.1754, 1.0870 V | 1.1755, 1.0871 V | 0.774 | 6.69 MHz | 25.5% | 673 to 685 s |
| ss_hot | 0.8808, 0.9184 V | 0.8809, 0.9187 V | 0.813 | 8.11 MHz | 14.5% | 540 to 554 s |
| ff_cold | 0.9749, 0.7326 V | 0.9748, 0.7327 V | 0.800 | 7.25 MHz | 32.4% | 817 to 822 s |

(These runs were at the loop deck's 10 ps largest step; the kick bench now runs at 5 ps, where the figures are converged at tt and ss_hot, doc/notes/convergence.md.) The quiet run now holds its lock through the kicks to 0.3 mV, at the lock run's own cycle means. From the fit's lock point CI gave Q 0.713, 0.789 and 0.954 and the model's rate error 18.2, 9.1 and 48.5%: the start moved ff_cold's Q into the row and tt's model rates out of their 20%. Each deck takes about a third less CPU than from the fit's lock point (1,005 to 1,027 s at tt, 830 to 850 s at ss_hot and 1,171 to 1,198 s at ff_cold in CI's run of 87b805f).

Two measurement faults came out of the first loop runs from the states, both mended in sim/measure.py with tests:

- At tt the lock deck printed no loop-two figure (the split was NaN) and locked = 0, with a line delay of 0.002 periods. line_delays pairs edges by count and took the line as empty at the start, but a line locked at one period holds one edge on its way to out, launched before t = 0. At tt the reference leads, so that edge arrives a few ps after the first reference edge and was paired with it; at ss_hot it arrives a few ps before and was dropped, which is why ss_hot measured right. line_delays and half_delays now take the edges in flight (one to out, none to mid), counted from half a period before the first reference edge.
- The 80-cycle step from the presets still rings over its last 32 cycles (12.6 ps p-p at tt, 14.1 ps at ss_hot), so its own tail moved the settling (60.7 against 58.7 ns at tt). The step now settles to the lock deck's mean error (settling_time's final), and the model runs its own 150 cycles; the settling then equals the 150-cycle deck's at all three corners (58.7, 68.8 and 56.6 ns).
- In signoff's first run of these benches (a CI run of commit 1693440, stopped) the loop bench at every corner printed "no committed state here" and ran the 150-cycle deck alone: it took any set SIGNOFF_TEMP or SIGNOFF_VDD for a crossing, and signoff sets both at every corner, to the corner's own values. A crossing is now a temperature or supply off the corner's own (bench/loop.py at_crossing, with a test).
