* Output path testbench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/column_mux.sp
.include ../cells/output_latch.sp
.include ../cells/level_shifter.sp
.param vdd=0.5 vddh=1.2

* supplies, the shifter on its own sources
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VDDS vdd_shift 0 {vdd}
VDDHS vddh_shift 0 {vddh}

* resolved bitline pairs, word 2 selected
* Each pair resolves 30 ns after SAE, and the unselected words carry the opposite bit.
* A buf_4 on 25 fF gives about the 30 ns edge of a resolving sense amplifier at ss_cold.
VIN0 in0_src 0 PWL(0 {vdd} 790n {vdd} 792n 0 1180n 0 1182n {vdd} 3790n {vdd} 3792n 0 4180n 0 4182n {vdd} 4790n {vdd} 4792n 0 5180n 0 5182n {vdd})
VINB0 inb0_src 0 PWL(0 {vdd} 1790n {vdd} 1792n 0 2180n 0 2182n {vdd} 2790n {vdd} 2792n 0 3180n 0 3182n {vdd} 5790n {vdd} 5792n 0 6180n 0 6182n {vdd})
VIN1 in1_src 0 PWL(0 {vdd} 790n {vdd} 792n 0 1180n 0 1182n {vdd} 3790n {vdd} 3792n 0 4180n 0 4182n {vdd} 4790n {vdd} 4792n 0 5180n 0 5182n {vdd})
VINB1 inb1_src 0 PWL(0 {vdd} 1790n {vdd} 1792n 0 2180n 0 2182n {vdd} 2790n {vdd} 2792n 0 3180n 0 3182n {vdd} 5790n {vdd} 5792n 0 6180n 0 6182n {vdd})
VIN2 in2_src 0 PWL(0 {vdd} 1790n {vdd} 1792n 0 2180n 0 2182n {vdd} 2790n {vdd} 2792n 0 3180n 0 3182n {vdd} 5790n {vdd} 5792n 0 6180n 0 6182n {vdd})
VINB2 inb2_src 0 PWL(0 {vdd} 790n {vdd} 792n 0 1180n 0 1182n {vdd} 3790n {vdd} 3792n 0 4180n 0 4182n {vdd} 4790n {vdd} 4792n 0 5180n 0 5182n {vdd})
VIN3 in3_src 0 PWL(0 {vdd} 790n {vdd} 792n 0 1180n 0 1182n {vdd} 3790n {vdd} 3792n 0 4180n 0 4182n {vdd} 4790n {vdd} 4792n 0 5180n 0 5182n {vdd})
VINB3 inb3_src 0 PWL(0 {vdd} 1790n {vdd} 1792n 0 2180n 0 2182n {vdd} 2790n {vdd} 2792n 0 3180n 0 3182n {vdd} 5790n {vdd} 5792n 0 6180n 0 6182n {vdd})
XBIN0 in0 in0_src vdd 0 sg13g2_buf_4
XBINB0 inb0 inb0_src vdd 0 sg13g2_buf_4
XBIN1 in1 in1_src vdd 0 sg13g2_buf_4
XBINB1 inb1 inb1_src vdd 0 sg13g2_buf_4
XBIN2 in2 in2_src vdd 0 sg13g2_buf_4
XBINB2 inb2 inb2_src vdd 0 sg13g2_buf_4
XBIN3 in3 in3_src vdd 0 sg13g2_buf_4
XBINB3 inb3 inb3_src vdd 0 sg13g2_buf_4

* bitline estimate of 25 fF
CIN0 in0 0 25f
CINB0 inb0 0 25f
CIN1 in1 0 25f
CINB1 inb1 0 25f
CIN2 in2 0 25f
CINB2 inb2 0 25f
CIN3 in3 0 25f
CINB3 inb3 0 25f

* held column select, active low, and SAE
VSB0 sb0_src 0 {vdd}
VSB1 sb1_src 0 {vdd}
VSB2 sb2_src 0 0
VSB3 sb3_src 0 {vdd}
XBSB0 sb0 sb0_src vdd 0 sg13g2_buf_1
XBSB1 sb1 sb1_src vdd 0 sg13g2_buf_1
XBSB2 sb2 sb2_src vdd 0 sg13g2_buf_1
XBSB3 sb3 sb3_src vdd 0 sg13g2_buf_1
VSAE sae_src 0 PWL(0 0 760n 0 762n {vdd} 1160n {vdd} 1162n 0 1760n 0 1762n {vdd} 2160n {vdd} 2162n 0 2760n 0 2762n {vdd} 3160n {vdd} 3162n 0 3760n 0 3762n {vdd} 4160n {vdd} 4162n 0 4760n 0 4762n {vdd} 5160n {vdd} 5162n 0 5760n 0 5762n {vdd} 6160n {vdd} 6162n 0)
XBSAE sae sae_src vdd 0 sg13g2_buf_1

* output enable, low after read 3 is sampled
VOE oe_src 0 PWL(0 {vddh} 4720n {vddh} 4722n 0)
XBOE oe oe_src vddh 0 sg13g2_buf_1

* path under test
XMUX in0 inb0 in1 inb1 in2 inb2 in3 inb3 sb0 sb1 sb2 sb3 d db vdd 0 column_mux
XLATCH d db sae ql done vdd 0 output_latch
XSHIFT ql oe q vdd_shift vddh_shift 0 level_shifter
CQ q 0 10f

* completion latch input
XMPD done_load done vdd vdd sg13_lv_pmos w=0.3u l=0.35u
XMND done_load done 0 0 sg13_lv_nmos w=0.15u l=0.18u

