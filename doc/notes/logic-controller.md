# Controller

The controller (rtl/sirdll_ctrl.sv) runs on clk_div. It brings the loop up from reset, picks the band, raises lock and drops it again, and holds a small register block on the register port. Every flip-flop has an asynchronous reset, so no output is unknown once rst_n is low (the Icarus reset test in tb/test_reset.py checks this with and without clock edges and after a clock miss).

| Module | Holds |
|---|---|
| sirdll_ctrl | top level, the lock sample and the per-node range flag |
| sirdll_reset_sync | the core reset from rst_n and clkmon's miss, released after two clk_div edges |
| sirdll_sequencer | start-up, range check, band search, override and the parking states |
| sirdll_lock_counter | lock and loss-of-lock counters |
| sirdll_registers | control, band, status and lock threshold registers |

## Ports

| Port | Direction | Description |
|---|---|---|
| clk_div | in | ref divided by 8 |
| rst_n | in | reset, asserted low, released on clk_div |
| miss | in | clkmon, asynchronous; resets the core at once |
| mhi, mcen, mlo | in | wincmp: mean of vc1 and vc2 above 1.3 V, above the centring threshold, below 0.5 V |
| v1hi, v1lo, v2hi, v2lo | in | wincmp: vc1 or vc2 above 1.4 V or below 0.4 V |
| early, late | in | lksamp; both low means in the lock window |
| rng | in | lksamp's range sample; low means the shortest half is longer than ref's high time |
| band[2:0] | out | band code of all eight cells |
| pre | out | presets closed (vc1 and vc2 at the shortest-delay level) |
| arm | out | both PFDs armed |
| lock | out | lock flag |
| out_of_band_low, out_of_band_high | out | clock below every band, clock above the band in use or above every band |
| wide | out | acquisition pump current, high until lock unless forced from the control register |
| reg_addr[3:0], reg_wdata[7:0], reg_we, reg_rdata[7:0] | in, in, in, out | register port on clk_div; read data follows reg_addr without a clock |

## Start-up

After reset the outputs are band 0, presets closed and both PFDs disarmed. The sequencer holds this for one cycle and samples rng on the next. A low sample means that the clock is above every band: out_of_band_high rises and the PFDs are never armed, because an armed loop would settle at 2T. Otherwise the presets open and both PFDs are armed on the same edge, with the line shorter than one period.

## Band search

The search reads wincmp every six clk_div cycles after arm:

- The mean past the long-delay edge (mhi) or above the centring threshold (mcen) steps the band up by one.
- A mean inside the window and below the centring threshold ends the search.
- A mean past the short-delay edge (mlo) after a step ends the search in whichever of the two bands left the mean nearer the centre. The comparators cannot measure that distance, so we decide from the read before the step. If that read was mcen without mhi, the mean was less than 0.4 V above the centre and the previous band is taken back. If it was mhi, both bands are more than 0.4 V off and the new band is kept, because drift after lock (a supply rise or cooling) raises vc.
- In band 0, mlo ends the search. If vc1 or vc2 is then outside 0.4 to 1.4 V, the clock is above the band and out_of_band_high rises.
- In band 7, mhi raises out_of_band_low. mcen alone in band 7 ends the search there.

The band is frozen once the search ends, so that a drift of the mean after lock never moves it. The centring threshold leaves the fine range to take up that drift.

A loop can also end the search in band 0 with one node railed and the other far off, so that the mean lies inside the window and no read flags it. On a tt fit of the earlier NMOS-varactor delay cell, the model held in band 0 at 939 MHz settled with vc1 at 0.04 V and vc2 at 1.80 V (mean 0.92 V). After the search, a node out of range for 16 consecutive samples without lock therefore raises out_of_band_high in band 0 and out_of_band_low in band 7. In the bands between, lock simply stays low.

## Lock and loss

A sample is good when early and late are both low and v1hi, v1lo, v2hi and v2lo are all low. The per-node flags are used, not the mean window, so a mean just past 1.3 V with both nodes inside 0.4 to 1.4 V still counts, while vc1 at 1.5 V with vc2 at 0.9 V does not. Good samples are counted from arm and the count is cleared at every band change, so the samples after the last step count towards lock. Lock rises on the sixteenth consecutive good sample once the search has ended. Once locked, four consecutive bad samples drop lock. With auto-relock set the sequencer then starts again from band 0 with the presets closed. Without it the band and loop are kept and the lock counter starts again. Both counts come from the lock threshold register.

The worst case is a clock at 400 MHz that needs band 7: 2 cycles before arm, 8 reads of 6 cycles and at most 16 cycles of lock count, 66 clk_div cycles or 1.32 us. Since the count starts after the last step, lock can rise up to 6 cycles earlier than that.

## Clock miss

clkmon's miss is combined with rst_n into the asynchronous reset of the sequencer and the lock counter, so lock, arm and the band fall and the presets close while clk_div is stopped. The release is synchronised and waits for two edges of the returned clock, after which the start-up runs again from the range check. The register block is reset by rst_n alone and keeps its settings through a miss. A miss sets the sticky clock missing bit of the status register.

## Band override

With the override enabled the sequencer still starts in band 0 with the presets closed, passes the range check and arms, so the loop settles at one period first. It then steps up by one band at each read until it reaches the override value and ends the search there. A read with mlo on the way means that the override band is longer than one period: the sequencer goes back one band, raises out_of_band_high and stops with lock low. The line then stays at one period, and an override can never lock it at 2T or 3T.

## Parking

A clock out of band parks the sequencer with lock low and the flag raised. Above every band the presets stay closed and the PFDs disarmed. In the other cases the loop stays armed in its band. A parked sequencer leaves only through rst_n, a clock miss, a restart or clearing enable.

## Registers

Unused bits read 0. Writes to unused addresses and to read-only fields are ignored.

| Address | Register | Bits | Field | Access | Reset |
|---|---|---|---|---|---|
| 0x0 | control | 0 | enable; low holds band 0, presets closed and the PFDs disarmed | rw | 1 |
| | | 1 | auto-relock after loss of lock | rw | 1 |
| | | 2 | band override enable | rw | 0 |
| | | 3 | restart from the range check (reads 0) | w | 0 |
| | | 4 | force the pump setting | rw | 0 |
| | | 5 | forced setting, 1 for the acquisition current | rw | 0 |
| 0x1 | band | 2:0 | override value | rw | 0 |
| | | 6:4 | band in use | r | 0 |
| 0x2 | status | 0 | lock | r | 0 |
| | | 1 | searching (start-up or band search) | r | 0 |
| | | 2 | out of band low | r | 0 |
| | | 3 | out of band high | r | 0 |
| | | 4 | clock missing since last cleared | r, write 1 to clear | 0 |
| | | 5 | lock lost since last cleared | r, write 1 to clear | 0 |
| | | 6 | armed (presets open) | r | 0 |
| | | 7 | acquisition current in use | r | 1 |
| 0x3 | lock thresholds | 4:0 | lock count, 0 for 32 | rw | 16 |
| | | 7:5 | loss count, 0 for 8 | rw | 4 |

A write to the control register applies to enable, auto-relock and the override at once. A new override value or lock count is used from the next read or sample. Changing the override after lock takes effect only through a restart.

## Checks run

- `iverilog -g2012` and `yosys -p "read_slang rtl/*.sv; synth -top sirdll_ctrl"` build the controller without warnings. The generic synthesis gives 57 flip-flops and 359 cells, with no latch, and `iverilog -Wall` reports nothing.
- The Icarus reset test and the cases closed around the model are in the note on the logic bench.
