# Drawn column

The column is drawn by scripts/draw_column.py from the device sizes in the cell netlists, so a change of W or L in cells/bitcell.sp or a periphery cell reaches the layout when you next run `make gds`. It is 7.00 um wide and 65.98 um tall. Each bitcell is 7.00 x 3.12 um (21.8 um2), and the cells are placed in mirrored pairs, so that two rows share their wells, implants and the pads at their common edge.

## Bitcell

Every device is a vertical strip of active with its gates drawn horizontally in poly, as in a thin-cell SRAM. The two halves of the cell are mirror images about the centre line, and each half holds four strips:

| strip | from the centre | devices, bottom to top |
|---|---|---|
| pull-up | 0.745 um | XMP1 (L = 2 um), in the N-well shared by both halves |
| pull-down | 1.80 um | XMN1 |
| write | 1.80 um, above the pull-down | XMW2 (WCS), XMW1 (WWL) |
| read | 2.64 um | XMR2 (storage gate), XMR1 (RWL) |

The storage gate of each half is one poly shape. It runs from the pull-up gate under the write strip, through the pull-down and into the read strip, so that the three gates of a storage node need no contact of their own. Each storage node reaches the gates of the other half on Metal1 over the centre line, Q at the height of the pull-down drain and QB 0.41 um above it, to contacts on the pull-up gates beside the well tap. Note that this crossing is the one part of the cell that is not mirrored.

