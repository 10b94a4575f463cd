* Control phase sequence
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/control.sp
.include ../cells/decoder.sp
.param vdd=0.5 vddh=1.2

* supplies
vvdd VDD 0 {vdd}
vvddh VDDH 0 {vddh}

* Cycles of 1 us, rising edges at 0.5 us + k us: idle, read 5, read 10, write 4, write 6 (same row),
* read 6, idle. Inputs are launched at the falling edge before their cycle.
vclk sclk 0 pulse(0 {vddh} 0.5u 2n 2n 0.498u 1u)
xbclk CLK sclk VDDH 0 sg13g2_buf_1
ven sen 0 pwl(0 0 1u 0 1.002u {vddh} 6u {vddh} 6.002u 0)
xben EN sen VDDH 0 sg13g2_buf_1
vwe swe 0 pwl(0 0 3u 0 3.002u {vddh} 5u {vddh} 5.002u 0)
xbwe WE swe VDDH 0 sg13g2_buf_1
va0 sa0 0 pwl(0 0 1u 0 1.002u {vddh} 2u {vddh} 2.002u 0)
xba0 A0 sa0 VDDH 0 sg13g2_buf_1
va1 sa1 0 pwl(0 0 2u 0 2.002u {vddh} 3u {vddh} 3.002u 0 4u 0 4.002u {vddh})
xba1 A1 sa1 VDDH 0 sg13g2_buf_1
va2 sa2 0 pwl(0 0 1u 0 1.002u {vddh} 2u {vddh} 2.002u 0 3u 0 3.002u {vddh})
xba2 A2 sa2 VDDH 0 sg13g2_buf_1
va3 sa3 0 pwl(0 0 2u 0 2.002u {vddh} 3u {vddh} 3.002u 0)
xba3 A3 sa3 VDDH 0 sg13g2_buf_1
va4 sa4 0 dc 0
xba4 A4 sa4 VDDH 0 sg13g2_buf_1
va5 sa5 0 dc 0
xba5 A5 sa5 VDDH 0 sg13g2_buf_1
vd0 sd0 0 pwl(0 0 3u 0 3.002u {vddh} 4u {vddh} 4.002u 0)
xbd0 D0 sd0 VDDH 0 sg13g2_buf_1
vd1 sd1 0 pwl(0 0 4u 0 4.002u {vddh} 5u {vddh} 5.002u 0)
xbd1 D1 sd1 VDDH 0 sg13g2_buf_1
vd2 sd2 0 pwl(0 0 3u 0 3.002u {vddh} 4u {vddh} 4.002u 0)
xbd2 D2 sd2 VDDH 0 sg13g2_buf_1
vd3 sd3 0 pwl(0 0 4u 0 4.002u {vddh} 5u {vddh} 5.002u 0)
xbd3 D3 sd3 VDDH 0 sg13g2_buf_1

xdut CLK EN WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE0 DONE1 DONE2 DONE3
+ COL0 COL1 COL2 COL3 AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 SELB0 SELB1 SELB2 SELB3 RDEN WREN SAE SAEW0 SAEW1 SAEW2 SAEW3 PRE_B VDD 0 control

* column decode from the latched address, as in the macro
xdec AL0 AL1 AL2 AL3 AL4 AL5 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 COL0 COL1 COL2 COL3 VDD 0 decoder

* Report completion from SAE through VDD buffers, the last group one buffer later than the rest
xdone0 DONE0 SAE VDD 0 sg13g2_buf_1
xdone1 DONE1 SAE VDD 0 sg13g2_buf_1
xdone2 DONE2 SAE VDD 0 sg13g2_buf_1
xdone3a done3a SAE VDD 0 sg13g2_buf_1
xdone3 DONE3 done3a VDD 0 sg13g2_buf_1

