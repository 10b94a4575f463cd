# Read-stack current at ss_cold

## What failed

The first read stack used four devices of W = 0.15 um and L = 0.18 um. The gm/ID tables give 1.0 uA/um for one such device at ss, 0 C and 0.45 V of gate drive, so a stack of two was expected near 75 nA. A single cell with RWL high, VGND pulled down by its own driver leg and RBL held at VDD drew only 27 nA at ss_cold, under the 40 nA that the Budgets section of the architecture asks for.

## Cause

In deep subthreshold the node between the two devices rises until both carry the same current, and at a gm/ID near 30 /V every 23 mV of that rise costs the upper device a factor of two. The inverse narrow-width effect also makes W = 0.15 um a poor starting point: doubling the width to 0.3 um raised the current only to 39.5 nA.

## Fix

The read devices are now W = 0.4 um and L = 0.18 um. The stack draws 48 nA at ss_cold and 5.1 uA at ff_hot. Each off RWL device of an unselected cell leaks 0.56 nA at ff_hot, close to four decades under the read current. The VGND leg NMOS was widened to W = 1 um at L = 0.13 um, the length with the best ratio of on-current at ff_hot to off-current, so that the drop stays at 19 mV (ss_cold) and 25 mV (ff_hot), under the 50 mV budget. The read stack sees VDD at both ends in standby, so the wider devices add no standby leakage.
