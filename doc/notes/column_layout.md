# Drawn column

The column is drawn by scripts/draw_column.py from the device sizes in the cell netlists, so a change of W or L in cells/bitcell.sp or a periphery cell reaches the layout on the next `make gds`. Each row cell is one line of device stacks with their gates contacted below the active. Every terminal drops on Metal1 to a horizontal Metal2 track of its net, and the column-wide nets (WBL, WBLB, WCS, RBL, RBLB, VGND, VDD, VSS) run on Metal3 rails through every row. Each rail sits over a terminal of its own net in the bitcell, and VGND, WCS and VSS have a rail on each side, so that the bitcell needs only short tracks for them. The bitcell is drawn once and placed 16 times, mirrored in pairs so that the wells and implants of two rows merge. The pull-up row (precharge, keeper, virtual-ground leg) and the sense-amplifier row sit above row 15, with the keeper and sense-amplifier pairs mirrored about the centre line.

## Write stack of two widths

The first LVS run matched no bitcell. The write devices XMW2 and XMW4 had moved from 0.3/0.25 um to 0.4/0.18 um, and the script drew every device of a stack at the width of its first device. A stack is now drawn as one active piece per gate, each at its own device's width. The step in width then sat 0.20 um from the wider gate, short of the 0.23 um drain extension of rule Act.c (32 errors). The poly space between the gates of a stack is now 0.50 um with the step in its middle.

## Implant between the keeper devices

The two keeper devices face each other across the centre line, 0.61 um apart, and their own pSD regions left a 0.25 um gap (pSD.b asks for 0.31 um). The implant is now drawn over each run of PMOS between well taps as one region.

## Bitline and VGND capacitance

The first drawn column read wrongly in all 10 reads of the pattern bench at ss_cold (`signoff run signoff/column.toml`, extracted column), while tt, ff_hot and sf_cold read without error. Its eight rails sat side by side near the middle of the cell, so RBL, RBLB and VGND each ran a Metal2 track across half the cell beside the Q and QB tracks. The extracted netlist (`signoff extract`) held 76 fF on RBL, 28 fF of it to the storage nodes, and 119 fF on VGND, against 6 fF in the estimate. With each rail placed over a terminal of its own net, RBL fell to 31 fF and one read still failed at ss_cold (`signoff sim signoff/column.toml pattern --corner ss_cold`). The slow reads were the first after a write, because VGND then starts from VDD and, at 113 fF, falls too slowly through its leg. One VGND, WCS and VSS track on each side of the bitcell, joined in the pull-up row, and VSS rails over the outer taps, away from the VGND rails, bring VGND to 54 fF and RBL and RBLB to 21 fF and 25 fF. The pattern bench then reads without error at every corner.

## Bitline balance in the periphery

The keeper and sense-amplifier pairs are cross-coupled, so the RBL and RBLB tracks of the periphery rows overlap and cannot share one track. In the first cut RBLB lay beside the full-width PRE_B and SAE tracks and RBL did not, which put 2.8 fF from PRE_B and 1.9 fF from SAE on RBLB against 0.5 fF and none on RBL. A rising SAE then lifts RBLB alone, by up to 1.9 fF over 25 fF of a 0.45 V step, about 34 mV, which is a systematic offset larger than the latch's own. The two bitline tracks of each periphery row now lie between a full-width VDD track and a full-width VSS track, which leaves RBL at 25 fF and RBLB at 26 fF with equal couplings to every signal net.

## Wire loads in the pattern bench

The pattern bench carries the estimated row, column-select, group and phase wires, which lie outside the column. It carries no estimate for the column's own bitlines and VGND, because its sign-off run uses the extracted column, whose wiring capacitance is already in the netlist. On the schematic column the bench therefore reads slightly optimistic bitline loads unless the column estimate is added.
