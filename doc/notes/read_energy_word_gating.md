# Read energy with the drawn column

## Failure

With the drawn column in the macro, the energy bench gave 0.616 pJ per read at tt against the limit of 0.5 pJ (CI run at commit 45994d3), up from 0.427 pJ with the schematic column. Per read the array drew 680 fC and the control 408 fC. Every read pulled all 16 VGND nets low and fired all 16 sense amplifiers, so in each of the 16 columns one bitline fell fully and was precharged again, although the mux passes only the four columns of the selected word. The drawn column carries 27 fF of wiring on VGND (7.4 fF of it to each bitline) and 24 to 25 fF on each bitline, against the 6 fF estimated for VGND before it was drawn.

## Cause

The VGND legs and the sense footers of all 16 columns took the same RDEN and SAE, so three quarters of the bitline and VGND charge went to columns whose data nobody reads.

## Fix

Each column now has its own VGND net (its one leg drove a quarter of a group net before, so the pull-down per column is unchanged), and the leg and the sense footer take enables of the column's word position:

- VEN<w> = COL<w> and RDEN, from a word-line driver (`xven0` to `xven3`). It rises with the read word line, from the same kind of driver, and falls at the falling edge like every other line, before the input latches reopen.
- SAEW<w> = saen nor comp nor SELB<w>, in the control. It is the SAE pulse gated by the held select, which has settled long before the falling edge, so SAEW rises and falls with SAE. Its pull-down on comp is sized for a quarter of the old SAE load at the old current, so the footers are off before SAE lets precharge start. SAE itself now opens only the four output latches.

The twelve other columns keep VGND at VDD and both bitlines at VDD: their read stacks see no voltage, their keepers are off, and their sense footers stay off. Each word position's two lines run on their own tracks across all 16 columns; the 12 columns a line only crosses are estimated at 14 fF a line in the array's wire loads.

The energy and leakage benches now hold one copy of the macro, the one with a supply for each block kind, and sum the blocks for the total. Feeding the block supplies through zero-volt meters off one source made a 0.3 us leakage run from .ic take more than six minutes of analysis against 16 s with one source for each block, so each block has its own source.

## Result

`signoff sim signoff/kunzite.toml energy --corner tt` on the new circuit: 0.350 pJ per read (the largest of four reads, 674 to 701 fC each), with the control at 374 to 401 fC and the array at 161 to 166 fC. `signoff sim signoff/kunzite.toml leakage --corner ff_hot`: 263.6 nA, against 261.3 nA before (the four more line drivers and the sense-enable gates). The access bench read every bit right at tt (access 19.2 ns, select margin 510 ns, recovery 456 ns), at ss_cold (access 141.1 ns, select margin 573.9 ns, recovery 173.1 ns, and 0 wrong bits in both mismatch samples) and at sf_cold (access 49.6 ns, 0 wrong bits in both samples), each from `signoff sim signoff/kunzite.toml access --corner C`. A whole array run at ss_cold with a 20 ns maximum step wrote and read every bit right and disturbed no cell. The other corners of the array bench are left to the CI run.
