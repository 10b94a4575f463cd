# Decode bench stop at ss_cold

## Failure

The decode bench (129 cycles, every address read and then written, 50 ns maximum step) stopped with 'Timestep too small' at ss_cold, 116.2 us into its 129.5 us, at node `xbclk.net1`, the internal node of the bench's own sg13g2_buf_1 on CLK. The stop was first met in the corner crossings, on the netlists of commit 9f05bb7, and the row decode_every_address was then kept at tt only.

## Where it stops and what the circuit does there

The stop needs the control netlist of that time. Copies of the signoff ss_cold deck of the 129-cycle bench, run by ngspice alone in the working tree on 2026-12-23, gave:

| control netlist | maximum step | result | CPU |
|---|---|---|---|
| commit 9f05bb7 (before the per-word read enables) | 50 ns | stopped at 116.177 us, node `xbclk.net1`, also with every node saved | 587 s |
| commit 9f05bb7 | 10 ns | ran through, 0 errors | 615 s |
| commit c9a88c1 (per-word read enables) | 50 ns | ran through, 0 errors | 620 s |

The instant lies in cycle 115, the read of address 57 (row 14, word 1), 177 ns after the falling edge. CLK had been low for 175 ns and the clock buffer was at rest, with `xbclk.net1` at VDDH. The read was completing. SAE had reached VDD at 116.10 us, and the bench's completion buffers had just switched: DONE0 to DONE2 rose between 116.10 and 116.14 us after dipping to -82 mV, and DONE3, one buffer later, dipped to -90 mV and was rising through 0.30 V when the run stopped. The completion NAND had started to move, and the data latch of D0 was taking the write data launched at the falling edge. ngspice crossed this with steps of 10 to 14 ns and then failed to converge at any step. The clock buffer is the deck's first subcircuit instance, so its internal node is among the first that ngspice tests, which is why it is named. As with `xctl.clkb` in the note on the cold array runs, the named node is not where the circuit moves.

## Fix

The bench takes a 10 ns maximum step, as the array and access benches do. With it, the deck that stopped runs through at ss_cold on the control netlist of commit 9f05bb7. A smaller step can only make the run more accurate, and it cost 5% more run time on the 129-cycle deck and 15% more on the shortened bench at ss_cold.

The bench's loads now follow the per-word read enables. SAE carries only the four output latches, each SAEW line the four sense footers of its word, and RDEN the four VGND-enable drivers, each loaded with its four VGND legs. Before, the sixteen footers and VGND legs hung on SAE and RDEN, and SAEW0 to SAEW3 were left open.

The bench is also shorter. Cycle 2r+1 reads row r and cycle 2r+2 writes word r mod 4 of it, so every row is read and written once, every WCS line is written four times, and every address bit takes both values. The change from row 7 to row 8 is still address 31 to 32, launched at 17 us, where every address bit moves. The checks and the figure `errors` are unchanged.

## Results

`signoff sim signoff/kunzite.toml decode --corner C` in the working tree on 2026-12-23, 33 cycles, 10 ns maximum step:

| corner | errors | addr_row_ns | clk_rwl_ns | clk_wwl_ns | clk_wcs_ns | CPU |
|---|---|---|---|---|---|---|
| tt | 0 | 26.5 | 12.1 | 20.5 | 21.5 | 181 s |
| ss_cold | 0 | 324.1 | 91.7 | 131.6 | 140.9 | 186 s |
| ff_hot | 0 | 8.4 | 4.5 | 8.5 | 8.5 | 190 s |

The same bench with a 50 ns step also ran through at ss_cold (0 errors, 161 s), and its addr_row_ns read 329.4 ns.
