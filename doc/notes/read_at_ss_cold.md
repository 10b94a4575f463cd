# Whole-macro reads at ss_cold

## Word lines rose at the end of the high phase

The first whole-macro access run at ss_cold (ss, 0.45 V, 0 C) read wrong data in most cycles. In a read whose row changed, RDEN was up 100 ns after the rising edge, but RWL0 rose only 450 to 500 ns after it, so the bitlines had almost no time to develop before the falling edge. The address path (pin inverter, input latch and AL driver with minimum NMOS at L = 0.13 um, then the sg13g2 decoder) had not settled ROW within the low phase, and the word-line driver added about 200 ns more. The control, word-line and column-select drivers were resized on the devices that are on in standby, and the line PMOS now takes its source from the enable, so the selected line rises with RDEN or WREN (see the note on the address path at ss_cold). The decode bench then gave 330 ns from the address pins to ROW and 116 to 144 ns from CLK to RWL, WWL and WCS at ss_cold.

The read output path was too slow as well (246 ns from SAE to Q), and now takes 168 ns (see the output path notes).

## Precharge starved by a late completion

With both fixes the access bench at ss_cold still reads 6 of its 20 bits wrong. Completion now ends SAE 207 to 483 ns after the falling edge, depending on the data. When it ends late, precharge runs for only a few nanoseconds before the next rising edge, so the next read starts from the previous read's bitlines and resolves the wrong way (a read of 1111 after a read of 1010 kept 1010). The first read of the run, 1111 after two writes, also returned 0000, and the mux output of group 0 fell about 46 ns before the falling edge, which points at the bitline of column 0 rather than at the sense timing. That cause has not been found yet.

Both misses are open on the pending list under the access-time row. A fix must let precharge finish within the low phase at ss_cold, which the architecture's Budgets section asks of it for the 2 MHz row (100 ns), for example by making the sense amplifier and the completion path faster so that SAE ends early.

## Both misses traced to the select and completion paths

The wrong first read was the stale column select. SEL[1:0] settled 276 ns after the rising edge and the mux's own select decoding took 300 to 400 ns more, so the mux still passed column 2's falling rail at the falling edge, the output latch agreed with it, and completion ended SAE on the wrong data. The late completions came from a path of seven gates between the last DONE and SAE. The column select is now decoded in the low phase and held as four one-hot lines, and completion ends SAE three gates after the last DONE (see the note on column select and completion). The access bench at ss_cold then read every bit right with an access time of 124.0 ns (`signoff sim` on the schematic).
