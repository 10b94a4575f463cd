# Address and word-line path at ss_cold

## Slow edges compounded through the address path

In the first macro run at ss_cold a read that changed from row 15 to row 0 raised RWL0 only 450 to 500 ns after the rising edge, and in a write WWL and WCS reached VDD about 300 ns after it. The address had not settled by the rising edge. A short deck of control, decoder and drivers showed where the time went after the falling edge:

| step | ns after the falling edge |
|---|---|
| RDEN low | 70 |
| latch enable (lg) high | 310 |
| AL2 at half of VDD | 460 |
| decoder complement at half of VDD | 590 |
| ROW0 at half of VDD | 800 |

The latch enable crossed a NOR3 with a stack of three minimum PMOS and two inverters of minimum NMOS at L = 0.13 um, each about 37 nA at ss_cold. AL was driven by an inverter of the same devices into about 13 fF, so it took 250 ns to fall. Every following sg13g2 stage then waited for an input that crept toward the rail, because below threshold a gate drive 30 mV short of VDD costs a factor of about 2.7 in current.

Every device that opens the latches or ends a phase is on in standby, so those devices were widened or given L = 0.25 um at no leakage cost: the NOR3 PMOS, the NMOS of the first enable inverter and the PMOS of the second, the address latch pass devices, the PMOS of the address pin inverters (which are off only with the pin at VDDH, and then far below threshold), the clock input PMOS, the clki NMOS and the phase NAND PMOS. The AL inverters use NMOS at L = 0.25 um and a 1 um PMOS. AL now falls within about 30 ns of the latch opening, and ROW settles 325 ns after the address pin at ss_cold in the worst case (row 15 to row 0).

## Word-line PMOS leaked more than it drove

The word-line and column-select drivers took their line PMOS from VDD. That device is off in standby and was the largest leak of both blocks (1 um of PMOS at L = 0.35 um in each of 32 drivers, 7.4 nA at ff_hot), yet at 0.37 uA it still took about 200 ns to bring a line to 90 % of VDD behind a minimum NMOS stack.

The line PMOS now has its source on EN (RDEN or WREN). In standby EN is low, so the device has no voltage across it and leaks nothing, and it can be made wide (2 um for a word line, 10 um for a column select). The line then follows EN as it rises, and RDEN and WREN carry the current of the one selected line, so their PMOS were widened (4 um and 6 um). Note that the driver is no longer a pure static CMOS gate from VDD: EN must stay a driven signal, which it is, from the control block.

The select-gate NMOS stack moved from L = 0.13 um to L = 0.18 um. The stack is off in standby, except in the two word-line drivers and the column-select driver of the standby address, where one device is on.

## Falling edge

Every device on the falling-edge path (clock input PMOS, clki NMOS, phase NAND PMOS, RDEN and WREN NMOS, the EN-gated PMOS of the select gate and the line NMOS) is on in standby, so they were widened freely. Widening the RDEN and WREN NMOS loaded the phase NANDs and slowed the rising edge by about 18 ns, which a 3 um clki PMOS won back.
