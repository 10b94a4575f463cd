# Write path under mismatch at ss_cold

## What failed

The access bench was run at ss_cold with the two mismatch samples of the access_mismatch row (a `signoff sim` run on the schematic, seeds 1 and 2, with the access bench as its only bench). Sample 2 read every bit right. Sample 1 read word 1 as 0011 where 0101 had been written, so 2 bits were wrong, and the row missed. The mismatch-free run at ss_cold read every bit right (access time 187.2 ns).

Both wrong bits were written wrong, not read wrong. A copy of the sample 1 deck, with the write nets and the storage nodes of word 1 saved and the run stopped at 3.6 us, showed the following in the write of address 1 (rising edge at 1.5 us, WREN up at 1.55 us):

| net | expected | seen |
|---|---|---|
| DL2 | rises for D2 = 1, launched at 1.01 us | stays at 0 V through the whole write |
| DL0 | rises for D0 = 1 | rises at 1.427 us, 73 ns before the latches close |
| WBL1 | falls to write a 0 into column 5 | falls only at 2.0 us, 450 ns after WREN and 57 ns before WWL0 falls, too late to flip the cell |
| WBL2, WBL3 | fall to write a 0 | fall 158 and 204 ns after WREN |

Column 9 was therefore written with 0 (the stale DL2), and column 5 kept its old 1.

## Cause

Both paths were chains of minimum devices at L = 0.13 um, which carry about 37 nA at ss_cold. The threshold sigma of a minimum NMOS (0.15 um by 0.13 um) is 28 mV, and below threshold every 30 mV of shift changes its current by a factor of about 2.7, so a 3-sigma device is slower by a factor of about 15. On the data side that was the D pin inverter, the data latch pass devices and the DL inverter, whereas the address latches and the AL inverters had already been widened for the same reason (see the note on the address path at ss_cold). In the write driver it was the wrenb inverter and the PMOS stacks that lift the zero and one nodes, which must then turn the hold PMOS off. The zero stack also takes DL on its gate, so a DL that creeps toward the rail delays WBL as well. In sample 1, DL0 took 417 ns of the 490 ns between the data launch and the rising edge, and the write drivers of groups 2 and 3 took 158 and 204 ns from WREN, so little was left for a slower sample.

## Fix

Every device on both paths was resized for current and matching at ss_cold. A device that is on in standby, or that sees no voltage there, was widened or lengthened freely. An NMOS that is off in standby took L = 0.25 um, which in the gm/ID tables gives 1.76 uA/um at ss against 1.8 nA/um off at ff, within a few percent of the best ratio of any length, at a width that keeps its leakage under about 0.5 nA.

| instance | device | before (W/L, um) | now (W/L, um) | state in standby |
|---|---|---|---|---|
| xind0 to xind3 (D pin inverters) | PMOS | 0.15/0.35 | 0.5/0.35 | off only with the pin at VDDH, then far below threshold |
| | NMOS | 0.15/0.13 | unchanged | driven from VDDH when on |
| xld0 to xld3 (data latches) | pass NMOS | 0.15/0.13 | 0.3/0.25 | on, no voltage across it |
| | pass PMOS | 0.15/0.35 | 0.5/0.35 | on, no voltage across it |
| xod0 to xod3 (DL inverters) | NMOS | 0.3/0.13 | 0.2/0.25 | off while DL is high |
| | PMOS | 0.3/0.35 | 0.6/0.35 | off while DL is low |
| write_driver XMP1 (db) | PMOS | 0.15/0.35 | 0.3/0.35 | off while D is high |
| write_driver XMN1 (db) | NMOS | 0.15/0.13 | 0.15/0.25 | off while D is low |
| write_driver XMP2 (wrenb) | PMOS | 0.15/0.35 | 0.3/0.35 | on |
| write_driver XMN2 (wrenb) | NMOS | 0.15/0.13 | 0.2/0.25 | off |
| write_driver XMP3 to XMP6 (zero and one stacks) | PMOS | 0.3/0.35 | 0.6/0.35 | one device of each stack off |
| write_driver XMN4, XMN6 (clear zero and one) | NMOS | 0.15/0.13 | 0.15/0.18 | on, no voltage across it |