The bitlines run vertically on Metal2 and the word lines across the cell on Metal3 (RWL 1.03 um and WWL 2.44 um above the cell's lower edge). Their gate contacts sit in one column on each side, between the read strip and the pull-down, and each reaches its line through a Metal2 pad. The column nets have these Metal2 rails:

| net | Metal2 rail from the centre |
|---|---|
| WCS | 0, one rail fed from both select gates by a Metal1 bar |
| WBL, WBLB | 1.80 um, over the write strips |
| RBL, RBLB | 2.64 um, over the read strips |
| VGND | 3.25 um, on both sides |

VDD and VSS run on Metal4 (0.55 um and 1.25 um from the centre, both sides), so that no supply rail lies beside a bitline on Metal2. VGND is kept 0.41 um clear of the read bitlines for the same reason.

One well tap sits on the centre line of every cell. Substrate taps cannot be placed in the cell without a wider pitch, so a tap row 0.84 um tall, with a substrate tap beside each ground rail and a well tap between the supply rails, is placed below rows 0 and 8. No NMOS is then more than 20 um from a substrate tie (rule LU.b).

## Periphery

Four rows above row 15 hold the periphery at the bitcell width: the keeper pair, the precharge pair with its equaliser, the VGND leg, and the sense-amplifier pair with its footer. The keeper and sense-amplifier pairs are mirrored about the centre line. Each row keeps its horizontal Metal2 tracks below the devices, with RBL and RBLB between a full-width VDD track and a full-width VSS track, and the column nets pass on Metal3 rails. The Metal2 and Metal4 rails reach Metal3 through vias just inside the last bitcell, and a gap of 0.10 um keeps the lowest periphery track clear of the rail ends. WBL, WBLB and WCS serve no periphery device, so they stop at the last bitcell and are reached at the foot of the column, where their port labels are.

## Size and line loads

The table compares the first cut (one line of device stacks per cell, tracks on both sides) with the present column. The capacitance is the sum of the wiring capacitance on each net in the netlist of `signoff extract signoff/column.toml column`. Device capacitance is not included.

| figure | first cut | present |
|---|---|---|
| column, um | 21.74 x 77.14 | 7.00 x 65.98 |
| column.area_um2 | 1677 | 462 |
| bitcell, um | 21.74 x 4.20 | 7.00 x 3.12 |
| RBL, fF | 24.9 | 23.8 |
| RBLB, fF | 25.7 | 25.1 |
| WBL, WBLB, fF | 15.0 | 13.6 |
| VGND, fF | 52.9 | 27.3 |
| RWL, each row, fF | 7.3 | 2.0 |
| WWL, each row, fF | 10.3 | 1.9 |
| WCS, fF | 57.5 | 20.8 |
| SAE, fF | 9.7 | 3.5 |
| PRE_B, fF | 11.5 | 3.6 |
| RDEN, fF | 10.5 | 4.3 |

`signoff run signoff/column.toml -j 2` passes on this column: DRC without error, LVS with 202 devices and 43 ports matched, the pattern bench without error at tt, ss_cold, ff_hot, sf_cold and fs_hot on the extracted column with the loads below, and the narrow sense-amplifier fault refused by LVS.

RBL and RBLB take 7.5 fF each from VGND, 1.9 fF each from their write bitline and 0.3 and 0.4 fF from PRE_B. RBLB has 1.2 fF more to the supplies than RBL, which loads it without an offset.

## Compaction failures

The first compact cell had VGND on the next rail slot beside each read bitline, 0.22 um apart over the whole column. RBL then read 31 fF, 15 fF of it to VGND. VGND was moved outwards to 3.25 um, which halves that coupling.

With VSS on Metal2 between the column select and the write bitline, WCS held 48 fF (32 fF of it to VSS) and WBL 25 fF against 15 fF in the first cut. Moving both supplies to Metal4, joining the two select rails into one on the centre line and ending the foot nets at the last bitcell brought WCS to 21 fF and WBL to 14 fF.

The first DRC run of the compact column found four kinds of error:
- Gat.c at the storage gate, whose width stepped from the read device's L to the pull-down's L only 0.09 um from the read strip. The step is now a full end cap (0.18 um) away.
- pSD.i and pSD.c at the pull-ups, whose implant must reach 0.30 um beyond the gate and past the cell's lower edge. The pull-ups moved to 0.745 um from the centre to keep 0.18 um between that implant and the well tap.
- M3.c1 at the vias to the periphery rails, where the Metal3 end now leaves 0.05 um.
- LU.b in every row, which the tap rows answer.

A Metal2 pad that crossed the array's upper edge then came within 0.08 um of the lowest periphery track (M2.b). The ground pads now end at the cell edge, where they meet the pads of the mirrored neighbour.

## Pattern bench loads

In the pattern bench one column's drivers would see only this column's share of each line, while in the macro every RWL and WWL runs through 16 columns and every WCS through 4. The bench therefore adds the other columns on each driven line, as kit parasitic capacitors:

| line | wiring | gates |
|---|---|---|
| RWL, each row | 30 fF (15 columns of 2.0 fF) | 22 fF (30 read gates of 0.74 fF) |
| WWL, each row | 29 fF (15 columns of 1.93 fF) | 22 fF (30 write gates of 0.73 fF) |
| WCS | 62 fF (3 columns of 20.8 fF) | 71 fF (96 select gates of 0.74 fF) |

The wiring is the present column's extracted share. The gate figures are the gate charge of one device, drain and source at 0 V, with the gate taken from 0 to VDD in ngspice at each of the five corners. The largest (ff_hot) is used everywhere: at ss_cold the gates take 0.56 fF (read and select) and 0.48 fF (write). The bench also carries WREN (18 fF) and the data line (8 fF), and it keeps the estimated row and select wires between the drivers and the array, which now overstate that run. The column's own bitline and VGND wiring is in its extracted netlist, so on the schematic column the bench reads slightly optimistic bitline loads.

## Earlier notes on the first cut

A write stack joins devices of two widths (XMW2 at 0.4 um, XMW1 at 0.3 um). The active is drawn as one piece per gate, and the step sits half way between gates 0.50 um apart, because rule Act.c needs 0.23 um of drain extension at the wider gate.

The two keeper devices face each other across the centre line, so the implant is drawn over each run of PMOS between well taps as one region (pSD.b asks for 0.31 um between regions).

The keeper and sense-amplifier pairs are cross-coupled, so the RBL and RBLB tracks of a periphery row overlap. In the first cut RBLB lay beside the full-width PRE_B and SAE tracks and RBL did not, which put 2.8 fF from PRE_B and 1.9 fF from SAE on RBLB against 0.5 fF and none on RBL. A rising SAE lifted RBLB alone by about 34 mV, more than the latch's own offset. The full-width supply tracks on both sides of the bitline pair remove that difference.

The first drawn column read wrongly in all 10 reads at ss_cold, because its rails ran beside the storage-node tracks and VGND held 119 fF. The slow reads were the first after a write, when VGND starts from VDD.

## Gate loads of the word-position enables

Since each word position has its own sense and VGND enables, the pattern bench also carries the three other columns that SAEW and VEN reach. Their straps are the extracted column's own share of SAE and RDEN (3.45 fF and 4.17 fF, summed from `signoff extract signoff/column.toml column`). Their gate charge was measured in ngspice at ff_hot only (0.55 V, 70 C, mos_ff), the gate ramped from 0 to 0.55 V in 10 ns and the charge taken as the integral of the gate current: NMOS 0.3/0.18 (sense footer) 0.311 fC, NMOS 0.4/0.25 (VGND leg) 0.529 fC, PMOS 0.3/0.25 (VGND leg, drain, source and bulk at VDD) 0.341 fC, that is 0.57, 0.96 and 0.62 fF at 0.55 V. The other corners were not run for these three devices. The deck:

```
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.temp 70
.param vdd=0.55
vg g 0 pwl(0 0 10n {vdd})
vn1 gn1 g 0
vn2 gn2 g 0
vp1 gp1 g 0
vdd vdd 0 {vdd}
XN1 0 gn1 0 0 sg13_lv_nmos w=0.3u l=0.18u
XN2 0 gn2 0 0 sg13_lv_nmos w=0.4u l=0.25u
XP1 vdd gp1 vdd vdd sg13_lv_pmos w=0.3u l=0.25u
.tran 0.05n 10n
.control
run
meas tran qn1 integ i(vn1) from=0 to=10n
meas tran qn2 integ i(vn2) from=0 to=10n
meas tran qp1 integ i(vp1) from=0 to=10n
.endc
.end
```

With these loads the pattern bench read 0 errors at tt (`signoff sim signoff/column.toml pattern --corner tt`) and at all five corners in the CI run at commit 94ee6f7.
