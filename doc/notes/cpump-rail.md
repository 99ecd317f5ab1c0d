# Pump at the top rail

Each pump now has a fixed sink beside the trimmed one. The trimmed sink (48 fingers on nbias) is
set by the matching loop so that the sink equals the source at the present vc. The fixed sink is 48
more fingers of the same size on nfix, a diode finger fed by a PMOS of 0.3 of a source finger's
width. The narrow PMOS gives about 0.45 of a finger's current, so the fixed sink carries 94 µA of
the 223 µA at vc 0.9 V and 116 µA at the supply (tt, lock setting), whatever the matching loop
does. Each fixed finger sits behind a minimum NMOS cascode whose gate is vc, so the fixed sink is
off near vss and acts from about 0.6 V up to and past the supply. The replica holds one fixed
finger with its cascode, so the loop still trims the total sink to the source over the whole
window, and the DC up/down match inside vc 0.4 to 1.4 V is unchanged.

## Failing case

During the band search at ff_cold the cold start on transistors took vc1 to 1.92 to 1.97 V and
left it there after the line had become far too long. We ran the pump of commit f6b1de5 in two
checks:

- Currents to the rails: pump one on its bias output, vc swept from vss to 0.2 V past the supply
  with up or dn held (`python3 bench/cpump.py --rail-currents --cell PUMP`, schematic).
- The rail bench (bench/cpump_rail.sp, below) with the same pump (`python3 bench/cpump.py --rail
  --cell PUMP`), where PUMP is the cell of commit f6b1de5 written out by `git show`.

| Corner | dn at 0.9 V, wide | dn at the supply, wide | dn 0.1 V past it, wide | vc after 16 cycles | supply less vc | share of Ip times error |
|---|---|---|---|---|---|---|
| tt | 421 uA | 2.5 uA | 0.5 uA | 1.801 V | -0.7 mV | 0.21 |
| ss_hot | 336 uA | 7.9 uA | 0.5 uA | 1.710 V | -0.4 mV | 0.29 |
| ff_cold | 517 uA | 9.2 uA | 0.6 uA | 1.891 V | -0.6 mV | 0.16 |

The node fell from 100 mV above the supply to the supply in the first cycles and then stayed there.
That first fall is the up switch conducting backwards while its pulse is on, because its drain sits
above its source. Nothing pulls the node below the supply.

## Cause

The matching loop moves nbias until the replica sink equals the replica source at vc. From about
0.2 V below the supply the source has no headroom left and its current falls to zero at the supply,
so the loop turns the sink off with it. A node at the rail then gets no net down current, whatever
the detector asks for.

## Fix

- The fixed sink and its reference, as described above. The trimmed share at vc 0.9 V drops to
  0.58 of the current, and nbias sits about 40 mV lower (operating point at tt).
- A first version without the cascodes (commit 41f0b19) slowed the climb from the preset at tt from
  0.34 to 0.27 V after 22 cycles, most likely because the 48 fixed drains doubled the load on ns. A
  second version gated the fixed reference by vc instead (commit 808bf3b). It kept the climb, but
  the fixed sink faded below about 1.6 V while nbias was still coming back, and the rail bench
  stalled at 1.55 V at tt. The cascodes keep the climb and the fall.
- The reference adds about 2 uA at tt in the lock setting and twice that in the wide one.

Note that the up current cannot reach the supply, since the source's drain would have to rise above
its own supply. Only the current that moves a node away from a rail must be delivered at that rail:
the down current at the top and the up current at vss.

## Results

`python3 bench/cpump.py --rail-currents` and `python3 bench/cpump.py --rail` with the cells of commit
37dbc2a, schematic, at the three sign-off corners and the four crossings.

