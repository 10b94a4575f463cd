# Column select and completion at the cold corners

The read now decodes the column in the low phase and holds it as four one-hot lines, and completion ends SAE three gates after the last DONE. With both changes the access bench reads every bit correctly at ss_cold, and precharge finishes well inside the low phase. The figures below are from `signoff sim` runs on the schematic unless a copy of a deck is named.

## Held selects

The decoder already forms COL0 to COL3 from the input latches in the low phase, so COL is settled before the rising edge. Four hold latches in control (`xhs0` to `xhs3`, storage nets `hs0` to `hs3`) take COL while CLK is high, and each drives one active-low line SELB<w> into the eight nor2 select pins of its word in the four muxes. The mux has no select decoding of its own any more.

| step | gate |
|---|---|
| CLK rises | pin inverter, clkb falls within a few nanoseconds |
| hold latch opens | PMOS pass gate on clkb, NMOS pass gate on clki |
| hs<w> follows COL<w> | |
| SELB<w> = hs<w> nand rdsel | NAND2, rdsel being the held read flag |
| mux nor2 select pins | |

The latches take clkb as their low-going enable rather than an inverter of clki, because the pin inverter's NMOS is driven from VDDH and pulls clkb down within a few nanoseconds of the rising edge. Every SELB is gated by the held read flag, so in standby and during writes all four lines are high. That leaves every mux nor2 with both PMOS off, and the two PMOS of each SELB gate see no voltage, so they are widened at no leakage cost. Only the NMOS stack of each SELB gate leaks, and it is off as a whole except on the word of the standby address.

## Completion

| step | gate |
|---|---|
| the last DONE rises | |
| alldoneb falls | NAND4, L = 0.35 um, a stack that is off as a whole in standby |
| comp rises | NAND2 of the completion latch (comp = alldoneb nand compb) |
| SAE falls | NOR2, SAE = saen nor comp, with saen = clkb nand rdsel |
| rdrun falls | NOR2, rdrun = rdhb nor comp (read still running) |
| pren rises | NOR3 of RDEN, rdrun and SAE, PMOS at L = 0.18 um |
| PRE_B falls | inverter |

The second gate of the latch is compb = comp nand saenb. The latch is therefore cleared when saen rises at the next rising edge, one gate after saen has already forced SAE low, so SAE cannot glitch when comp falls, and SAE fires once per read. A completion that comes late still ends at the rising edge through saen, and the clear then wins over the set, so the latch is never left between states. Precharge stays off until SAE itself has fallen, and rdrun holds it off across the falling edge, where RDEN may fall before SAE rises.

The control testbench, which reports DONE through buffers from SAE and decodes the column with the real decoder, gives at each corner:

| figure | ss_cold | sf_cold | fs_hot | tt | ff_hot |
|---|---|---|---|---|---|
| select_settle_ns (slowest SELB to 10% or 90% of VDD after the rising edge) | 80.7 | 29.6 | 13.5 | 11.1 | 4.5 |
| done_to_sae_ns (DONE3 to SAE low) | 30.8 | 10.8 | 5.8 | 4.6 | 2.0 |
| sae_to_precharge_ns (SAE low to PRE_B low) | 34.5 | 8.1 | 6.4 | 4.0 | 1.3 |
| sae_pulses_min, sae_pulses_max | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |

## Failures met

### The first read after a write selected nothing until the falling edge

In a copy of the access deck at ss_cold with the selects and completion nodes saved, the first read after two writes pulled SELB0 low only 500 ns after the rising edge, and its mux outputs followed the rails 69 ns after the falling edge. The control testbench at ss_cold showed the same, 481 ns from the rising edge to SELB1 at 10% of VDD. The read-flag hold latch had minimum pass devices, and its storage node with the new rdsel buffer and rdrun gate holds about 8 fF. When the latch opened, that charge lifted rflagb to 0.2 V, and the minimum NAND behind it took about 200 ns to pull both back down. The flag NAND now has NMOS at W = 0.3 um and L = 0.25 um (0.8 nA off at ff_hot through the EN device) and the latch has the wider pass devices of the column latches. The control testbench at ss_cold then gave 84 ns, and 81 ns once the select NMOS and the PMOS pass devices of the column latches were widened.

### DONE came 200 ns after SAE

