# Output path design notes

The read output path runs from the resolved bitline pairs through the column mux, the output latch and the level shifter to the pin Q. The output testbench drives the pairs from buf_4 cells on 25 fF, resolves each pair 30 ns after SAE and loads Q with 10 fF. The figures below are from the schematic of the first cut, with the mux's own select decoding and the first output latch. The mux and the latch's completion path have changed since (see the note on column select and completion), and the output bench now gives DONE after the latch has settled by 27.1 ns at ss_cold, 8.2 ns at sf_cold, 3.3 ns at fs_hot, 3.1 ns at tt and 1.0 ns at ff_hot (`signoff sim` of the output bench on the schematic).

| corner | mux (ns) | latch rail to Q (ns) | shifter (ns) | SAE to Q (ns) | DONE after Q settles (ns) | OE low current (nA) | start-up settle (ns) |
|---|---|---|---|---|---|---|---|
| tt | 3.7 | 2.9 | 2.8 | 40 | 4.8 | 0.05 | 0 |
| ss_cold | 86.9 | 32.3 | 16.3 | 168 | 61 | 0.04 | 38.0 |
| ff_hot | 0.75 | 1.0 | 1.1 | 33 | 1.1 | 0.94 | 0 |
| sf_cold | 17.9 | 10.0 | 7.5 | 63 | 16 | 0.04 | 4.8 |
| fs_hot | 5.5 | 4.3 | 3.7 | 44 | 5.4 | 0.17 | 0 |

The SAE to Q figure includes the 30 ns that the testbench allows the sense amplifier. At ss_cold about 35 ns pass from SAE to the falling input, so the mux, latch and shifter take about 133 ns together.

Standby current from VDD at ff_hot, per instance, with every input pair high, SAE and OE low:

| block | select 00 (nA) | select 01, 10, 11 (nA) |
|---|---|---|
| column_mux | 13.8 | 16.8, 16.9, 17.4 |

| block | Q low (nA) | Q high (nA) |
|---|---|---|
| output_latch | 1.67 | 2.91 |
| level_shifter (VDD only) | 0.20 | 0.17 |

The leakage testbench of the macro holds select 00 and Q low.

## Latch set and reset by the falling rail

Both rails are high when SAE rises, and exactly one falls. The latch is therefore a set-reset latch: a falling D pulls qb up through a PMOS pair enabled by saeb, and a falling DB pulls Q up through a second pair. Each keeper's pull-down runs through an NMOS gated by the rail that must cut it, so no input fights a keeper. Q holds its old value until a rail falls, and a read of 0 after a 0 leaves Q low (the testbench reports the peak as `repeat_zero_q_mv`). The read of 1 is timed from the falling DB, since SAE no longer moves Q.

## Completion compares nodes that trail Q

DONE first used the latch's inner node qb for the read of a 0. That node leads Q by one inverter, so DONE could rise before Q settled. The read of a 0 now uses an inverter of Q. In the set-reset latch, Q itself gated the read of a 1, and at ff_hot DONE rose 0.04 ns before Q was within 10% of VDD, because Q crosses the NMOS threshold long before its last 10%. A minimum DONE driver moved it by 0.02 ns only. The read of a 1 now uses an inverter of qb, which falls after Q, so DONE also proves that the latch has settled before SAE falls and DB recovers. At ff_hot DONE rises 1.1 ns after Q has settled, which is the smallest margin of the five corners.

## Shifter output taken from the mirror output

The first shifter drove its output inverter from the mirror input node x. That node is pulled low by its NMOS but rises only through the mirror copy, and the copy dies away as x rises, so x crept up over hundreds of nanoseconds. At tt it sat at 0.77 V of 1.2 V 200 ns after the edge, and at ss_cold at 0.40 V of 1.08 V, which gives a wrong output. The output inverter also conducted 5 uA while x sat at mid-supply. The inverter now takes the mirror output y, which rises with the full copied current and falls through its own NMOS. The input pair is swapped so that OUT still equals IN. Node y settles one subthreshold VSG below VDDH, so the inverter PMOS is kept to a small fraction of the mirror width and its NMOS wins at every corner.

## Column mux misses its ss_cold budget

The architecture gives the mux 70 ns at ss_cold. sg13g2 cells have L = 0.13 um, and at ss, 0.45 V and 0 C that channel carries 0.25 uA/um (NMOS) and 0.17 uA/um (PMOS), and its threshold is above 0.45 V. Each stage therefore switches only once its input is close to the rail, and the edge tails add up. With 30 ns input edges sg13g2_mux4_1 took 142 to 152 ns on the falling rail, and an a22oi and nand2 pair with the select decoded inside the cell took 117 to 132 ns. Only the falling rail carries data, since both rails start high, so the falling figure is the one that counts.

A nor2 per input (the select on pin A, the input on pin B next to the output) and a nor4 per rail take 85 to 87 ns. A falling input meets one series PMOS pair and then a single NMOS, where the a22oi and nand2 pair had two stacks. The nor2 and nor4 mux leaks the same as the a22oi version at select 00 (13.8 nA at ff_hot).

Other versions did not pay:

- An a21oi per input with both A pins on the select doubles the upper PMOS and takes 76 ns, but it leaks 1.6 nA more per mux, 6.3 nA for the four.
- sg13g2_nor4_2 in place of nor4_1 loads the first stage twice as much and took 93 ns.
- Decoding with two inverters and four or2 cells leaks 17 to 19 nA per mux against 14 to 17 nA for the or2, nand2b and nand2 set.

Note that the or2, nand2b and nand2 decoder leaks 3 nA more per mux at selects 01 and 10 than at 00, because a low nand2b output leaves two PMOS off in parallel.

## Output latch misses its ss_cold budget

The latch takes 31 to 33 ns from the falling rail to Q at ss_cold, against a budget of 40 ns. The input PMOS has a threshold of 0.44 V at L = 0.35 um, so it conducts only once D is within about 0.1 V of ground, and most of the delay is the tail of D out of the nor4. Widening the input PMOS pairs from 0.8 to 1.2 um loaded D and made the path 3 ns slower. The reset pull-down of Q uses L = 0.35 um (3.5 uA/um at ss), which gives 3 ns over L = 0.25 um and costs 0.4 nA at ff_hot only while Q is high.

## Shifter input inverter trip point

The input inverter had a 0.15 um NMOS at L = 0.18 um against a 0.3 um PMOS at L = 0.35 um. At ss_cold that NMOS (1 uA/um) beat the PMOS until IN was within 40 mV of ground, so inb started to rise 7 ns after IN had crossed half of VDD. The NMOS is now at L = 0.13 um (0.25 uA/um at ss) and the PMOS 0.6 um wide, which also cuts the inverter's leakage at ff_hot from 0.44 to 0.20 nA. A wider pull-down pair did not help, because at ss_cold the mirror PMOS see a source-gate voltage of only about 0.5 V and set the current into y. Doubling the mirror widths to 0.6 um took the shifter from 25 to 17 ns at ss_cold.

## Current limit

The rsil resistor sits in the source of the pull-down pair, below the OE footer. A 2.7 kOhm resistor (2.4 kOhm at ff_hot) cuts the peak pull-down current at ff_hot from about 12 uA to about 9 uA, and it slows the shifter at ss_cold by 0.2%. A resistor in the mirror's supply limits far less, because the mirror carries the pull-down current only while it switches.
