# Register writes lost after reset

## What was seen

The override case of the logic bench wrote the band register and then the control register in the first two clk_div cycles after rst_n was released. Neither write took effect: on the synthetic linear fits the controller ran the ordinary band search and locked in band 3 instead of stepping towards the override.

## Cause

The register block was reset by rst_n through the same two-flop synchroniser as the core, so it stayed in reset for two clk_div edges after the release and ignored writes on those edges.

## Fix

rst_n is released on clk_div at the port, so the register block now takes it directly as its asynchronous reset and accepts a write on the first edge after release. Only the core reset, which clkmon's asynchronous miss also drives, keeps the synchroniser. The chain that timed rst_n alone is kept for the clock missing bit, which is set while the core is held in reset and rst_n is not. The override case now writes its registers straight after release, and the Icarus reset test still reads no unknown output.