| Corner | Setting | up / dn at 0.9 V | Worst mismatch, 0.4 to 1.4 V | dn at the supply | dn 0.1 V past it | Least dn, 0.3 V to 0.1 V past the supply |
|---|---|---|---|---|---|---|
| tt | lock | 224 / 223 uA | 1.31% | 116 uA | 117 uA | 115 uA |
| tt | wide | 426 / 421 uA | 2.31% | 200 uA | 201 uA | 197 uA |
| ss_hot | lock | 185 / 184 uA | 1.61% | 89 uA | 90 uA | 88 uA |
| ss_hot | wide | 342 / 337 uA | 3.80% | 157 uA | 158 uA | 154 uA |
| ff_cold | lock | 271 / 270 uA | 1.19% | 150 uA | 151 uA | 147 uA |
| ff_cold | wide | 521 / 518 uA | 1.63% | 255 uA | 256 uA | 250 uA |
| ss_cold | lock | 160 / 159 uA | 1.51% | 87 uA | 88 uA | 86 uA |
| ss_cold | wide | 294 / 285 uA | 5.70% | 148 uA | 149 uA | 145 uA |
| ff_hot | lock | 276 / 275 uA | 1.50% | 139 uA | 140 uA | 137 uA |
| ff_hot | wide | 509 / 503 uA | 3.11% | 243 uA | 244 uA | 239 uA |
| ss_rclow | lock | 218 / 217 uA | 1.90% | 103 uA | 104 uA | 102 uA |
| ss_rclow | wide | 375 / 366 uA | 7.14% | 181 uA | 182 uA | 178 uA |
| ff_rchigh | lock | 203 / 202 uA | 1.09% | 120 uA | 121 uA | 119 uA |
| ff_rchigh | wide | 395 / 393 uA | 1.23% | 202 uA | 203 uA | 199 uA |

The worst mismatch lies at 0.4 V wherever it exceeds 2%. In the wide setting at the slow crossings
the sink at 0.4 V is short of the source by up to 7.1%, and the pump of commit f6b1de5 gives the same
figures (3.81% at ss_hot, 7.0% at ss_rclow), so the fixed sink does not cause it. The 5% budget and the
pump bench apply to the lock setting, where every corner stays under 2%.

| Corner | Ip, wide, 0.9 V | vc at arm | after 4 cycles | after 8 | after 16 | Fall, first 4 cycles | Share of Ip times error | Supply less vc after 16 |
|---|---|---|---|---|---|---|---|---|
| tt | 421 uA | 1.892 V | 1.666 V | 1.526 V | 1.398 V | 56.5 mV a cycle | 0.57 | 402 mV |
| ss_hot | 337 uA | 1.804 V | 1.605 V | 1.485 V | 1.374 V | 49.8 mV a cycle | 0.71 | 336 mV |
| ff_cold | 518 uA | 1.979 V | 1.721 V | 1.557 V | 1.405 V | 64.6 mV a cycle | 0.46 | 485 mV |
| ss_cold | 285 uA | 1.804 V | 1.618 V | 1.504 V | 1.387 V | 46.4 mV a cycle | 0.79 | 323 mV |
| ff_hot | 503 uA | 1.798 V | 1.529 V | 1.370 V | 1.225 V | 67.3 mV a cycle | 0.49 | 485 mV |
| ss_rclow | 366 uA | 1.800 V | 1.559 V | 1.418 V | 1.296 V | 60.3 mV a cycle | 0.61 | 414 mV |
| ff_rchigh | 393 uA | 1.984 V | 1.780 V | 1.653 V | 1.530 V | 51.0 mV a cycle | 0.62 | 360 mV |

The fall slows after the first cycles (at tt 56, 35 and 16 mV a cycle over cycles 1 to 4, 5 to 8
and 9 to 16). Below about 1.6 V the source has its current back, while nbias, which the amplifier's
1.5 uA tails slew at a few mV/ns, needs tens of ns to return from near vss. Until it does, only the
fixed sink opposes the source during the lock-width overlap. A faster matching loop (see the note on
the pump charge after a vc move) would remove this.

## Other budgets

`python3 bench/cpump.py` with the cells of commit 37dbc2a, schematic, in the lock setting on a forced
5 µA reference. The figures before the change are those of the note on the pump charge after a vc
move and of the note on the climb from the preset.

