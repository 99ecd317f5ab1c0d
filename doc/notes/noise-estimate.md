# Random jitter estimate

ngspice has no periodic noise analysis, and its devices are silent in transient, so the line-induced
random jitter of clk_out is an estimate. model/noise.py (`random_jitter`) builds it from .noise of the
delay cell at its switching points and of the two pumps. The noise current of each cell node is turned
into edge delay through the cell's measured sensitivity to injected charge, the pump current through
K/(sC), and each source is shaped by the loop's transfers and integrated from 10 kHz to 250 MHz with a
noiseless reference. The row is judged on the rising edge of clk_out, the edge that loop one aligns.
Every figure in this note is an estimate on the schematic.

Since the line was drawn, the cell under test is the second cell of the extracted line, shaped by the first cell and loaded by the third and the rest of the line. The extraction is flat, so its inner nodes carry the names x2_x and n2, and model/noise.py finds them by those names. The figures below were made on the schematic cell before that, and the datasheet gives the model bench's figures on the extracted line.

## Results

Schematic, cells/ of commit d591563 (PMOS-varactor delay cell and repaired pump), written to one netlist
with `git show` and passed as SIGNOFF_NETLIST because the work tree held uncommitted cell edits at the
time. The lock point of each corner comes from the line delay table of sim/line.py (vc 0.2 to 1.6 V), and
the loop numbers are the architecture's (WN1 4.4e7 and WN2 8.9e7 rad/s, K 300 ps/V a half, C1 0.8 pF,
C2 0.4 pF). Command, from the repository root:

```
SIGNOFF_CORNER=tt SIGNOFF_NETLIST=build/noise/cells_d591563.spice python3 model/noise.py --json build/noise/tt.json --psd build/noise/tt_psd.csv
```

| Figure (estimate, ps rms) | tt | ss_hot | ff_cold |
|---|---|---|---|
| Lock point: band, vc1, vc2 | 2, 0.892 V, 0.839 V | 0, 1.080 V, 1.066 V | 5, 0.863 V, 0.767 V |
| Delay cells, first half | 0.196 | 0.227 | 0.183 |
| Delay cells, second half | 0.186 | 0.218 | 0.174 |
| Pump 1 | 0.379 | 0.379 | 0.359 |
| Pump 2 | 0.408 | 0.346 | 0.464 |
| Total, rising edge of clk_out | 0.62 | 0.60 | 0.64 |
| Falling edge of clk_out (not the row) | 0.66 | 0.66 | 0.67 |
| ngspice CPU of the estimate, line table not counted | 91 s | 99 s | 108 s |

The worst corner is ff_cold at 0.64 ps, against the limit of 3 ps and the stretch target of 2 ps.
doc/plots/jitter_sources.png (doc/plot_noise.py, from the `--psd` tables of these runs) shows the output
jitter density of each source. The cells are nearly white at the output above the natural frequency,
and the pumps dominate below about 60 MHz.

The line's gains at these lock points differ from the architecture's 300 ps/V (337, 346 ps/V at tt,
416, 436 at ss_hot and 263, 268 at ff_cold for the two halves, from the same table). With those gains, and WN
scaled by them at the plan's Ip and C, the totals are 0.65 ps (tt), 0.65 ps (ss_hot) and 0.62 ps
(ff_cold), same command with `--k1 --k2 --wn1 --wn2`. The model bench passes its own fitted WN, K, C and
lock point to `random_jitter` at each corner, and those runs supersede the table above.

With the earlier NMOS-varactor cell (commit a011a6f, tt) the cells gave 0.38 and 0.35 ps. The PMOS-varactor
cell's inverters are three times wider and its nodes heavier, so its sensitivity to charge is a third of
the earlier one and its cell noise about half.

## Delay cell

The cell under test sits in a chain at its half's vc: a shaping cell driven by the bench clock driver of
sim/line.py, the cell, and the next cell as its load. Each of the four transitions (x falling and out
rising on a rising input, x rising and out falling on a falling input) is treated alone.

- Switching point: a transient at 500 MHz records in, x and out at the instant the node crosses vddl/2.
  The .noise deck holds all three at those voltages with ideal sources and reads the noise current of
  the source that holds the node (through a 1 V/A current-controlled source). This current holds the
  flicker and thermal noise of the devices on the node and the bank switches' noise through the MIM
  units.
- Sensitivity: 1 fC triangular kicks (2 ps) are injected into x or out once an edge, at 17 times from
  -1.7 to +1.5 cell delays around the node's crossing, in chains run beside an unkicked copy in the same
  transient. The shift of the next cell's first node per charge is Γ(t). The run fails if Γ at either
  end of the window is above 15% of its peak. Kicks of 0.5 and 2 fC gave the same Γ within 0.5% (earlier
  cell, tt), so the response is linear at this size.
- Edge delay: an edge at t_k moves by ∫Γ(t) i(t_k + t) dt. Edges pass once a cycle, so the delay PSD in
  0 to 250 MHz is the sum over k of |G(f - k·fref)|² S_i(f - k·fref), with G the Fourier transform of Γ.
  White noise gives (S_i/2)∫Γ² dt per edge and flicker (∫Γ dt)² S_i(f), so ∫Γ² and ∫Γ play the part of
  the effective window of the transition, measured rather than assumed.
