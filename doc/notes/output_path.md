# Output path design notes

The read output path runs from the resolved bitline pairs through the column mux, the output latch and the level shifter to the pin Q. The output testbench drives the pairs from buf_4 cells on 25 fF, resolves each pair 30 ns after SAE and loads Q with 10 fF. The figures below are from the schematic.

| corner | mux (ns) | latch D to Q (ns) | shifter (ns) | SAE to Q (ns) | DONE after Q settles (ns) | OE low current (nA) | start-up settle (ns) |
|---|---|---|---|---|---|---|---|
| tt | 5.5 | 4.0 | 3.2 | 43 | 4.6 | 0.05 | 0 |
| ss_cold | 132 | 55.6 | 24.9 | 246 | 64 | 0.04 | 39.6 |
| ff_hot | 1.0 | 1.3 | 1.1 | 34 | 1.3 | 1.21 | 0 |
| sf_cold | 28.3 | 16.6 | 5.9 | 79 | 17 | 0.04 | 5.4 |
| fs_hot | 7.9 | 5.1 | 4.6 | 49 | 5.8 | 0.24 | 0 |

The SAE to Q figure includes the 30 ns that the testbench allows the sense amplifier.

## Shifter output taken from the mirror output

The first shifter drove its output inverter from the mirror input node x. That node is pulled low by its NMOS but rises only through the mirror copy, and the copy dies away as x rises, so x crept up over hundreds of nanoseconds. At tt it sat at 0.77 V of 1.2 V 200 ns after the edge, and at ss_cold at 0.40 V of 1.08 V, which gives a wrong output. The output inverter also conducted 5 uA while x sat at mid-supply. The inverter now takes the mirror output y, which rises with the full copied current and falls through its own NMOS. The input pair is swapped so that OUT still equals IN. Node y settles one subthreshold VSG below VDDH, so the inverter PMOS is kept to a small fraction of the mirror width and its NMOS wins at every corner.

## Column mux misses its ss_cold budget

The architecture gives the mux 70 ns at ss_cold. sg13g2 cells have L = 0.13 um, and at ss, 0.45 V and 0 C that channel carries 0.15 uA/um, about 23 times less than at tt. With 30 ns input edges sg13g2_mux4_1 took 142 to 152 ns on the falling rail and 220 to 230 ns on the rising one. An a22oi and nand2 pair with the select decoded inside the cell takes 117 to 132 ns on the falling rail and about 120 ns on the rising rail, so it is used. Neither meets the budget. Only the falling rail carries data, since both rails start high, so the falling figure is the one that counts.

The a22oi version leaks about 15 nA per mux at ff_hot (sg13g2_mux4_1 pairs leak 12 to 14 nA). Four muxes take about 60 nA of the 65 nA that the architecture gives the decoder and the muxes together. The leakage bench must show whether the standby limit of the specification still holds.

## Output latch misses its ss_cold budget

The latch takes 56 ns from a falling D to a falling Q at ss_cold against a budget of 40 ns. Most of it is the slow D edge out of the stdcell mux. A wider input PMOS and a stronger output NMOS each brought a few nanoseconds and cost leakage. A latch with L = 0.25 um in its output NMOS leaks 1.7 to 2.1 nA at ff_hot. With L = 0.18 um it leaks 1.4 to 1.7 nA but takes 63 ns. Weakening the input NMOS so that the stage trips earlier on a falling D did not help and made the read of a 1 take 145 ns, so it was dropped.

The path of a read of a 1 starts at SAE, because D is already high, and it has slack. Only the read of a 0 waits for the rail. A read of a 0 that follows another 0 makes Q rise at SAE and fall again when D falls, because the latch is transparent to D while the pair is still unresolved. Q may change in that window only, before the access time.

## Completion compares Q, not the latch node

DONE first used the latch's inner node qb for the read of a 0. That node leads Q by one inverter, so DONE could rise before Q settled. The completion gate now uses its own inverter of Q. At ff_hot DONE rises 1.3 ns after Q has settled within 10% of VDD, which is the smallest margin of the five corners.

## Current limit

The rsil resistor sits in the source of the pull-down pair, below the OE footer. A 2.7 kOhm resistor (2.4 kOhm at ff_hot) cuts the peak pull-down current at ff_hot from about 12 uA to about 9 uA, and it slows the shifter at ss_cold by 0.2%. A resistor in the mirror's supply limits far less, because the mirror carries the pull-down current only while it switches.