.ic v(xlatch.qb)={vdd} v(ql)=0
.tran 2n 6800n
.save v(vdd) v(vddh) v(in2) v(inb2) v(d) v(db) v(sae) v(ql) v(done) v(q) i(VDDS) i(VDDHS)

.control
run

* levels
meas tran vdd_level find v(vdd) at=100n
meas tran vddh_level find v(vddh) at=100n
let vdd_half = vdd_level / 2
let vdd_high = 0.9 * vdd_level
let vdd_low = 0.1 * vdd_level
let vddh_half = vddh_level / 2

* reads 0 and 3 return 1, reads 1 and 2 return 0
meas tran mux0 trig v(inb2) val=$&vdd_half fall=1 td=700n targ v(db) val=$&vdd_half fall=1 td=700n
meas tran mux1 trig v(in2) val=$&vdd_half fall=1 td=1700n targ v(d) val=$&vdd_half fall=1 td=1700n
meas tran mux2 trig v(in2) val=$&vdd_half fall=1 td=2700n targ v(d) val=$&vdd_half fall=1 td=2700n
meas tran mux3 trig v(inb2) val=$&vdd_half fall=1 td=3700n targ v(db) val=$&vdd_half fall=1 td=3700n

* A falling DB sets the latch and a falling D resets it. Read 2 repeats a 0, so Q never moves.
meas tran latch0 trig v(db) val=$&vdd_half fall=1 td=700n targ v(ql) val=$&vdd_half rise=1 td=700n
meas tran latch1 trig v(d) val=$&vdd_half fall=1 td=1700n targ v(ql) val=$&vdd_half fall=1 td=1700n
meas tran latch3 trig v(db) val=$&vdd_half fall=1 td=3700n targ v(ql) val=$&vdd_half rise=1 td=3700n

* shifter and whole path
meas tran shift0 trig v(ql) val=$&vdd_half rise=1 td=700n targ v(q) val=$&vddh_half rise=1 td=700n
meas tran shift1 trig v(ql) val=$&vdd_half fall=1 td=1700n targ v(q) val=$&vddh_half fall=1 td=1700n
meas tran shift3 trig v(ql) val=$&vdd_half rise=1 td=3700n targ v(q) val=$&vddh_half rise=1 td=3700n
meas tran total0 trig v(sae) val=$&vdd_half rise=1 td=700n targ v(q) val=$&vddh_half rise=1 td=700n
meas tran total1 trig v(sae) val=$&vdd_half rise=1 td=1700n targ v(q) val=$&vddh_half fall=1 td=1700n
meas tran total3 trig v(sae) val=$&vdd_half rise=1 td=3700n targ v(q) val=$&vddh_half rise=1 td=3700n

* DONE against the settled latch output
meas tran settle0 when v(ql)=$&vdd_high rise=1 td=700n
meas tran settle1 when v(ql)=$&vdd_low fall=1 td=1700n
meas tran settle3 when v(ql)=$&vdd_high rise=1 td=3700n
meas tran done0 when v(done)=$&vdd_half rise=1 td=700n
meas tran done1 when v(done)=$&vdd_half rise=1 td=1700n
meas tran done3 when v(done)=$&vdd_half rise=1 td=3700n

* pin in the read of a 0 after a 0, which must stay low
meas tran repeat_peak max v(q) from=2760n to=3700n

* pin before each next read, and with OE low
meas tran pin0 find v(q) at=1700n
meas tran pin1 find v(q) at=2700n
meas tran pin2 find v(q) at=3700n
meas tran pin3 find v(q) at=4700n
meas tran pin_disabled max v(q) from=4900n to=6800n

* shifter current with OE low, IN high and then low
meas tran ivddh_high avg i(VDDHS) from=5300n to=5700n
meas tran ivdd_high avg i(VDDS) from=5300n to=5700n
meas tran ivddh_low avg i(VDDHS) from=6300n to=6700n
meas tran ivdd_low avg i(VDDS) from=6300n to=6700n

* worst of the reads
let stage = vector(4)
let stage[0] = mux0
let stage[1] = mux1
let stage[2] = mux2
let stage[3] = mux3
let mux_ns = vecmax(stage) * 1e9
let stage = vector(3)
let stage[0] = latch0
let stage[1] = latch1
let stage[2] = latch3
let latch_ns = vecmax(stage) * 1e9
let stage[0] = shift0
let stage[1] = shift1
let stage[2] = shift3
let shifter_ns = vecmax(stage) * 1e9
let stage[0] = total0
let stage[1] = total1
let stage[2] = total3
let total_ns = vecmax(stage) * 1e9
let stage[0] = done0 - settle0
let stage[1] = done1 - settle1
let stage[2] = done3 - settle3
let margin_ns = vecmin(stage) * 1e9
let errors = (pin0 lt vddh_half) + (pin1 gt vddh_half) + (pin2 gt vddh_half) + (pin3 lt vddh_half)
let stage = vector(2)
let stage[0] = -ivddh_high - ivdd_high
let stage[1] = -ivddh_low - ivdd_low
let off_na = vecmax(stage) * 1e9
let disabled_mv = pin_disabled * 1e3
let repeat_mv = repeat_peak * 1e3

echo mux_ns = $&mux_ns
echo latch_rail_to_q_ns = $&latch_ns
echo shifter_ns = $&shifter_ns
echo total_ns = $&total_ns
echo done_margin_ns = $&margin_ns
echo read_errors = $&errors
echo oe_off_current_na = $&off_na
echo oe_off_q_mv = $&disabled_mv
echo repeat_zero_q_mv = $&repeat_mv
.endc
.end