- A half is four independent cells. The rising edge of a cell passes the first inverter's NMOS and the
  second inverter's PMOS, and the falling edge the other two devices, so the two edges carry independent
  noise.

| Transition, first half, tt | Slew at vddl/2 | Γ peak | ∫Γ dt | Noise current at 10 kHz, 1 GHz | One edge, rms |
|---|---|---|---|---|---|
| x falling | 11.9 V/ns | 0.86 ps/fC | 0.21 ps/µA | 488, 6.8 pA/√Hz | 0.076 ps |
| out rising | 10.0 V/ns | 1.14 ps/fC | 0.28 ps/µA | 81, 6.6 pA/√Hz | 0.074 ps |
| x rising | 10.0 V/ns | 1.16 ps/fC | 0.30 ps/µA | 81, 6.6 pA/√Hz | 0.077 ps |
| out falling | 11.9 V/ns | 0.87 ps/fC | 0.20 ps/µA | 488, 6.8 pA/√Hz | 0.073 ps |

The sensitivity was checked against a transient with seeded white current injected into x of the
first-half cell (independent samples every 2 ps, 20 µA rms, 60 cycles, tt, cells of commit b34be49 with the
same delay cell, `python3 model/noise.py --check-injection`). The edges of the next cell moved by
0.287 ps rms (x falling) and 0.402 ps rms (x rising), against 0.322 and 0.459 ps predicted from Γ. The
prediction is 12% high on both edges, against a sampling spread of about 9% for 60 edges.

## Pumps

Each pump is biased by the bias block as in the analog top, at its half's lock vc.

- Between pulses, up and dn are low and vc is held by an ideal source whose current is the noise. The
  replica tie and the off switches give about 1 pA/√Hz.
- During a pulse both switches pass the source and sink currents to vc. Those currents run all the time
  and go to the dummy node between pulses, so their noise is stationary and the pulse only gates it. The
  deck takes the net current that the source and sink steer into the dummy node between pulses, from a
  copy of the pump made in the deck with current probes between the dummy switches and the dummy node.
  vc sits on its node capacitance (held for DC only, through 1 MH) and the dummy node on its own buffer.
  At tt this current is 210 pA/√Hz at 1 MHz and 120 pA/√Hz at 10 MHz.
- The gate is the detector's pulse at zero error, measured at each corner with the pfd, its restoring
  pairs, the pump and the bias block: 135 ps (tt), 178 ps (ss_hot), 105 ps (ff_cold). A stationary
  noise gated with duty d has the PSD Σ|c_k|² S(f - k·fref) below fref/2, which takes flicker in about d²
  times and white noise d times.
- The cycle-average current is turned into a delay of both edges of its half through K/(sC).

A pump held in the pulse state with vc on an ideal source is not a state the loop sits in, since the
pulse lasts 135 ps of every 2 ns. With the pump before its repair (commit 809563e) that state put a
resonance of the matching loop near 60 MHz with a Q above 200 into the noise, and the estimate rose to
2.2 ps at tt. With vc on its node capacitance the same pump's vc noise showed no peak. The repaired pump
(commit 8f65ab1) shows only a broad peak in the steered current, 48 MHz at tt with a half-power width of
22%, and 24 to 72% at the other corners.

## Loop transfers

