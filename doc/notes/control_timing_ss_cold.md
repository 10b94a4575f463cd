# Control timing at ss_cold

## Completion came too late

The first control netlist built the completion path (the four-input NAND of DONE, the set gate and the set side of the completion latch) from minimum devices with NMOS at L = 0.13 um. At ss_cold such a device carries about 37 nA, and a stack of four far less. In the control testbench at ss_cold the completion latch had not set when the next rising edge arrived, so SAE stayed high for 488 ns and was ended by CLK rather than by completion. In the macro that would also hold precharge off into the next cycle, because PRE_B stays high while SAE is high.

The NAND4, the set side of the latch and the inverter that forms the read-in-progress signal now use NMOS at L = 0.25 um (about ten times the current at ss_cold), and the set and reset gates have wider PMOS. Completion then sets about 35 ns after the last DONE, and SAE ends within the low phase. The extra off current at ff_hot is small, because in standby these stacks have every device off.

## Precharge turned off late

PRE_B was first formed from the held read flag alone. That flag passes the hold latch, which opens only at the rising edge, and four gates of minimum devices, so at ss_cold PRE_B rose 410 ns after the rising edge, after the read word line. RDEN now also turns precharge off (PRE_B is RDEN or the held read flag or SAE), which brings PRE_B up 122 ns after the rising edge at ss_cold. The held read flag still keeps precharge off through the low phase until SAE has fallen.

## Completion delay in the testbenches

A chain of four sg13g2_buf_1 from SAE to DONE took 212 ns at ss_cold, which is no longer a short delay. The control and decode testbenches use one buffer for DONE0 to DONE2 and two for DONE3.

## Later change

The completion path described above still had seven gates between the last DONE and SAE, which took 106 ns at ss_cold in the whole macro. It was rebuilt with three gates (see the note on column select and completion).
