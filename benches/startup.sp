* Level shifter start-up testbench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/level_shifter.sp
.param vdd=0.5 vddh=1.2

* VDD first, VDDH 1 us later
VDDA vdd_a 0 PWL(0 0 100n 0 300n {vdd})
VDDHA vddh_a 0 PWL(0 0 1100n 0 1300n {vddh})

* VDDH first, VDD 1 us later
VDDB vdd_b 0 PWL(0 0 1100n 0 1300n {vdd})
VDDHB vddh_b 0 PWL(0 0 100n 0 300n {vddh})

* IN from the output latch at a held level, OE high
XINA1 in_a1 vdd_a vdd_a 0 sg13g2_buf_1
XINA0 in_a0 0 vdd_a 0 sg13g2_buf_1
XINB1 in_b1 vdd_b vdd_b 0 sg13g2_buf_1
XINB0 in_b0 0 vdd_b 0 sg13g2_buf_1
XOEA oe_a vddh_a vddh_a 0 sg13g2_buf_1
XOEB oe_b vddh_b vddh_b 0 sg13g2_buf_1

* shifters, each with its pin load
XA1 in_a1 oe_a q_a1 vdd_a vddh_a 0 level_shifter
XA0 in_a0 oe_a q_a0 vdd_a vddh_a 0 level_shifter
XB1 in_b1 oe_b q_b1 vdd_b vddh_b 0 level_shifter
XB0 in_b0 oe_b q_b0 vdd_b vddh_b 0 level_shifter
CA1 q_a1 0 10f
CA0 q_a0 0 10f
CB1 q_b1 0 10f
CB0 q_b0 0 10f

.tran 1n 4u
.save v(vdd_a) v(vddh_a) v(vdd_b) v(vddh_b) v(q_a1) v(q_a0) v(q_b1) v(q_b0)

.control
run

* later supply at 90 percent
meas tran vddh_level find v(vddh_a) at=4u
meas tran vdd_level find v(vdd_b) at=4u
let vddh_ready = 0.9 * vddh_level
let vdd_ready = 0.9 * vdd_level
meas tran ready_a when v(vddh_a)=$&vddh_ready rise=1
meas tran ready_b when v(vdd_b)=$&vdd_ready rise=1

* last sample outside 10 percent of the correct level
let band = 0.1 * vddh_level
let late_a1 = vecmax(time * (abs(v(q_a1) - vddh_level) gt band))
let late_a0 = vecmax(time * (abs(v(q_a0)) gt band))
let late_b1 = vecmax(time * (abs(v(q_b1) - vddh_level) gt band))
let late_b0 = vecmax(time * (abs(v(q_b0)) gt band))

* An output that is never outside the band after the supply is ready settles at once.
let stage = vector(4)
let stage[0] = late_a1 - ready_a
let stage[1] = late_a0 - ready_a
let stage[2] = late_b1 - ready_b
let stage[3] = late_b0 - ready_b
let settle = vecmax(stage)
let settle_ns = settle * 1e9 * (settle gt 0) + 0
echo settle_ns = $&settle_ns
.endc
.end