Loop one integrates e1 = D1r + D2r - T. Loop two integrates e2 = D1r - D1f + D2r - T/2, because pfd2
compares the midpoint's falling edge (inverted) with the output's rising edge. With disturbances a and
b on the first half's rising and falling edges and c on the second half's rising edge, the rising edge
of the output moves by (derived here, with the loop model of "Low Jitter Butterworth Delay-Locked
Loops", Section II):

D = s²/((s + WN1)(s + WN2)) · (a + c) + s·WN2/((s + WN1)(s + WN2)) · b

| Source | Transfer to the rising output edge | Below the loop |
|---|---|---|
| Second half | s²/((s + WN1)(s + WN2)) | 40 dB per decade |
| First half, both edges alike (supply, pump) | s/(s + WN1) | 20 dB per decade below WN1 |
| First half, rising edges alone | s²/((s + WN1)(s + WN2)) | 40 dB per decade |
| First half, falling edges alone | s·WN2/((s + WN1)(s + WN2)) | 20 dB per decade, low-passed above WN2 |
| Pump 1 current | K1/(C1 (s + WN1)) | low-pass |
| Pump 2 current | K2·s/(C2 (s + WN1)(s + WN2)) | band-pass |

A disturbance common to both edges of the first half is rejected at 20 dB per decade, as the
architecture states. Random noise of the two edges passes different transistors, so the rising edges'
noise is rejected at 40 dB per decade, and the falling edges' noise reaches the output only through
loop two. The transfers are continuous-time, which holds for WN2/fref of about 0.18.

Neither detector sees the second half's falling edges, so their noise reaches the falling edge of
clk_out unfiltered, and the first half's noise reaches it with unit gain at low frequency. The falling
edge's figure in the results table is printed for the link designer and is not the row.

## Assumptions

- The noise current at a node's crossing bias is applied over the whole window of Γ. Before its edge
  the driving device is still off, so the flicker part is overstated.
- The four cells of a half are taken alike, although the first cell is driven by ref's sharper edge.
- The bias block's noise reaches both pumps and is treated as independent in each.
- The vc node is an ideal capacitor of the node total, which counts the pump's own capacitance twice.
- The reference, receiver, tapmatch, detectors and output buffer add no noise in this row, and the
  supply is quiet.
- Every deck uses ngspice's default matrix solver, since KLU breaks .noise. The pump and detector decks
  set rshunt to 1 Tohm so that the pump's compensation node holds while the operating point steps its
  sources.

## Kick count

The kick transient was the longest run of the model bench (9.5 minutes at ff_cold on the extracted line). At tt, with the loop numbers of the fits of commit cd78e79, 33 kicks gave 0.5543 ps rms (620 s of ngspice CPU) and 17 kicks 0.5529 ps rms (376 s); the delay cells' parts moved by 1%, and the pumps' parts not at all. The estimate now uses 17 kicks, 0.2 cell delays apart over the same span. Both runs: `python3 model/noise.py` at tt with the fit's band, vc1, vc2, K, C and WN values, one with KICK_COUNT set to 17.

The kick transient is still the largest deck of the model bench. In `signoff sim signoff/sirdll.toml model --corner tt` on commit 664e79f, with other simulations on the machine, it took 620 s of the bench's 1,305 s of ngspice CPU, and the rest of the estimate 74 s. Six whole lines are simulated although only three cells of each matter, because the extracted line is flat and cannot be cut.

## Kick step

The kick transient runs at an 8 ps print step with a 16 ps largest step (KICK_STEP in model/noise.py, which the model bench uses), where it ran at 1 ps and 2 ps before. Within each edge ngspice's truncation-error control takes much smaller steps than the largest step, and the 2 ps kick triangles are breakpoints of their sources, so the coarser step mostly thins the quiet part of each cycle. The 8 ps run still takes about 230 time points a cycle, against about 1,080 at 1 ps.

We keep the coarsest step at which rj_ps_rms moves by under 5% when the step is halved, at each of tt, ss_hot and ff_cold. Each run below is the whole estimate on the extracted line, with the lock point and loop numbers of the committed fit (model/fits/CORNER.json) that the model bench passes, on commit fa91b08 with the step made a setting. The command at tt and 8 ps, from the repository root:

```
SIGNOFF_CORNER=tt SIGNOFF_DIR=build/noise-step/tt/8e-12 python3 model/noise.py --fit model/fits/tt.json --kick-step 8e-12 --json build/noise-step/tt/8e-12.json
```

| Corner | Step | rj_ps_rms (estimate) | Move at half the step | ngspice CPU, kick transient | ngspice CPU, whole estimate |
|---|---|---|---|---|---|
| tt | 1 ps | 0.4741 ps | | 458 s | 530 s |
| tt | 2 ps | 0.4741 ps | +0.001% | 258 s | 316 s |
| tt | 4 ps | 0.4743 ps | -0.05% | 147 s | 215 s |
| tt | 8 ps | 0.4743 ps | -0.005% | 98 s | 152 s |
| ss_hot | 1 ps | 0.6155 ps | | 431 s | 490 s |
| ss_hot | 2 ps | 0.6155 ps | -0.004% | 239 s | 298 s |
| ss_hot | 4 ps | 0.6156 ps | -0.02% | 142 s | 199 s |
| ss_hot | 8 ps | 0.6169 ps | -0.20% | 86 s | 145 s |
| ff_cold | 1 ps | 0.4356 ps | | 461 s | 516 s |
| ff_cold | 2 ps | 0.4355 ps | +0.009% | 257 s | 313 s |
| ff_cold | 4 ps | 0.4355 ps | +0.003% | 149 s | 203 s |
| ff_cold | 8 ps | 0.4349 ps | +0.15% | 101 s | 156 s |

Every step passed at every corner, and 8 ps was the coarsest step tried. A 16 ps print step was not tried, since its 32 ps largest step would fall under the 200 points a cycle that jitter runs take (Tool notes, section ngspice), where 8 ps still takes about 230. Between 4 and 8 ps the delay cells' parts moved by up to 1.3% (tt, second half, 0.2050 to 0.2077 ps) and the pumps' parts not at all, since their decks do not depend on the step. Γ passed its end check at every step.

The runs shared the 8 cores with other simulations (load 10 to 13), so their CPU is up to 1.7 times that of a quiet machine. The kick transient at 8 ps took a fifth of its CPU at 1 ps at every corner, which saved 360 s (tt), 345 s (ss_hot) and 360 s (ff_cold) here, or about 200 s a corner against the 262 s that the 1 ps transient takes in the model bench.

`make noise-step CORNER=tt` runs the estimate at the set step and at half of it side by side, into build/noise-step/CORNER, and prints the move. At tt it gave 0.4743 ps at both 8 and 4 ps (-0.01%), with 84 and 113 s of ngspice CPU for the kick transient on a quieter machine.
