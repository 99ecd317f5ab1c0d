# The band of the start-up in the loop benches

## Failing case

The loop, kick and ripple benches picked their band with a static copy of the band search on the fitted line: step up while the band's lock point (both nodes alike) lies above the centring threshold. At tt that puts 500 MHz in band 2, whose lock point in the fit lies at a mean of 1.092 V, 8 mV under the 1.100 V threshold. The start-up does not end there. The controller searches in the wide setting, and reads wincmp every six clk_div cycles while the loop still settles:

- The model's start-up (the controller of rtl/ closed around the committed tt fit, `tb/run.py reset-to-lock`) settles band 2 at a mean of 1.1085 V in the wide setting, 8.5 mV over the threshold, and steps on to band 3.
- The transistors' cold start at tt (`make coldstart CORNER=tt`, doc/notes/cold-start.md) also ends in band 3. There band 2's mean is 1.130 V, and vc1 sits at 1.43 to 1.50 V for about 90 ns in band 2 (the pump's stall above the window), so the mean reads high whatever the centring threshold.

So the kick, lock and loop rows at tt judged band 2, a band that the product does not use at 500 MHz. At ss_hot (band 1) and ff_cold (band 5) both ways give the same band.

## Change

sim/closedloop.py holds the closed-loop deck, its measures and the band. The band is now the start-up's own: `start_band` runs the controller of rtl/ closed around the phase model of the corner's fit from reset to the lock flag at the bench's frequency (`tb/run.py start-band`, about 3 s of CPU), and reads the band that it locked in. The loop bench (step, lock and kicked decks), make locks and the ripple bench all take it, and the model runs beside the transistors (settling, kick rates, lock point, supply ripple) are made in the same band. make locks was rerun at tt in band 3; the states at ss_hot and ff_cold were kept, since their band and circuit are unchanged (the circuit key of each was checked against the new deck).

| Corner | Static search (old) | Start-up (model, controller of rtl/) | Transistors' cold start |
|---|---|---|---|
| tt | 2 | 3 | 3 |
| ss_hot | 1 | 1 | 1 |
| ff_cold | 5 | 5 | 5 |

## Margin of band 3 at tt

In the fit, band 3 at 500 MHz locks with vc1 at 0.695 V and vc2 at 0.533 V, 0.133 V over the node range's bottom, where band 2 leaves 0.28 V. On transistors (CI's sign-off run of commit 33ca88b, the loop bench's lock deck) band 3 holds vc1 at 0.737 V and vc2 at 0.541 V as cycle means, 0.141 V of margin against 0.225 V in band 2, with 4.93 mW against 4.84 mW, pfd1's error at 8.46 ps against 5.67 ps and the split at 20.2 ps against 4.0 ps. Every row that band 2 met is still met in band 3, but with less margin, so we looked at changing the search:

- The centring threshold is the 11/18 tap of wincmp's ladder, 0.2 V above the centre. The band step at tt is now 0.48 V (band 2 to 3 at 500 MHz), where it was 0.36 V when the tap was chosen, so half a step is 0.24 V. A tap at 11.5/18 of vdd (1.15 V, one ladder unit split into two pairs of parallel units) would sit at half the step within 10 mV at tt and keep the band that the scan of the fits gives, or a band with more margin, at every corner and at 400 to 600 MHz.
- It would not move the transistors. In the transistors' cold start the search reads vc1 stalled at 1.43 to 1.50 V in band 2, past the window's long-delay edge (mhi), which no centring threshold changes. That stall is the pump's rate from above the window (pump_rail_rate on the pending list), which the pump with still switch nodes removes.

So the search is left as it is for now, and the threshold is revisited with the new pump, when the transistors' band-2 mean can be read without the stall. The loop rows at tt are judged in band 3, the band that the product uses. The model bench's Q and fn, and the rates bench's loop numbers, are still taken at the lock point nearest the centre (band 2 at tt), since the fit measures its node totals and pump steps there. That is on the pending list.
