# Writes from floating write bitlines in the pattern bench

The write bitlines of a group float between writes, because the write driver's hold PMOS takes its supply through a header that only WREN opens. A write that follows an idle stretch therefore starts with WBL and WBLB both a little above ground, and the hold lifts the undriven one during the write itself (architecture, section Operation, Standby). The pattern bench of the drawn column times every write that flips a cell, so that you can see this start act under mismatch.

## What the bench measures

The bench starts from an operating point with WREN low, which puts both bitlines at the level that they settle to in standby. Its first write (row 0, a 0 over a 1, in cycle 1, cycles counted from 0) therefore starts from floating bitlines after an idle stretch, with no cycle added to the sequence. Every later write starts from the level that the previous write left, because at the falling edge the zero and one nodes clear, both hold PMOS turn on and the two bitlines share their charge through the floating hold node. At the cold corners they stay there for microseconds, so no later write in a 22-cycle run starts from the standby level.

A write is done once the cell's rising storage node is above half of VDD and its falling node below. Q and QB cross well before that, while the rising node is still held low through its write stack by the undriven bitline, so the crossing alone does not show the lift of that bitline. The bench prints:

| figure | meaning |
|---|---|
| write_ns | WWL rising through half VDD to the write being done, slowest over the eight writes that flip a cell |
| write_margin_ns | write done to WWL falling through half VDD, smallest over the same writes |
| failed_writes | writes that could not be timed: no WWL pulse, a cell that already held the new data, or a pair that was not done for good by the next rising edge |

A write that cannot be timed sets write_ns to 1000 ns and write_margin_ns to -1000 ns, and both figures take these values as well when the write list is missing or the loop does not reach every write. The row floating_bitline_write in the column's configuration holds write_margin_ns to at least 0 ns at sf_cold over 5 mismatch samples, because a write must be complete before WWL and WCS fall at the falling edge (architecture, section Operation, Write). For each write the log also gives the bitline levels at the rising edge and the time from the rising edge to the undriven bitline crossing half of VDD.

The bench now also loads WBL and WBLB with the three other columns of the group: their extracted bitline wiring (3 columns of 13.6 fF) and the drains of their 48 row devices (0.31 fF each, the drain charge from 0 V to VDD at ff_hot). Without them the bench lifted 16 cells' worth of bitline instead of the group's 64.

## Results

Runs of `signoff sim signoff/column.toml pattern --corner C --out build/pattern_C -j 1 --samples 0` at each corner, and `signoff sim signoff/column.toml pattern --corner sf_cold --out build/pattern_sf_cold_samples -j 2` for the samples, on the working tree at commit f910402 with the bench changes of this note. Every run read no wrong bit, disturbed no cell and timed all eight writes.

| corner | WBL, WBLB before the first write (mV) | undriven bitline at half VDD, first write (ns after the edge) | first write (ns) | write_ns | write_margin_ns |
|---|---|---|---|---|---|
| tt | 23.2, 23.2 | 32.8 | 12.9 | 13.2 | 483.9 |
| ss_cold | 22.8, 22.8 | 269.3 | 147.5 | 148.7 | 268.2 |
| ff_hot | 27.2, 27.2 | 10.7 | 4.8 | 4.8 | 494.3 |
| sf_cold | 55.8, 55.8 | 54.3 | 33.6 | 39.7 | 468.5 |
| fs_hot | 24.2, 24.2 | 53.0 | 22.2 | 22.2 | 468.6 |

The later writes start from 0.13 to 0.38 V on the bitlines. At ff_hot and fs_hot the write from the standby level is the slowest of the run. At ss_cold WWL reaches half of VDD about 225 ns after the rising edge in this bench, and every write is done about 147 ns later, after the undriven bitline has crossed half of VDD. That crossing comes 269 ns after the rising edge in this bench, later than the 168 to 189 ns that the architecture gives for the whole macro at ss_cold. The cause was not looked into (the bench's WREN comes from an sg13g2 buffer, and its bitline load is an estimate).

Mismatch samples at sf_cold:

| sample | WBL, WBLB before the first write (mV) | first write (ns) | write_ns | write_margin_ns |
|---|---|---|---|---|
| 1 | 68.1, 63.6 | 37.9 | 47.8 | 463.9 |
| 2 | 49.4, 40.3 | 34.5 | 34.7 | 465.9 |
| 3 | 41.9, 54.1 | 43.0 | 43.0 | 470.8 |
| 4 | 97.1, 102.9 | 42.2 | 44.6 | 469.3 |
| 5 | 62.9, 56.1 | 30.2 | 44.8 | 465.9 |

The slowest write is the write of 0 on row 9 in cycle 11 in samples 1, 4 and 5, the first write in sample 3, and the write of 1 on row 0 in cycle 9 in sample 2. The sample spread of write_margin_ns is 463.9 to 470.8 ns, so the row measures mismatch rather than a count that is zero in every sample.

## Cost and limits

Each mismatch-free run took 42 to 58 s of CPU, and the six runs at sf_cold with the samples 288 s, so the row adds about 4 CPU-minutes to a CI run. The sequence is unchanged at 22 cycles.

The bench loads the write bitlines with the other columns' capacitance only, not their leakage, so its standby level is set by the 16 cells of the drawn column and the write driver. Only one write starts from the standby level, and it writes a 0. A write of 1 from that level would need a second idle stretch of many microseconds at the cold corners. The write at 2 MHz was not run.
