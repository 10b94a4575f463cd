# Pin setup and hold at ss_cold and the input latches

## A read that became a write

The access sequence with every pin launched 200 ns before the rising edge (`signoff sim signoff/kunzite.toml access --corner ss_cold --samples 0 --at launch=300n`, in the working tree on 2026-12-23) read word 0 as 0000 against 1111 in both of its reads, 8 wrong bits. The address and word lines were not the cause. WREN rose 206 ns after the rising edge of the write to word 1, and it rose again 53 ns after the rising edge of the read of word 0 that followed. WE had fallen 200 ns before that edge, but the WE latch still held the write. The read cycle therefore wrote the data pins, still 0000, into word 0.

EN and WE passed a minimum pin inverter and a minimum latch, while their outputs drive about 30 fF of gates in the phase NANDs (enl feeds both 2 um and 1.5 um stacks, welb the read NAND). A minimum NMOS at L = 0.13 um carries about 37 nA at ss_cold, so these nodes needed about 400 ns, which the 10 ns launch after the falling edge had always hidden.

## Fix

The EN and WE pin inverters take the 0.5 um PMOS of the address inverters, their latches take the address latches' pass devices, and the latch output inverter is widened to a 0.4 um NMOS at L = 0.25 um and a 1 um PMOS. The pass devices are on in standby with no voltage across them, and the pin inverter PMOS is off only with the pin at VDDH, far below threshold. The wider devices are on in standby or add little off current. The same run then read without a wrong bit (access 141.6 ns, SAE margin 70.0 ns, select margin 470.8 ns).

## Decode against the rising edge

In that run a row that falls settled 89 ns after its address pin, and a row that rises 213 to 246 ns after it. With 200 ns of setup a rising row can therefore arrive up to 14 ns after RDEN, which only delays its word line, because the word-line driver is an AND of ROW and RDEN or WREN and the old row has long fallen. RWL0 crossed half of VDD 130 ns after the rising edge, against 104 ns with the 10 ns launch. A row that must fall, the one that could take a wrong write, has about 110 ns to spare before WREN rises.

## Hold at ss_cold

The same sequence with every pin changed 200 ns after the rising edge read clean at ff_hot, but at ss_cold it read word 63 as 1010, the data of the write to word 62 before it. The input latches closed 270 ns after the rising edge there, so the next address passed the still open latch, COL3 rose and WCS3 fired inside the write. The devices that close the latches (the NMOS of the NOR3 that opens them, the PMOS of the first enable inverter and the NMOS of the second) were minimum devices at L = 0.13 um, kept small because they are off in standby. They now take L = 0.25 um (and the PMOS 1 um), whose current at ss_cold is several times larger for under three times the off current. The latches now close 56 ns after the rising edge at ss_cold, and the sequence reads without a wrong bit with 200 ns of hold there and at ff_hot. Standby at ff_hot with the clock stopped low rose from 205.1 nA to 208.7 nA with these devices (control block 31.7 nA), and with the clock stopped high it stayed at 220.3 nA (`signoff sim signoff/kunzite.toml leakage --corner ff_hot --samples 0`, working tree, 2026-12-23).

## Time step

With these netlists, access runs at ss_cold with a 10 ns maximum step stopped with 'Timestep too small' at 3.18 us, naming `xdut.xctl.clkb`, in the completion of the first read after a write. Copies of the deck with a 5 ns step, or with trtol 20, ran through that instant. The access bench takes the 5 ns step, since trtol 20 had stopped the run at tt and 0.40 V before. In the CI run of these netlists the array bench, with trtol 20, stopped the same way at tt, 2.53 us into the run, as the input latches closed in a write, and its other four corners ran through. Copies of that deck to 5 us stopped at the same instant with trtol 15, with itl4 100, and with trtol 20 and a 5 ns step, and ran through with the default trtol (215 s of analysis) or with the default trtol and a 5 ns step (257 s). The array bench takes the default trtol.

## Rows

The rows pin_setup (ss_cold, pins 200 ns before the rising edge) and pin_hold (ss_cold and ff_hot, pins changed 200 ns after it) run the access sequence, in which every write sits between cycles whose address differs from its own in one bit, and every word that a late or early address could write is read back afterwards.
