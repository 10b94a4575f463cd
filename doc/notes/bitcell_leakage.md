# Bitcell standby leakage against write margin

## What failed

The first cut of the bitcell used write devices of W = 0.3 um and L = 0.5 um, a latch PMOS of W = 0.15 um and L = 0.13 um, and a latch NMOS of W = 0.46 um and L = 0.13 um (W L of 0.06 um2). It met every stability target with room to spare (write margin 155 mV mismatch-free at sf_cold, hold SNM 147 mV at fs_hot), but it drew 1.40 nA per cell at ff_hot with VGND high and every word line low. The cell budget of the architecture (Budgets section) is about 0.55 nA, so 256 cells would have taken 357 nA against the 300 nA limit of the whole macro.

## Cause

Two effects that the budget did not carry:

- The write stack on the side that stores 0 sees the full supply across two off devices. Long write channels were chosen for current at 0.33 V of gate drive, and the reverse short-channel effect makes them leak 4 to 8 nA/um at ff_hot. Their low DIBL also weakens the stack effect, so two devices in series leak only about a third less than one. This stack took 0.91 nA.
- The thin-oxide devices have a strong inverse narrow-width effect. At W = 0.15 um an NMOS leaks two to three times more per micron than at W = 0.3 um, at every length. Narrowing the write devices to W = 0.15 um raised their leakage (1.19 nA). At ff_hot the latch PMOS at L = 0.13 um leaks 1.3 to 1.5 nA/um, not the 0.4 nA/um that the budget assumed.

For a write device, the ratio of its on-current at sf_cold with 0.33 V of gate drive to its off-current at ff_hot is only 10 to 100 over the whole W and L range, so the required on-current alone fixes the stack leakage.

## Fix

The current that the write stack has to beat was lowered instead:

| device | first cut | now | reason |
|---|---|---|---|
| latch PMOS | 0.15 / 0.13 um | 0.15 / 2 um | pull-up at sf_cold falls from about 410 nA to 86 nA, off-current 15 pA at ff_hot |
| write devices | 0.3 / 0.5 um | 0.3 / 0.25 um | stack leakage 0.38 nA, margin kept above 110 mV |
| latch NMOS | 0.46 / 0.13 um | 0.2 / 0.13 um | lowest off-current of any width at L = 0.13 um, raises the trip point for writing |

The cell now leaks 0.55 nA at ff_hot. The mismatch-free write margin at sf_cold is 121 mV and the hold SNM at fs_hot is 151 mV. With the smaller latch NMOS the lobe-offset sigma is 8 mV (50 samples), inside the 15 mV budget, because the long PMOS adds almost no mismatch and the SNM lobes are wide.

Note that a long latch PMOS is stronger at ss than a short one (reverse short-channel effect) but weaker at sf and ff, so it helps writing exactly at the corner that limits it. The write margin falls by about 25 mV for every factor of two taken off the write-stack leakage, so the margin target and the leakage budget cannot both gain from further sizing.

## Column write device shortened for standby margin

With every block in place the macro drew 296.5 nA at ff_hot against its 300 nA limit, and the write stacks of the cells took 105 nA of it, while the write margin at its worst corner (sf_cold) was 78.1 mV against 40 mV. Part of that margin was traded for leakage on the column device of each write stack (XMW2, XMW4, gate WCS), which now has W = 0.4 um and L = 0.18 um. The row device keeps W = 0.3 um and L = 0.25 um.

A single cell at ff_hot with WBL and WBLB at VDD, both write lines low and Q low, simulated on its own in ngspice, gave these write-stack currents. The margins are the mismatch-free figure of the write bench at sf_cold.

| row device (um) | column device (um) | stack leakage (nA) | margin at sf_cold (mV) |
|---|---|---|---|
| 0.3 / 0.25 | 0.3 / 0.25 | 0.389 | 120.8 |
| 0.3 / 0.25 | 0.3 / 0.20 | 0.269 | 101.3 |
| 0.3 / 0.25 | 0.4 / 0.18 | 0.240 | 97.3 |
| 0.3 / 0.30 | 0.3 / 0.18 | 0.227 | 92.3 |
| 0.3 / 0.18 | 0.3 / 0.18 | 0.174 | 68.3 |
| 0.3 / 0.13 | 0.3 / 0.13 | 0.071 | 2.8 |

The shorter column device leaks less because its threshold is higher (reverse short-channel effect), and it is the device whose source sits above WBL, so the row device still sets most of the write current. The chosen pair saves about 38 nA over 256 cells. The write bench with 50 mismatch samples (`signoff sim signoff/kunzite.toml write`, schematic) then gave a mean minus 3 sigma of 55.6 mV at sf_cold (sigma 12 mV), 84.0 mV at ss_cold, 125.0 mV at tt, 177.7 mV at ff_hot and 194.7 mV at fs_hot, so the worst corner stays 39% over the 40 mV limit. The hold SNM does not depend on the write devices, which are off while the cell holds.