The threshold sigma of the data latch pass NMOS falls from 28 mV to 14 mV, and that of XMN2 to 17 mV, while the nominal current of each rises by a factor of ten or more. XMN4 and XMN6 hold zero and one low against the PMOS stacks as a write starts, so they stay narrow, and L = 0.18 um clears zero and one faster at the end of the write. The pull-down stacks XMN7 to XMN10 and the hold PMOS XMP7 and XMP8 are unchanged, so the write margin and the drop at the cell's trip current stay as they were. The ports are unchanged.

## Results

All figures below are from `signoff sim` runs in which every block is a schematic except the column, which is the drawn column's extracted netlist, unless a copy of a deck is named.

A copy of the sample 1 deck of the access bench at ss_cold, run to 3.1 us with the write nets and the storage nodes of words 1 and 62 saved, shows both writes complete well inside the high phase. The data is launched 10 ns after the falling edge (at 1.01 us and 2.01 us), and WREN rises 50 ns after the rising edge.

| step at ss_cold, sample 1 | write of word 1 | write of word 62 |
|---|---|---|
| DL settled (10% or 90% of VDD) after the data launch | 82 to 95 ns | 101 to 114 ns |
| wrenb at half of VDD after WREN | 18 to 28 ns | 17 to 27 ns |
| zero or one at half of VDD after WREN | 29 to 44 ns | 30 to 43 ns |
| WBL or WBLB at half of VDD after WREN | 82 to 116 ns | 79 to 88 ns |
| cell flipped after WREN | 168 and 182 ns | 168 and 180 ns |

Before the change DL0 took 417 ns in the same sample, DL2 never rose, and WBL1 fell 450 ns after WREN. Word 1 now stores 0101 and word 62 stores 1010, and the read of word 1 returns 0101. Of the time from WREN to WBL, the control stages now take at most 44 ns, and the rest is the pull-down stack and the hold PMOS against the bitline of the drawn column.

Access bench, one run a corner, mismatch-free and with the two samples of the access_mismatch row:

| run | access_ns | errors |
|---|---|---|
| ss_cold, mismatch-free | 308.1 | 0 |
| ss_cold, sample 1 | 998.5 | 2 |
| ss_cold, sample 2 | 351.4 | 0 |
| sf_cold, mismatch-free | no value, the run stopped | |
| sf_cold, sample 1 | 56.5 | 0 |
| sf_cold, sample 2 | 56.1 | 0 |
| ff_hot, mismatch-free (the bench's deck, run again with ngspice alone) | 6.6 | 0 |

The 2 errors of sample 1 at ss_cold are no longer write errors. In the read of word 1, SAE rose 85 ns after the falling edge and was ended only by the next rising edge, 26 ns after it, so precharge was still off when the read of word 62 began, and that read returned 0000. The recovery_ns of the mismatch-free run at ss_cold is 32.8 ns, and sample 2 gives -50.8 ns, so the read's low phase has no margin left with the drawn column at ss_cold. Its access_ns of 308.1 ns also misses the 240 ns limit. Both come from the read path, which passes through none of the devices resized here.

The mismatch-free run at sf_cold stopped at 250 ns with "Timestep too small" at node `xdut.xctl.clkb`, while the clock is still low and nothing switches. A copy of the same deck with the data path and the write driver at their old sizes ran past 400 ns, so the new sizes move the simulator onto this point. The cause is not known yet, and the run must be repeated once it is.

Other benches with the new sizes:

| run | result |
|---|---|
| leakage, ff_hot | 261.3 nA in total against the 300 nA limit, control 26.6 nA, write_driver 73.4 nA |
| pattern of the drawn column, ss_cold | 0 errors (read 0, disturbed 0) |
| pattern of the drawn column, sf_cold | 0 errors (read 0, disturbed 0) |
| write, sf_cold at 0.45 V, 50 samples | write margin 55.6 mV as mean minus three sigma (at least 40), 97.3 mV mismatch-free, sigma 12 mV |
| control, ss_cold | select_settle_ns 80.9, done_to_sae_ns 33.4, sae_to_precharge_ns 49.7, one SAE pulse a read |

The last leakage run before the change gave 241.5 nA in total, control 22.3 nA and write_driver 66.7 nA. The array line rose from 63.7 nA to 72.6 nA in the same interval, which the resizing cannot cause, so part of the rise comes from the drawn column rather than from the data path and the write driver. The write bench holds only the bitcell and drives WBL itself, so its margin does not depend on these sizes.
