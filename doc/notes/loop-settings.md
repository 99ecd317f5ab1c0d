# Loop settings

The pump reference has two settings, after the dynamic bandwidth-adjusting scheme of "Low Jitter Butterworth Delay-Locked Loops" (Section IV). The lock setting is the one the Q and fn rows judge. The wide setting is used for acquisition.

## Circuit

The bias block has a second output leg on each pump reference, equal to the first (w=1.64 l=2 from the beta multiplier's gate), behind an NMOS drain switch driven by the input wide. With wide high each pump's reference finger sinks twice the current, and the pump's steered source, its replica and its amplifier tails all follow that reference. clkmon's leg (imon) has no switch.

bench/bias.py operating point, schematic:

| Corner | ip1, wide low | ip1, wide high | Ratio |
|---|---|---|---|
| tt | 5.00 uA | 9.96 uA | 1.99 |
| ss_hot | 4.08 uA | 8.11 uA | 1.99 |
| ff_cold | 6.07 uA | 12.09 uA | 1.99 |

The pump's charge slope rises less than the reference, because the steered source loses some of its headroom at twice the current. The fits (make fits, commit cd78e79) give these loop numbers at the 500 MHz lock point, model fed by the pump bench and the extracted line:

| Corner | Ip, lock setting | Ip, wide | Q, lock | Q, wide | fn, lock | fn, wide |
|---|---|---|---|---|---|---|
| tt | 241 uA | 439 uA | 0.731 | 0.729 | 8.84 MHz | 16.14 MHz |
| ss_hot | 224 uA | 379 uA | 0.707 | 0.710 | 9.58 MHz | 16.19 MHz |
| ff_cold | 312 uA | 572 uA | 0.734 | 0.730 | 9.96 MHz | 18.35 MHz |

Both WN1 and WN2 scale together, so Q stays within 0.005 of the lock setting. The per-cycle gain WN2/Fref is at most 0.32 in the wide setting (ff_cold), against 0.17 in the lock setting, well inside the sampled loop's limit.

## Controller

The controller output wide is high from release until the lock flag and low while lock is held, so a loss of lock brings the wide setting back with the restart. Control register bits 4 (force) and 5 (value) override it. The logic bench's case loop_setting_forced locks at tt with the lock setting forced from release, holds lock for 64 cycles with wide forced high, and returns to the lock setting when the force is cleared. Every lock case also checks that wide is high from release until lock and low while locked.

## Model

The model fits the pump's charge table twice at each corner, with wide low and high, and uses the table of the setting that the controller drives in each clk_div cycle. The climb bench, which gives the lag of the pump's matching loop, runs in the lock setting only, and its lag is carried over to the wide table. The matching loop's amplifier runs on twice the tail current in the wide setting, so its real lag is shorter than the one used. The cold start on transistors (note on the cold start) checks the switch at lock.

Reset to lock is measured with the scheme on. With the committed fits the worst case over 400, 500 and 600 MHz is unchanged from the lock setting alone (0.88, 0.64 and 1.24 us at tt, ss_hot and ff_cold): the start-up time is set by the band search's reads, six clk_div cycles each, and by the 16 samples of the lock counter, and the loop settles within one read in either setting.
