# Blocks and their ports

Every block is one file under `cells/`, named as its subcircuit. Leaf blocks are listed in `signoff/kunzite.toml`. The column, the array and the macro top are levels above and are included by the benches. Ports are listed in the order of the `.subckt` line. All signals inside the macro swing between VSS and VDD, except the 1.2 V inputs (which only meet gates of VDD inverters inside `control`, and OE inside `level_shifter`) and Q.

## Array cells and column periphery

| block | ports | function |
|---|---|---|
| bitcell | WBL WBLB WWL WCS RBL RBLB RWL VGND Q QB VDD VSS | 12T cell. Q and QB are the storage nodes, brought out so that a bench can force one side and read the other. WBL reaches Q through a device gated by WWL and one gated by WCS in series, WBLB likewise reaches QB. RBL falls through a device gated by RWL and one gated by QB, RBLB through RWL and Q, so RBL stays high when Q is 1. Optional parameter `mismatch` (default 1) is passed to the devices' `mm_ok`. |
| precharge | RBL RBLB PRE_B VDD | Two PMOS to VDD and a PMOS equaliser, on while PRE_B is low. |
| keeper | RBL RBLB VDD | Cross-coupled PMOS. |
| sense_amp | RBL RBLB SAE VSS | Cross-coupled NMOS with an NMOS footer gated by SAE. |
| vgnd_driver | VGND RDEN VDD VSS | One leg: NMOS pull-down and PMOS pull-up, both gated by RDEN. |
| column | WBL WBLB WCS RBL RBLB VGND PRE_B SAE RDEN RWL0 ... RWL15 WWL0 ... WWL15 VDD VSS | 16 bitcells (instances `xcell0` to `xcell15` for rows 0 to 15, with storage nets `q0` to `q15` and `qb0` to `qb15`), precharge, keeper, sense amplifier and one VGND leg. |

## Decode, drivers and control

| block | ports | function |
|---|---|---|
| decoder | A0 A1 A2 A3 A4 A5 ROW0 ... ROW15 COL0 COL1 COL2 COL3 VDD VSS | sg13g2_stdcell netlist. ROW r is high when A[5:2] = r, COL w when A[1:0] = w. COL feeds the column-select drivers and the hold latches in control. |
| wordline_driver | WL SEL EN VDD VSS | WL = SEL and EN. The line PMOS takes its source from EN, so the enable itself lifts the selected line and the PMOS sees no voltage in standby. RWL rows take EN = RDEN, WWL rows EN = WREN. Four more instances (`xven0` to `xven3`) drive the VGND enables VEN<w> = COL<w> and RDEN. |
| column_select_driver | WCS SEL EN VDD VSS | WCS = SEL and EN (EN = WREN), built as the word-line driver and sized for 128 gates. |
| write_driver | WBL WBLB D WREN VDD VSS | With WREN high, pulls WBL low for D = 0 and WBLB low for D = 1, and holds the other at VDD. With WREN low both float, and the cells' write stacks keep them a little above ground, which cuts the stacks' standby leakage. |
| control | CLK EN WE A0 ... A5 D0 ... D3 DONE0 ... DONE3 COL0 ... COL3 AL0 ... AL5 DL0 ... DL3 SELB0 ... SELB3 RDEN WREN SAE SAEW0 ... SAEW3 PRE_B VDD VSS | Input latches (AL, DL and the flags), hold latches for the decoded column (instances `xhs0` to `xhs3`, storage nets `hs0` to `hs3`) and the read flag, phase signals and completion (storage net `comp`). SELB<w> falls in the high phase of a read of word w and holds through its low phase. Every SELB is high in writes and in standby. SAE opens the output latches; SAEW<w>, the same pulse gated by SELB<w>, fires the sense amplifiers of word w's columns only. |

## Output path

| block | ports | function |
|---|---|---|
| column_mux | IN0 INB0 IN1 INB1 IN2 INB2 IN3 INB3 SB0 SB1 SB2 SB3 OUT OUTB VDD VSS | sg13g2_stdcell 4:1 mux of both rails, with no select decoding of its own. SB<w> low selects IN<w> and INB<w>. With every SB high, OUT and OUTB are high. The nor2 pair of word w takes its supply through a PMOS header gated by SB<w>, and the two nor4 take their ground through an NMOS footer that is on while any SB is low, so in standby only the switches leak. |
| output_latch | D DB SAE Q DONE VDD VSS | Transparent while SAE is high. DONE is high when SAE is high, D and DB differ and Q equals D. |
| level_shifter | IN OE OUT VDD VDDH VSS | Wilson current-mirror shifter with an rsil limit and a VDDH output inverter. OE low holds OUT low and stops all current. |
| decoupling | PLUS MINUS | cap_cmim. One instance on VDD, one on VDDH. |

## Levels above

| level | ports |
|---|---|
| array | WBL0 ... WBL3 WBLB0 ... WBLB3 WCS0 ... WCS3 RWL0 ... RWL15 WWL0 ... WWL15 RBL0 ... RBL15 RBLB0 ... RBLB15 PRE_B SAEW0 ... SAEW3 VEN0 ... VEN3 VDD VSS |
| kunzite_sram | CLK EN WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 OE Q0 Q1 Q2 Q3 VDD VDDH VSS |

Column c of the array (instance `xcol<c>`) holds bit c/4 of word c mod 4. It takes WBL and WBLB of group c/4, and WCS, SAEW and VEN of word c mod 4 (on its SAE and RDEN ports). Its VGND net (`VGND<c>`) is its own, driven by its one leg. In a read only the four columns of the selected word pull VGND low and sense, so the other twelve keep both bitlines at VDD.
