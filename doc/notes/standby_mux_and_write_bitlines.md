# Standby leakage of the column muxes and the write bitlines

## What failed

The design review (finding M1) asks for at most 240 nA at ff_hot without mismatch in both standby clock states, so that every mismatch seed stays under the 300 nA limit. The leakage bench as it stood, `signoff sim signoff/kunzite.toml leakage --corner ff_hot --samples 0` in the working tree on 2026-12-23, gave 263.6 nA with the clock stopped low. A copy of its deck with the clock stopped high and the address, data and WE pins high, run in ngspice on the same day, gave 277.8 nA.

## Cause

The same two copies of the deck, with the channel current of every device printed at the end of the run (ngspice `show`), located the current:

| where | clock low (nA) | clock high (nA) | what leaks |
|---|---|---|---|
| write driver supply | 73.4 | 69.4 | almost all through the two hold PMOS of each driver, into the write stacks of every cell that stores 0 on that side |
| column muxes | 33.3 | 33.3 | each nor2 through its two off PMOS, each nor4 through its four off NMOS in parallel (0.61 nA and 1.73 nA in an operating point of one mux) |
| control | 27.7 | 39.6 | with the clock high, the clock buffer, the latch enable and the WREN nand3 with one device off, and the AL and DL outputs high |
| decoder | 30.0 | 36.5 | with the address high, the PMOS of the six address inverters |

The decoder and the control sit on the address path, whose delay at ss_cold must not grow, so the two largest items that can be switched without touching that path were taken.

## Fix

Column mux. Each word's nor2 pair takes its supply through a PMOS header (W = 1 um, L = 0.35 um) gated by its own select, and both nor4 take their ground through one NMOS footer (W = 0.3 um, L = 0.25 um) whose gate is the NAND of the four selects, built from minimum devices in the mux. Both switches carry only the edge that passes a falling rail. In standby the nor2 outputs are still held low by their NMOS and the nor4 outputs high by their PMOS, both on the real rails, so no output floats.

Write driver. The hold PMOS of WBL and WBLB now take their source through one PMOS (W = 1 um, L = 0.35 um) gated by wrenb, so the write bitlines are held only while WREN is high and float otherwise. A floating bitline settles where the current from the cells storing 1 matches the current into the cells storing 0, which is a little above ground. In the deck copy above, run to 30 us, the eight bitlines settled at 23 to 37 mV within 2.5 us of the clock stopping. The stacks into the cells storing 0 then see little voltage, and those from the cells storing 1 have their source above their gate. The current moves from the write driver supply to the array supply, and their sum fell from 146 nA to 113 nA. At the start of a write both bitlines are low, the driven one stays low, and the hold lifts the other before the cell completes its flip.

## Header width

A first header of W = 0.5 um slowed the mux. Copies of the output bench deck at ss_cold, run in ngspice on 2026-12-23, gave a falling-rail mux delay of 84 to 86 ns with the old mux, 103 to 105 ns with the 0.5 um header and 96 to 98 ns with a 1 um header. A 0.6 um footer took only 3 ns more off, for 0.8 nA more off current a mux by the gm/ID tables, so the footer stayed at 0.3 um. The 1 um header adds 4.6 um of gate at L = 0.35 um to each SELB line over the four muxes, next to the 8 nor2 select pins that it drove before.

## Result

Runs of `signoff sim signoff/kunzite.toml BENCH --corner C` in the working tree on 2026-12-23, with the leakage bench holding a second copy of the macro stopped with the clock high:

| figure | clock low | clock high |
|---|---|---|
| standby at ff_hot, mismatch-free | 205.1 nA | 220.3 nA |
| write driver supply | 10.1 nA | 6.2 nA |
| array | 102.9 nA | 102.7 nA |
| column muxes | 7.5 nA | 7.5 nA |

Over the five mismatch seeds the worse clock state gave 226.2 to 236.6 nA. With two copies of the macro and 4.5 us of simulation, each leakage run took 181 to 242 s of analysis, against 63 s for one copy.

The access bench at ss_cold reads every bit right with an access time of 140.95 ns and a select margin of 460.3 ns, and with the pins launched 200 ns before the rising edge it also reads every bit right. The read energy at tt is 0.353 pJ. Copies of the access deck at ss_cold and sf_cold with the kit's mismatch models and seeds 1 and 2, run in ngspice, read every bit right as well.

The output bench at ss_cold gives a mux delay of 95.8 to 98.1 ns and reads every bit right. The pattern bench of the drawn column (`signoff sim signoff/column.toml pattern`) reads no wrong bit and disturbs no cell at all five corners. The array bench at ss_cold writes and reads every bit right, disturbs no cell and has a highest stray line of 2.11 mV. The write margin at sf_cold (55.6 mV, mean minus 3 sigma of 50 samples) and the hold SNM at fs_hot (121.5 mV) are those of the cell, which did not change.

In copies of the access bench deck at ss_cold, run in ngspice with the old and the new mux and write driver, RWL0, RWL15 and SAE crossed half of VDD within 0.5 ns of each other at every edge. With the new write driver the undriven bitline of group 0 crossed half of VDD 189 ns after the rising edge of the write to address 1 (from ground, where the run starts it) and 168 ns after that of the write to address 62, and the driven WBL0 fell 27 ns earlier than with the old one.