At ss_cold the selected rail falls about 286 ns after the rising edge, and the mux output follows about 55 ns before the falling edge, so the output latch sees its data before SAE. Its delay then starts at SAE, and in the first copy of the access deck with the new completion DONE rose 235 to 266 ns after the falling edge, later than the 230 ns that the architecture's low-phase budget allows. A copy of the output deck at ss_cold with SAE moved 220 ns later than the data showed where the time went: 48 ns in the enable inverter (NMOS of W = 0.15 um at L = 0.13 um), then 20 to 35 ns in each of the set pair, the keeper, the qbn inverter, the completion stack and the DONE inverter. The enable NMOS is now 0.3 um at L = 0.18 um, the qn and qbn PMOS are 0.3 um, the completion stack uses L = 0.25 um, and the DONE PMOS is 0.6 um wide. SAE to DONE fell to 98 ns (read of 1) and 66 ns (read of 0) in the same copy. In the output testbench DONE still rises after the latch has settled at every corner, by 27.1 ns at ss_cold, 8.2 ns at sf_cold, 3.3 ns at fs_hot, 3.1 ns at tt and 1.0 ns at ff_hot, which remains the smallest margin.

## Results

Access bench, one run a corner (fs_hot and sf_cold run with `--at vdd=0.45`, which is their corner supply). Times from the waves are from the first read to the last of the five.

| figure | ss_cold | sf_cold | fs_hot | tt | ff_hot |
|---|---|---|---|---|---|
| access_ns | 124.0 | 37.3 | 23.6 | 16.9 | 6.0 |
| errors | 0 | 0 | 0 | 0 | 0 |
| sae_pulses_min, sae_pulses_max | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| sae_margin_ns | 310.9 | 87.0 | 51.4 | 36.8 | 13.1 |
| select_margin_ns | 550.9 | 515.1 | 511.2 | 507.3 | 502.7 |
| recovery_ns | 245.7 | 424.3 | 452.6 | 466.7 | 488.3 |
| selected rail at half of VDD after the rising edge (ns) | 286 to 292 | 105 to 108 | 36 | 28 | 11 |
| SAE rise after the falling edge (ns) | 52 | 16 | 13 | 9 | 4 |
| SAE fall after the falling edge (ns) | 162 to 196 | 54 to 62 | 33 to 36 | 24 to 27 | 10 |

A copy of the ss_cold deck with the selects, DONE and PRE_B saved gave the same figures and these steps:

| step at ss_cold | ns |
|---|---|
| selected SELB at 10% of VDD after the rising edge | 89 to 93 |
| deselected SELB at 90% of VDD after the rising edge | 64 to 85 |
| last DONE after the falling edge | 137 to 170 |
| SAE fall after the last DONE | 25 to 26 |
| PRE_B fall after SAE fall | 34 |

The completion path takes 26 ns against the 60 ns of the architecture's low-phase budget, and PRE_B takes 34 ns against 20. DONE of the last group arrives at 170 ns against 230, so the low phase closes with 246 ns to spare before the next rising edge, where the budget keeps 155.

At tt and 0.40 V (the low_supply stretch row) the bench reads every bit correctly, with access_ns = 63.1 and recovery_ns = 375.2.

With tclk = 500n at ss_cold (the fast_clock stretch row) the bench reads 12 of 20 bits wrong, as the architecture expects for this sequence. In the first read the selected rail crosses half of VDD 376 ns after the rising edge, after the 250 ns falling edge, and SAE is still high at the next rising edge. RDEN then holds precharge off, and the next two reads return the old word 1111 (recovery_ns = -469.3, access_ns = 498.6 as the lower bound of a bit that never settles).

Standby leakage at ff_hot (leakage bench) is 241.5 nA against the 300 nA limit.

| block | CI run at commit f809ca8 (nA) | now (nA) |
|---|---|---|
| column_mux | 55.3 | 33.3 |
| control | 20.2 | 22.3 |
| output_latch | 10.5 | 14.1 |
| decoder | 30.0 | 30.0 |
| wordline_driver | 7.7 | 7.7 |
| column_select_driver | 2.9 | 2.9 |

The muxes lose their select decoding and, with every SELB high in standby, the leakage of the selected word's nor2 gates. The output latches gain from the wider enable NMOS and DONE devices, and part of the difference may come from the leakage stimulus, which now starts output latch 0 in the other state, so that line is not a clean comparison.
