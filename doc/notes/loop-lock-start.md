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

## Where it stands

The kick and loop decks stay on the fit's lock point (kick) and the 150-cycle step from the presets (loop), as in CI before this work, so the quiet run's drift through the kicks at ff_cold and the tt loop deck's slow tail stay open on the pending list. The fifth attempt is the way on: a lock run per corner that writes the whole state at a clock period (make locks, committed with its generator and refused when older than the cells, top or layout), the kick decks and a lock deck of the loop bench started from it with the kick in the first cycles, which would also take 8 to 20 cycles off each kick deck and most of the loop bench's static measurement. It was run by hand at tt only; ss_hot and ff_cold, and the kicks themselves from such a start, were not run.
