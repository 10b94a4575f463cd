# Phase lines and VGND with the drawn column

## What failed

With the extracted column in place of the schematic one, the access bench at ss_cold read every bit right but took 379.0 ns from the falling edge to Q, against 124.0 ns on the schematic, and recovery_ns fell to -45.1 ns, so the next read started before its bitlines were back (`signoff sim` of the access bench at ss_cold, drawn column at 7 um pitch, the wire estimates of the first cut still in the array).

A copy of that deck with the phase nets saved gave, in the first read, from the rising edge:

| net | half of VDD (ns) |
|---|---|
| RDEN | 63 |
| RWL0 | 174 |
| VGND of group 0 | 184 (10% of VDD at 304) |
| PRE_B | 214 |
| selected rail | 474 |

and from the falling edge: SAE up at 93 ns, the mux output at 346 ns, Q at 381 ns, the last DONE at 436 ns and PRE_B down at 497 ns.

## Cause

The drawn column carries the phase lines and VGND through every column, so their wiring is far above the first estimate. Per column the extraction gives 4.3 fF on RDEN, 3.5 fF on SAE, 3.6 fF on PRE_B and 27.3 fF on VGND, against 11 fF for each whole phase line and 6 fF for each VGND run in the estimate. The RDEN inverter, which also feeds the selected word line through the line PMOS, and the PRE_B and SAE drivers were sized for about a fifth of that load. Precharge therefore stayed on for the first 250 ns of the read and fought the read stacks, and VGND came down only after 300 ns through its 1 um leg at L = 0.13 um, which carries 0.25 uA/um at ss_cold. The rail then crossed half of VDD only 26 ns before the falling edge, and the sense amplifier, the mux and the output latch each waited on slow edges.

## Fix

| device | before | now | cost at ff_hot |
|---|---|---|---|
| RDEN inverter PMOS | 4 um | 10 um | 1.4 nA |
| RDEN NAND3 NMOS stack | 1 um | 2 um | off as a whole in standby |
| PRE_B inverter PMOS | 2 um | 6 um | 0.9 nA |
| PRE_B NOR3 NMOS | 0.3 um | 0.6 um | 1.2 nA |
| SAE NOR2 PMOS pair | 2 um | 4 um | 0.5 nA |
| VGND leg NMOS | 1 / 0.13 um | 0.4 / 0.25 um | 0.4 nA a leg, 7 nA in all |

The VGND leg moved to L = 0.25 um, where the gm/ID tables give 2.35 uA/um at ss and 0.45 V against 2.6 nA/um off at ff_hot, the best ratio of read current to standby leakage over the lengths that fit the leg. The redrawn column passes DRC and LVS at 457.7 um2.

The access bench at ss_cold then gave an access time of 140.5 ns, recovery_ns of 191.8 ns and select_margin_ns of 562.2 ns, with no read error and one SAE pulse per read (`signoff sim signoff/kunzite.toml access --corner ss_cold --at vdd=0.45 --samples 0`, drawn column, the wire estimates outside the columns only).
