# Logic bench

The logic bench runs the controller RTL in Icarus under cocotb and closes it around the phase model (model/loop.py). Each clk_div cycle the controller's inputs are set from the model's outputs, the clk_div edge is driven, and the model is stepped by one clk_div period (eight reference edges) with the band, pre and arm that the controller then drives. Simulation time follows the model's clock, and a clock stop is a wait with no clk_div edge.

```
python3 tb/run.py logic
```

It prints one line per case with every failed check and its reason, then `failures`, `cases`, `out_of_band_flagged` and `unknown_outputs`. It builds and runs in build/logic/logic_bench, or in logic_bench under SIGNOFF_DIR when that is set, and exits non-zero when it cannot run (no fit, no RTL, a test module that reports nothing). `--fits FOLDER` points it at another set of fits while developing.

## Fits

The bench closes around the committed fits model/fits/tt.json, ss_hot.json, ff_cold.json and tt_cold.json, which `make fits` writes. tt_cold is the end point of the cooling case. It is taken from the tt fit's own "cold" entry, or from tt_cold.json when tt carries none. The first check of the bench, fits_current, calls model.fit.stale() on every fit and counts a failure for each fit whose cells or top netlists have changed since it was made, so a stale fit can never pass.

## Cases

Each case starts from reset and checks what the controller must do, not only how it ends. A case that raises an exception counts as a failed check. The checks shared by the locking cases are:

- presets closed and both PFDs disarmed in band 0 for at least two cycles before arm, and arm never together with pre;
- the band moves by one at a time, at least six cycles apart;
- lock within 2 us of the reset release;
- at lock, vc1 and vc2 inside 0.4 to 1.4 V and the line delay within 10% of one period, from the model's own line tables (the phase error alone cannot tell T from 2T);
- at lock, the mean below the long-delay edge, and below the centring threshold unless in band 7 or after the band above was tried and overshot;
- lock held for 64 cycles, and no out-of-band flag.

| Case | Setting | What is checked | Result |
|---|---|---|---|
| fits_current | the four fits | no fit is stale | 4 failures, see below |
| lock_400 | tt, 400 MHz | the shared locking checks | pass, lock at 0.880 us in band 4, mean 0.853 V |
| lock_500 | tt, 500 MHz | the shared locking checks | pass, 0.512 us, band 2, mean 0.864 V |
| lock_600 | tt, 600 MHz | the shared locking checks | pass, 0.280 us, band 0, mean 1.076 V |
| lock_400_ff_cold | ff_cold, 400 MHz | the shared locking checks at the long end of the range | pass, 1.240 us, band 7 after seven steps, mean 1.126 V |
| lock_600_ss_hot | ss_hot, 600 MHz | the shared locking checks at the short end of the range | pass, 0.320 us, band 0, mean 0.664 V |
| above_every_band | tt, 1.15 times the frequency at which band 0's first half at 0 V equals the high time | the model's rng reads 0; out-of-band high within four cycles of release; never armed, presets closed, band 0 and lock low for 200 cycles | pass at 1044 MHz, flag 3 cycles after release |
| below_every_band | tt, 0.85 times the frequency that band 7 reaches with both nodes at vdd | out-of-band low in band 7 within 54 cycles; lock and out-of-band high never rise; start order and band steps | pass at 221 MHz, flag at cycle 51 in band 7 |
| just_above_band_0 | tt, the frequency at which band 0 needs 0.2 V on both nodes | the model's rng reads 1; out-of-band high in band 0, at the first read when that read shows mlo and a node out of range, else within 16 more samples; lock never rises | pass at 871 MHz, mlo at the first read and the flag with it (cycle 9) |
| clock_stop | tt, 500 MHz, 1 us stop after lock | clkmon reports the stop; lock and arm fall and the presets close with clk_div stopped, and stay so; after the return the start order and the shared locking checks; status records the missing clock | pass, relock 0.528 us after the clock returned |
| reset_while_locked | tt, 500 MHz | rst_n clears lock, arm and band at once; after release the start order and the shared locking checks | pass, relock at 0.512 us |
| override_6 | ss_hot, 500 MHz, override band 6 | start order in band 0, one band at a time; lock never with the line away from one period; if the mean passes the short-delay edge above band 0, out-of-band high within a read, no higher band and lock low, else band 6 locked; the line ends at one period | pass, bands 0, 1, 2, mlo in band 2, back to band 1 and flagged, line at 1.001 T |
| supply_and_cooling | tt to tt_cold, 533 MHz, vddl 1.8 to 1.89 V over 150 cycles after lock | the shared locking checks (the search left the mean centred); lock and band held through the drift and 64 cycles after; both nodes still inside 0.4 to 1.4 V | pass, mean 1.044 V at lock in band 1, vc1 1.290 V and vc2 1.233 V after the drift |
| offset_plus_50mv, offset_minus_50mv | ss_hot, 600 MHz, ±50 mV on the mean comparators | lock never with a node out of range or the line away from one period; ends either locked or flagged out-of-band high with lock never raised; lock within 2 us; band 0 with a node out of range is flagged | pass, both lock in band 0 at 0.320 us (the mean of 0.664 V is far from every threshold on this fit) |
| mean_past_window | tt, 500 MHz; after lock vc1 = vc2 held at 1.29 V, then raised to 1.31 V in 1 mV steps | the clock is retimed to the held line so that lksamp stays in window; mhi reads 0 at 1.29 V and 1 at 1.31 V; lock and band held | pass |
| node_out_of_range | tt, 500 MHz, auto-relock off; after lock vc1 held at 1.5 V and vc2 at 0.9 V | the clock is retimed to the held line; lksamp and the mean window read in range (149 of 149 samples); lock falls within five cycles and never rises again in 150 cycles | pass, lock fell 3 cycles after the hold |