* Load each output with the gates it drives: lumped widths of the same device kinds
* SAE: 4 output latches and 4 fF of wire
xlsae2 0 SAE 0 0 sg13_lv_nmos w=2.4u l=0.18u
xlsae3 VDD SAE VDD VDD sg13_lv_pmos w=2.4u l=0.35u
clsae SAE 0 4f
* SAEW: the sense footers of one word's 4 columns, 4 x 3.45 fF of drawn strap and 14 fF of estimated wire
xlsaew0 0 SAEW0 0 0 sg13_lv_nmos w=1.2u l=0.18u
clsaew0 SAEW0 0 28f
xlsaew1 0 SAEW1 0 0 sg13_lv_nmos w=1.2u l=0.18u
clsaew1 SAEW1 0 28f
xlsaew2 0 SAEW2 0 0 sg13_lv_nmos w=1.2u l=0.18u
clsaew2 SAEW2 0 28f
xlsaew3 0 SAEW3 0 0 sg13_lv_nmos w=1.2u l=0.18u
clsaew3 SAEW3 0 28f
* PRE_B: 16 precharge blocks of three PMOS
xlpre VDD PRE_B VDD VDD sg13_lv_pmos w=40u l=0.25u
* RDEN: 20 line drivers (16 RWL, 4 VGND enables), and the selected RWL and VGND enable line, which
* their drivers feed from RDEN
xlrd1 0 RDEN 0 0 sg13_lv_nmos w=6u l=0.18u
xlrd4 VDD RDEN VDD VDD sg13_lv_pmos w=20u l=0.35u
xlrd5 0 RDEN 0 0 sg13_lv_nmos w=6u l=0.18u
clrd RDEN 0 38f
* WREN: 16 WWL drivers, 4 column-select drivers, 4 write drivers, the selected WWL and WCS
xlwr1 0 WREN 0 0 sg13_lv_nmos w=10.4u l=0.18u
xlwr2 VDD WREN VDD VDD sg13_lv_pmos w=24u l=0.35u
xlwr3 0 WREN 0 0 sg13_lv_nmos w=2.4u l=0.25u
xlwr4 0 WREN 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlwr5 VDD WREN VDD VDD sg13_lv_pmos w=0.6u l=0.35u
xlwr6 0 WREN 0 0 sg13_lv_nmos w=48u l=0.25u
* SELB: 8 mux nor2 select pins each
xlsb0n 0 SELB0 0 0 sg13_lv_nmos w=5.92u l=0.13u
xlsb0p VDD SELB0 VDD VDD sg13_lv_pmos w=8.96u l=0.13u
xlsb1n 0 SELB1 0 0 sg13_lv_nmos w=5.92u l=0.13u
xlsb1p VDD SELB1 VDD VDD sg13_lv_pmos w=8.96u l=0.13u
xlsb2n 0 SELB2 0 0 sg13_lv_nmos w=5.92u l=0.13u
xlsb2p VDD SELB2 VDD VDD sg13_lv_pmos w=8.96u l=0.13u
xlsb3n 0 SELB3 0 0 sg13_lv_nmos w=5.92u l=0.13u
xlsb3p VDD SELB3 VDD VDD sg13_lv_pmos w=8.96u l=0.13u
* SELB: the supply switch and wake gate of each of the 4 muxes
xlsw0p VDD SELB0 VDD VDD sg13_lv_pmos w=4.6u l=0.35u
xlsw0n 0 SELB0 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlsw1p VDD SELB1 VDD VDD sg13_lv_pmos w=4.6u l=0.35u
xlsw1n 0 SELB1 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlsw2p VDD SELB2 VDD VDD sg13_lv_pmos w=4.6u l=0.35u
xlsw2n 0 SELB2 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlsw3p VDD SELB3 VDD VDD sg13_lv_pmos w=4.6u l=0.35u
xlsw3n 0 SELB3 0 0 sg13_lv_nmos w=0.6u l=0.13u
* AL: three decoder inputs each
xlal0n 0 AL0 0 0 sg13_lv_nmos w=2.22u l=0.13u
xlal0p VDD AL0 VDD VDD sg13_lv_pmos w=3.36u l=0.13u
xlal1n 0 AL1 0 0 sg13_lv_nmos w=2.22u l=0.13u
xlal1p VDD AL1 VDD VDD sg13_lv_pmos w=3.36u l=0.13u
xlal2n 0 AL2 0 0 sg13_lv_nmos w=2.22u l=0.13u
xlal2p VDD AL2 VDD VDD sg13_lv_pmos w=3.36u l=0.13u
xlal3n 0 AL3 0 0 sg13_lv_nmos w=2.22u l=0.13u
xlal3p VDD AL3 VDD VDD sg13_lv_pmos w=3.36u l=0.13u
xlal4n 0 AL4 0 0 sg13_lv_nmos w=2.22u l=0.13u
xlal4p VDD AL4 VDD VDD sg13_lv_pmos w=3.36u l=0.13u
xlal5n 0 AL5 0 0 sg13_lv_nmos w=2.22u l=0.13u
xlal5p VDD AL5 VDD VDD sg13_lv_pmos w=3.36u l=0.13u
* DL: one write driver each
xldl0n 0 DL0 0 0 sg13_lv_nmos w=0.3u l=0.13u
xldl0p VDD DL0 VDD VDD sg13_lv_pmos w=0.45u l=0.35u
xldl1n 0 DL1 0 0 sg13_lv_nmos w=0.3u l=0.13u
xldl1p VDD DL1 VDD VDD sg13_lv_pmos w=0.45u l=0.35u
xldl2n 0 DL2 0 0 sg13_lv_nmos w=0.3u l=0.13u
xldl2p VDD DL2 VDD VDD sg13_lv_pmos w=0.45u l=0.35u
xldl3n 0 DL3 0 0 sg13_lv_nmos w=0.3u l=0.13u
xldl3p VDD DL3 VDD VDD sg13_lv_pmos w=0.45u l=0.35u

