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

* VDD held at 0 V with VDDH up, four shifters with OE low and four with OE high
* Each set has a VDDH source of its own, which leaves out the OE buffers. The sets start from their
* operating point, the state that they settle to: with OE high, node y floats and drifts there
* through leakage alone, which takes far longer than this run at tt and ss_cold.
VDDC vdd_c 0 0
VDDHC vddh_c 0 {vddh}
VDDHD vddh_d 0 {vddh}
VDDHL vddh_l 0 {vddh}
XOEC oe_c 0 vddh_l 0 sg13g2_buf_1
XOED oe_d vddh_l vddh_l 0 sg13g2_buf_1

* IN from output latches on the dead VDD
XINC0 in_c0 0 vdd_c 0 sg13g2_buf_1
XINC1 in_c1 0 vdd_c 0 sg13g2_buf_1
XINC2 in_c2 0 vdd_c 0 sg13g2_buf_1
XINC3 in_c3 0 vdd_c 0 sg13g2_buf_1
XIND0 in_d0 0 vdd_c 0 sg13g2_buf_1
XIND1 in_d1 0 vdd_c 0 sg13g2_buf_1
XIND2 in_d2 0 vdd_c 0 sg13g2_buf_1
XIND3 in_d3 0 vdd_c 0 sg13g2_buf_1
XC0 in_c0 oe_c q_c0 vdd_c vddh_c 0 level_shifter
XC1 in_c1 oe_c q_c1 vdd_c vddh_c 0 level_shifter
XC2 in_c2 oe_c q_c2 vdd_c vddh_c 0 level_shifter
XC3 in_c3 oe_c q_c3 vdd_c vddh_c 0 level_shifter
XD0 in_d0 oe_d q_d0 vdd_c vddh_d 0 level_shifter
XD1 in_d1 oe_d q_d1 vdd_c vddh_d 0 level_shifter
XD2 in_d2 oe_d q_d2 vdd_c vddh_d 0 level_shifter
XD3 in_d3 oe_d q_d3 vdd_c vddh_d 0 level_shifter
CC0 q_c0 0 10f
CC1 q_c1 0 10f
CC2 q_c2 0 10f
CC3 q_c3 0 10f
CD0 q_d0 0 10f
CD1 q_d1 0 10f
CD2 q_d2 0 10f
CD3 q_d3 0 10f

.tran 1n 4u
.save v(vdd_a) v(vddh_a) v(vdd_b) v(vddh_b) v(q_a1) v(q_a0) v(q_b1) v(q_b0)
.save i(VDDHC) i(VDDHD) v(q_c0) v(q_c1) v(q_c2) v(q_c3) v(q_d0) v(q_d1) v(q_d2) v(q_d3)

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

* average VDDH current and highest Q of each set
* A failed measure keeps these values, 1 A from VDDH, which no row can pass.
let vddh_off = -1
let vddh_on = -1
meas tran vddh_off avg i(VDDHC) from=2u to=4u
meas tran vddh_on avg i(VDDHD) from=2u to=4u
let q_off = vector(4)
let q_on = vector(4)
let shifter = 0
while shifter < 4
  let q_off_one = 1e3
  let q_on_one = 1e3
  meas tran q_off_one max v(q_c$&shifter) from=2u to=4u
  meas tran q_on_one max v(q_d$&shifter) from=2u to=4u
  let q_off[shifter] = q_off_one
  let q_on[shifter] = q_on_one
  let shifter = shifter + 1
end
let vddh_off_na = -1e9 * vddh_off
let q_off_mv = 1e3 * vecmax(q_off)
let vddh_off_oe_high_na = -1e9 * vddh_on
let q_off_oe_high_mv = 1e3 * vecmax(q_on)
echo vddh_off_na = $&vddh_off_na
echo q_off_mv = $&q_off_mv
echo vddh_off_oe_high_na = $&vddh_off_oe_high_na
echo q_off_oe_high_mv = $&q_off_oe_high_mv
.endc
.end