| Figure | tt | ss_hot | ff_cold | Before (tt, ss_hot, ff_cold) |
|---|---|---|---|---|
| DC mismatch, vc 0.4 to 1.4 V | 1.31% | 1.70% | 1.19% | 1.31, 1.71, 1.19% |
| charge mismatch, 20 and 40 ps lone pulses, worst of vc 0.4, 0.9, 1.4 V | 2.08, 2.19% | 13.56, 11.25% | 2.48, 2.65% | 2.14 and 2.25, 3.14 and 1.55, 2.58 and 2.63% |
| power at lock, worst vc | 513 µW | 488 µW | 543 µW | 508, 484, 537 µW |
| idle power at 0.9 V | 459 µW | 440 µW | 484 µW | 455 µW at tt |
| preset, 1.4 V to 0.1 V | 11.1 ns | 18.2 ns | 7.4 ns | |
| climb from the preset, vc after 22 cycles | 0.330 V | 0.324 V | 0.344 V | 0.34, 0.33, 0.35 V |
| climb, least share of Ip · 100 ps | 0.39 | 0.32 | 0.50 | 0.41, 0.33, 0.51 |

The budgets hold except the charge mismatch at ss_hot. There the extra 20 ps of a lone dn pulse
carries 3.80 fC at vc 1.4 V against 3.32 fC for up, while the DC currents agree within 0.3%. It is
6.67% at 0.9 V. This is open. The detector bench and the rail bench were not used to judge it, and
the transistor loop has not been run at ss_hot with the new pump, so its effect on the static phase
error is not known. Variants run at ss_hot (bench/cpump.py's charge decks on edited copies of the cell
in build/, 20 ps lone pulses):

| Variant | vc 1.4 V | vc 0.9 V | DC mismatch |
|---|---|---|---|
| cell of f6b1de5 with high_po tie resistors only | 3.14% | 1.72% | as before |
| committed cell (48 cascode units) | 13.56% | 6.67% | at most 1.9% |
| committed cell with the tie resistors as xhigh_po | 13.56% | 6.67% | |
| fixed sink without cascodes | 13.42% | | |
| half the fixed reference current | 13.18% | | |
| cascode gates on vdd | 17.69% | | |
| cascode gates on vcb | 13.41% | 6.71% | |
| fixed reference off, devices in place | 9.48% | | |
| 12 cascode units, four in series in the replica | 7.89% | 5.67% | up to 9.0% at ff_rchigh |
| 6 cascode units, eight in series in the replica | 6.22% | 4.86% | up to 9.3% at ff_rchigh |
| 6 cascode units, one in the replica | 3.65% | 19.87% | 27 to 30% |

Fewer cascode units on ns lower the charge mismatch, so the cascodes' drains on ns account for much
of it, but fewer units either starve the fixed sink at 0.9 V or need a replica stack that does not
scale. A fixed sink whose drain load on ns is one or two units, with a replica that scales, is the
next thing to try.

## Rail bench

bench/cpump_rail.sp holds pump one on its bias output in the wide setting, loop one's detector behind
tapmatch, the four filter units of vc1 and a 270 fF MIM capacitor for the line's varactors and the
window comparator. Both clocks run at 500 MHz with 50 ps edges behind 50 Ohm, and the feedback edge
comes 200 ps after the reference edge in every cycle. The node starts 100 mV above the supply, the
top of the line's kick, and the detector is armed at 4.5 ns. An equal pump on the bias's second
output, with dn held and its node at 0.9 V, gives Ip. The share is the charge of the first four
cycles after arm over four times Ip · 200 ps, so a pump that sinks its nominal current from the rail
for the 350 ps of its dn pulse gives about 1.75.

It is the bench rail of signoff/sirdll.toml, with two rows at every corner. The pump of commit
f6b1de5 gives at most 0.1 mV and 0.34 on them (ss_cold), the pump of commit 37dbc2a at least 323 mV
and 0.46.

| Row | Figure | Bar |
|---|---|---|
| pump_rail_drop | rail.rail_drop_mv, supply less vc after 16 cycles | at least 150 mV |
| pump_rail_share | rail.rail_share | at least 0.4 |

`signoff sim signoff/sirdll.toml rail` with the cells of commit 37dbc2a gave 402.1 mV and 0.567 at
tt, 335.4 mV and 0.712 at ss_hot, and 490.0 mV and 0.461 at ff_cold. The cold start on transistors
has not been rerun with the new pump at any corner.