.control
save v(CLK) v(SAE) v(RDEN) v(WREN) v(VDD) v(PRE_B) v(DONE3) v(SELB0) v(SELB1) v(SELB2) v(SELB3)
tran 0.5n 7.5u 0 2n
meas tran vsupply find v(VDD) at=0.1u
meas tran vclock find v(CLK) at=1.9u
let half = vsupply/2
let clockhalf = vclock/2

* fire delay from the CLK pin and width of the first read's SAE pulse
let sae_delay = 1e6
let sae_width = 1e6
meas tran sae_delay trig v(CLK) val=$&clockhalf fall=2 targ v(SAE) val=$&half rise=1 td=1.5u
meas tran sae_width trig v(SAE) val=$&half rise=1 td=1.5u targ v(SAE) val=$&half fall=1 td=1.5u
let sae_delay_ns = sae_delay*1e9
let sae_width_ns = sae_width*1e9

* peaks of RDEN and WREN while CLK is low, from 100 ns after each falling edge
let rden_peak = 0
let wren_peak = 0
let k = 0
while k < 7
  let from = k*1u + 0.1u
  let to = k*1u + 0.5u
  meas tran rden_window max v(RDEN) from=$&from to=$&to
  meas tran wren_window max v(WREN) from=$&from to=$&to
  if rden_window > rden_peak
    let rden_peak = rden_window
  end
  if wren_window > wren_peak
    let wren_peak = wren_window
  end
  let k = k + 1
end
let rden_low_peak_mv = rden_peak*1e3
let wren_low_peak_mv = wren_peak*1e3

print sae_delay_ns sae_width_ns rden_low_peak_mv wren_low_peak_mv

* Held selects after the rising edge: word 1 from standby in the first read, then word 2
* replacing word 1, to 10% of VDD falling and 90% rising
let low = 0.1*vsupply
let full = 0.9*vsupply
let select_first = 1e-3
let select_next = 1e-3
let deselect = 1e-3
meas tran select_first trig v(CLK) val=$&clockhalf rise=1 td=1.4u targ v(SELB1) val=$&low fall=1 td=1.4u
meas tran select_next trig v(CLK) val=$&clockhalf rise=1 td=2.4u targ v(SELB2) val=$&low fall=1 td=2.4u
meas tran deselect trig v(CLK) val=$&clockhalf rise=1 td=2.4u targ v(SELB1) val=$&full rise=1 td=2.4u
let settle = vector(3)
let settle[0] = select_first
let settle[1] = select_next
let settle[2] = deselect
let select_settle_ns = vecmax(settle)*1e9

* completion of the first read: last DONE to SAE low, and SAE low to PRE_B low
let done_to_sae = 1e-3
let sae_to_precharge = 1e-3
meas tran done_to_sae trig v(DONE3) val=$&half rise=1 td=1.9u targ v(SAE) val=$&half fall=1 td=1.9u
meas tran sae_to_precharge trig v(SAE) val=$&half fall=1 td=1.9u targ v(PRE_B) val=$&half fall=1 td=1.9u
let done_to_sae_ns = done_to_sae*1e9
let sae_to_precharge_ns = sae_to_precharge*1e9
print select_settle_ns done_to_sae_ns sae_to_precharge_ns

* count SAE rising crossings of VDD/2 on a uniform 0.5 ns grid, cycle by cycle
let high = v(SAE) gt half
linearize high
let last = length(high) - 1
let before = last - 1
let rises = (high[1,$&last] gt 0.5) and (high[0,$&before] lt 0.5)
let sae_pulses_min = 1e6
let sae_pulses_max = 0
let sae_pulses_other = 0
let k = 0
while k < 7
  let first = (k + 0.5)*2000
  let last = first + 1999
  let window = rises[$&first,$&last]
  let count = mean(window)*length(window)
  if k = 1 | k = 2 | k = 5
    if count < sae_pulses_min
      let sae_pulses_min = count
    end
    if count > sae_pulses_max
      let sae_pulses_max = count
    end
  else
    let sae_pulses_other = sae_pulses_other + count
  end
  let k = k + 1
end

print sae_pulses_min sae_pulses_max sae_pulses_other
.endc
.end