Auto-relock is off in node_out_of_range so that the band and the retimed clock stay put after lock falls. Only the per-node flags can then keep lock low.

out_of_band_flagged is 1 only when both above_every_band and below_every_band raised their flag in time.

## Reset test

tb/test_reset.py holds rst_n low with the analog inputs floating, first without a clock edge and then for four edges, releases it with the inputs driven, and finally raises miss with clk_div stopped. At each point it reads every output, and reg_rdata at all sixteen addresses. unknown_outputs is the number of outputs that were x or z at any point.

## Reset to lock

```
python3 tb/run.py reset-to-lock FIT.json
```

runs the same closed loop from reset at 400, 500 and 600 MHz with one fit and prints the time from the reset release to lock for each, then `reset_to_lock_us`, the worst. It exits non-zero when any of them never locks within 400 cycles. The model bench calls it with the fit it has just made.

## Results

The table above comes from

```
python3 tb/run.py logic --fits build/logic/fits_020797c
```

with fits that `python3 -m model.fit --corner C --out build/logic/fits_020797c/C.json` made, one corner at a time, from an export of commit 020797c (schematic cells with the PMOS-varactor delay cell). The run printed `failures = 4`, `cases = 16`, `out_of_band_flagged = 1` and `unknown_outputs = 0`. The four failures are the stale-fit checks: cells/cpump.spice, cells/pfd.spice, cells/wincmp.spice and top/sirdll.spice had changed since that commit, so these fits cannot pass and the committed fits of `make fits` must replace them. Every case passed. The same cases on the synthetic linear fits of the model (model.tables.linear_fit) also pass with no failure.

The same bench on fits made the same way from commit 2a0c053 (which holds the later pump changes) printed `failures = 26`, with 4 stale-fit failures again. On those fits the model loop locks at no frequency: at tt, 500 MHz and band 2 it settles with vc2 at 1.80 V and the phase error at +407 ps, and both pump charge tables of the tt fit are positive at every phase error and every vc (23 to 441 fC a cycle), so vc can only rise. All locking cases then fail with no lock. The controller walks every band up to band 7 and raises out_of_band_low (offset_plus_50mv, offset_minus_50mv), and under override it reaches band 6 with the line at 2.38 T but never raises lock. The two out-of-band cases pass. The fault lies in the pump fit, since the model alone with the band held and the detectors armed does the same, and the cases stay in to be judged again on the committed fits.

`python3 tb/run.py reset-to-lock` on the fits of commit 020797c gave:

| Fit | 400 MHz | 500 MHz | 600 MHz | reset_to_lock_us |
|---|---|---|---|---|
| tt | 0.880 us, band 4 | 0.512 us, band 2 | 0.280 us, band 0 | 0.88 |
| ss_hot | 0.640 us, band 2 | 0.416 us, band 1 | 0.320 us, band 0 | 0.64 |
| ff_cold | 1.240 us, band 7 | 0.704 us, band 4 | 0.427 us, band 2 | 1.24 |

The worst, ff_cold at 400 MHz, takes 62 clk_div cycles and climbs to band 7. That is inside the 66 cycles of the worst case because the lock count starts at the last band step, not at the read that ends the search. These are model figures.

To show that the cases can fail, each of the following slips was planted in turn in the RTL of the work tree with sed, the bench rerun on the same fits, and the RTL restored from git. Every slip failed at least one case:

| Slip | Cases that failed |
|---|---|
| lock judged on the mean window instead of the per-node flags | mean_past_window, node_out_of_range |
| arm despite a low rng sample | above_every_band (out_of_band_flagged = 0) |
| miss left out of the reset | clock_stop |
| centring threshold ignored by the search | lock_400, lock_500, clock_stop, reset_while_locked, mean_past_window |
| no node check when a band-0 search ends on mlo | just_above_band_0 (flag 16 cycles late, from the rule for a loop held with a node out of range) |
| override without its stop at the short-delay edge | override_6 (ended in band 6 at 1.80 T) |
| lock dropped on a single bad sample | mean_past_window |
| a control bit without reset | reset test, unknown_outputs = 2 (wide and reg_rdata) |

