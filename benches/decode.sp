* Decode and line drivers through every address
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/control.sp
.include ../cells/decoder.sp
.include ../cells/wordline_driver.sp
.include ../cells/column_select_driver.sp
.param vdd=0.5 vddh=1.2

* supplies
vvdd VDD 0 {vdd}
vvddh VDDH 0 {vddh}

* Cycles of 1 us with rising edges at 0.5 us + k us. Cycle 0 is idle, then cycle 2r+1 reads and
* cycle 2r+2 writes row r, word r mod 4, so every row is read and written once and every WCS is
* written four times. Each input is launched at the falling edge before its cycle.
vclk sclk 0 pulse(0 {vddh} 0.5u 2n 2n 0.498u 1u)
xbclk CLK sclk VDDH 0 sg13g2_buf_1
ven sen 0 pwl(0 0 1u 0 1.002u {vddh})
xben EN sen VDDH 0 sg13g2_buf_1
vwe swe 0 pulse(0 {vddh} 2u 2n 2n 0.998u 2u)
xbwe WE swe VDDH 0 sg13g2_buf_1
va0 sa0 0 pulse(0 {vddh} 3u 2n 2n 1.998u 4u)
xba0 A0 sa0 VDDH 0 sg13g2_buf_1
va1 sa1 0 pulse(0 {vddh} 5u 2n 2n 3.998u 8u)
xba1 A1 sa1 VDDH 0 sg13g2_buf_1
va2 sa2 0 pulse(0 {vddh} 3u 2n 2n 1.998u 4u)
xba2 A2 sa2 VDDH 0 sg13g2_buf_1
va3 sa3 0 pulse(0 {vddh} 5u 2n 2n 3.998u 8u)
xba3 A3 sa3 VDDH 0 sg13g2_buf_1
va4 sa4 0 pulse(0 {vddh} 9u 2n 2n 7.998u 16u)
xba4 A4 sa4 VDDH 0 sg13g2_buf_1
va5 sa5 0 pulse(0 {vddh} 17u 2n 2n 15.998u 32u)
xba5 A5 sa5 VDDH 0 sg13g2_buf_1
vd0 sd0 0 pulse(0 {vddh} 2u 2n 2n 0.998u 2u)
xbd0 D0 sd0 VDDH 0 sg13g2_buf_1
vd1 sd1 0 pulse(0 {vddh} 3u 2n 2n 1.998u 4u)
xbd1 D1 sd1 VDDH 0 sg13g2_buf_1
vd2 sd2 0 pulse(0 {vddh} 5u 2n 2n 3.998u 8u)
xbd2 D2 sd2 VDDH 0 sg13g2_buf_1
vd3 sd3 0 pulse(0 {vddh} 9u 2n 2n 7.998u 16u)
xbd3 D3 sd3 VDDH 0 sg13g2_buf_1

xctl CLK EN WE A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 DONE0 DONE1 DONE2 DONE3
+ COL0 COL1 COL2 COL3 AL0 AL1 AL2 AL3 AL4 AL5 DL0 DL1 DL2 DL3 SELB0 SELB1 SELB2 SELB3 RDEN WREN SAE SAEW0 SAEW1 SAEW2 SAEW3 PRE_B VDD 0 control
xdec AL0 AL1 AL2 AL3 AL4 AL5 ROW0 ROW1 ROW2 ROW3 ROW4 ROW5 ROW6 ROW7 ROW8 ROW9 ROW10 ROW11 ROW12 ROW13 ROW14 ROW15 COL0 COL1 COL2 COL3 VDD 0 decoder

* word-line, column-select and VGND-enable drivers
xrwl0 RWL0 ROW0 RDEN VDD 0 wordline_driver
xwwl0 WWL0 ROW0 WREN VDD 0 wordline_driver
xrwl1 RWL1 ROW1 RDEN VDD 0 wordline_driver
xwwl1 WWL1 ROW1 WREN VDD 0 wordline_driver
xrwl2 RWL2 ROW2 RDEN VDD 0 wordline_driver
xwwl2 WWL2 ROW2 WREN VDD 0 wordline_driver
xrwl3 RWL3 ROW3 RDEN VDD 0 wordline_driver
xwwl3 WWL3 ROW3 WREN VDD 0 wordline_driver
xrwl4 RWL4 ROW4 RDEN VDD 0 wordline_driver
xwwl4 WWL4 ROW4 WREN VDD 0 wordline_driver
xrwl5 RWL5 ROW5 RDEN VDD 0 wordline_driver
xwwl5 WWL5 ROW5 WREN VDD 0 wordline_driver
xrwl6 RWL6 ROW6 RDEN VDD 0 wordline_driver
xwwl6 WWL6 ROW6 WREN VDD 0 wordline_driver
xrwl7 RWL7 ROW7 RDEN VDD 0 wordline_driver
xwwl7 WWL7 ROW7 WREN VDD 0 wordline_driver
xrwl8 RWL8 ROW8 RDEN VDD 0 wordline_driver
xwwl8 WWL8 ROW8 WREN VDD 0 wordline_driver
xrwl9 RWL9 ROW9 RDEN VDD 0 wordline_driver
xwwl9 WWL9 ROW9 WREN VDD 0 wordline_driver
xrwl10 RWL10 ROW10 RDEN VDD 0 wordline_driver
xwwl10 WWL10 ROW10 WREN VDD 0 wordline_driver
xrwl11 RWL11 ROW11 RDEN VDD 0 wordline_driver
xwwl11 WWL11 ROW11 WREN VDD 0 wordline_driver
xrwl12 RWL12 ROW12 RDEN VDD 0 wordline_driver
xwwl12 WWL12 ROW12 WREN VDD 0 wordline_driver
xrwl13 RWL13 ROW13 RDEN VDD 0 wordline_driver
xwwl13 WWL13 ROW13 WREN VDD 0 wordline_driver
xrwl14 RWL14 ROW14 RDEN VDD 0 wordline_driver
xwwl14 WWL14 ROW14 WREN VDD 0 wordline_driver
xrwl15 RWL15 ROW15 RDEN VDD 0 wordline_driver
xwwl15 WWL15 ROW15 WREN VDD 0 wordline_driver
xwcs0 WCS0 COL0 WREN VDD 0 column_select_driver
xwcs1 WCS1 COL1 WREN VDD 0 column_select_driver
xwcs2 WCS2 COL2 WREN VDD 0 column_select_driver
xwcs3 WCS3 COL3 WREN VDD 0 column_select_driver
xven0 VEN0 COL0 RDEN VDD 0 wordline_driver
xven1 VEN1 COL1 RDEN VDD 0 wordline_driver
xven2 VEN2 COL2 RDEN VDD 0 wordline_driver
xven3 VEN3 COL3 RDEN VDD 0 wordline_driver

* Load each line with the gates of its 16 cells, lumped: RWL two read-stack devices a cell,
* WWL two row devices a cell, WCS two column devices in each of 64 cells
xlrwl0 0 RWL0 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl0 0 WWL0 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl1 0 RWL1 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl1 0 WWL1 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl2 0 RWL2 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl2 0 WWL2 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl3 0 RWL3 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl3 0 WWL3 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl4 0 RWL4 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl4 0 WWL4 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl5 0 RWL5 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl5 0 WWL5 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl6 0 RWL6 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl6 0 WWL6 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl7 0 RWL7 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl7 0 WWL7 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl8 0 RWL8 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl8 0 WWL8 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl9 0 RWL9 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl9 0 WWL9 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl10 0 RWL10 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl10 0 WWL10 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl11 0 RWL11 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl11 0 WWL11 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl12 0 RWL12 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl12 0 WWL12 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl13 0 RWL13 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl13 0 WWL13 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl14 0 RWL14 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl14 0 WWL14 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlrwl15 0 RWL15 0 0 sg13_lv_nmos w=4.8u l=0.18u
xlwwl15 0 WWL15 0 0 sg13_lv_nmos w=9.6u l=0.25u
xlwcs0 0 WCS0 0 0 sg13_lv_nmos w=38.4u l=0.25u
xlwcs1 0 WCS1 0 0 sg13_lv_nmos w=38.4u l=0.25u
xlwcs2 0 WCS2 0 0 sg13_lv_nmos w=38.4u l=0.25u
xlwcs3 0 WCS3 0 0 sg13_lv_nmos w=38.4u l=0.25u

* Report completion from SAE through VDD buffers, the last group one buffer later than the rest
xdone0 DONE0 SAE VDD 0 sg13g2_buf_1
xdone1 DONE1 SAE VDD 0 sg13g2_buf_1
xdone2 DONE2 SAE VDD 0 sg13g2_buf_1
xdone3a done3a SAE VDD 0 sg13g2_buf_1
xdone3 DONE3 done3a VDD 0 sg13g2_buf_1

* Load each output with the gates it drives: lumped widths of the same device kinds
* SAE: 4 output latches
xlsae2 0 SAE 0 0 sg13_lv_nmos w=2.4u l=0.18u
xlsae3 VDD SAE VDD VDD sg13_lv_pmos w=2.4u l=0.35u
* SAEW: 4 sense footers each
xlsaew0 0 SAEW0 0 0 sg13_lv_nmos w=1.2u l=0.18u
xlsaew1 0 SAEW1 0 0 sg13_lv_nmos w=1.2u l=0.18u
xlsaew2 0 SAEW2 0 0 sg13_lv_nmos w=1.2u l=0.18u
xlsaew3 0 SAEW3 0 0 sg13_lv_nmos w=1.2u l=0.18u
* PRE_B: 16 precharge blocks of three PMOS
xlpre VDD PRE_B VDD VDD sg13_lv_pmos w=40u l=0.25u
* VEN: 4 VGND legs each
xlven0n 0 VEN0 0 0 sg13_lv_nmos w=1.6u l=0.25u
xlven0p VDD VEN0 VDD VDD sg13_lv_pmos w=1.2u l=0.25u
xlven1n 0 VEN1 0 0 sg13_lv_nmos w=1.6u l=0.25u
xlven1p VDD VEN1 VDD VDD sg13_lv_pmos w=1.2u l=0.25u
xlven2n 0 VEN2 0 0 sg13_lv_nmos w=1.6u l=0.25u
xlven2p VDD VEN2 VDD VDD sg13_lv_pmos w=1.2u l=0.25u
xlven3n 0 VEN3 0 0 sg13_lv_nmos w=1.6u l=0.25u
xlven3p VDD VEN3 VDD VDD sg13_lv_pmos w=1.2u l=0.25u
* WREN: 4 write drivers
xlwr1 0 WREN 0 0 sg13_lv_nmos w=0.6u l=0.13u
xlwr2 VDD WREN VDD VDD sg13_lv_pmos w=0.6u l=0.35u
xlwr3 0 WREN 0 0 sg13_lv_nmos w=2.4u l=0.25u
* SELB: 8 mux nor2 select pins each
xlsb0n 0 SELB0 0 0 sg13_lv_nmos w=5.92u l=0.13u
xlsb0p VDD SELB0 VDD VDD sg13_lv_pmos w=8.96u l=0.13u
xlsb1n 0 SELB1 0 0 sg13_lv_nmos w=5.92u l=0.13u
xlsb1p VDD SELB1 VDD VDD sg13_lv_pmos w=8.96u l=0.13u
xlsb2n 0 SELB2 0 0 sg13_lv_nmos w=5.92u l=0.13u
xlsb2p VDD SELB2 VDD VDD sg13_lv_pmos w=8.96u l=0.13u
xlsb3n 0 SELB3 0 0 sg13_lv_nmos w=5.92u l=0.13u
xlsb3p VDD SELB3 VDD VDD sg13_lv_pmos w=8.96u l=0.13u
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
save v(VDD) v(CLK) v(A5) v(ROW7) v(ROW8) v(RWL0) v(RWL1) v(RWL2) v(RWL3) v(RWL4) v(RWL5) v(RWL6) v(RWL7) v(RWL8) v(RWL9) v(RWL10) v(RWL11) v(RWL12) v(RWL13) v(RWL14) v(RWL15) v(WWL0) v(WWL1) v(WWL2) v(WWL3) v(WWL4) v(WWL5) v(WWL6) v(WWL7) v(WWL8) v(WWL9) v(WWL10) v(WWL11) v(WWL12) v(WWL13) v(WWL14) v(WWL15) v(WCS0) v(WCS1) v(WCS2) v(WCS3)
* Take a 10 ns maximum step, as the array and access benches do. With 50 ns the longer bench
* stopped at ss_cold with 'Timestep too small' during a completion on an earlier control netlist
* (see the note on the decode bench's stop at ss_cold).
tran 1n 33.5u 0 10n
linearize
meas tran vsupply find v(VDD) at=0.1u
let half = vsupply/2
let full = 0.9*vsupply
let low = 0.1*vsupply
meas tran vclock find v(CLK) at=0.7u
let clockhalf = vclock/2

* Time the change from row 7 to row 8 (address 31 to 32, launched at 17 us), the read of
* row 8 in cycle 17 and the write of its word 0 in cycle 18, at 90% and 10% of VDD
let addr_row_ns = 1e6
let addr_row_fall_ns = 1e6
let clk_rwl_ns = 1e6
let clk_wwl_ns = 1e6
let clk_wcs_ns = 1e6
let rwl_fall_ns = 1e6
let wwl_fall_ns = 1e6
let wcs_fall_ns = 1e6
meas tran addr_row trig v(A5) val=$&clockhalf rise=1 td=16.9u targ v(ROW8) val=$&full rise=1 td=16.9u
meas tran addr_row_fall trig v(A5) val=$&clockhalf rise=1 td=16.9u targ v(ROW7) val=$&low fall=1 td=16.9u
meas tran clk_rwl trig v(CLK) val=$&clockhalf rise=1 td=17.4u targ v(RWL8) val=$&full rise=1 td=17.4u
meas tran clk_wwl trig v(CLK) val=$&clockhalf rise=1 td=18.4u targ v(WWL8) val=$&full rise=1 td=18.4u
meas tran clk_wcs trig v(CLK) val=$&clockhalf rise=1 td=18.4u targ v(WCS0) val=$&full rise=1 td=18.4u
meas tran rwl_fall trig v(CLK) val=$&clockhalf fall=1 td=17.9u targ v(RWL8) val=$&low fall=1 td=17.9u
meas tran wwl_fall trig v(CLK) val=$&clockhalf fall=1 td=18.9u targ v(WWL8) val=$&low fall=1 td=18.9u
meas tran wcs_fall trig v(CLK) val=$&clockhalf fall=1 td=18.9u targ v(WCS0) val=$&low fall=1 td=18.9u
let addr_row_ns = addr_row*1e9
let addr_row_fall_ns = addr_row_fall*1e9
let clk_rwl_ns = clk_rwl*1e9
let clk_wwl_ns = clk_wwl*1e9
let clk_wcs_ns = clk_wcs*1e9
let rwl_fall_ns = rwl_fall*1e9
let wwl_fall_ns = wwl_fall*1e9
let wcs_fall_ns = wcs_fall*1e9
print addr_row_ns addr_row_fall_ns clk_rwl_ns clk_wwl_ns clk_wcs_ns rwl_fall_ns wwl_fall_ns wcs_fall_ns

* Check every line in every cycle: in the high phase, up to 100 ns after the falling edge, only
* the wanted lines may pass VDD/2 and each must reach 90% of VDD. Later in the low phase all stay
* below VDD/2.
let errors = 0
let k = 0
let row = 0
let word = 0
let write = 0
while k < 33
  let high_first = (k + 0.5)*1000
  let high_last = high_first + 600
  let low_first = high_last + 1
  let low_last = high_first + 999
  let line = 0
  while line < 16
    let wanted = (k gt 0) and (write eq 0) and (line eq row)
    let peak = vecmax(v(rwl$&line)[$&high_first,$&high_last])
    let errors = errors + ((wanted and (peak lt full)) or ((not wanted) and (peak gt half)))
    let errors = errors + (vecmax(v(rwl$&line)[$&low_first,$&low_last]) gt half)
    let wanted = (k gt 0) and (write eq 1) and (line eq row)
    let peak = vecmax(v(wwl$&line)[$&high_first,$&high_last])
    let errors = errors + ((wanted and (peak lt full)) or ((not wanted) and (peak gt half)))
    let errors = errors + (vecmax(v(wwl$&line)[$&low_first,$&low_last]) gt half)
    let line = line + 1
  end
  let line = 0
  while line < 4
    let wanted = (k gt 0) and (write eq 1) and (line eq word)
    let peak = vecmax(v(wcs$&line)[$&high_first,$&high_last])
    let errors = errors + ((wanted and (peak lt full)) or ((not wanted) and (peak gt half)))
    let errors = errors + (vecmax(v(wcs$&line)[$&low_first,$&low_last]) gt half)
    let line = line + 1
  end
  if k > 0
    let write = 1 - write
    if write = 0
      let row = row + 1
      let word = word + 1
      if word = 4
        let word = 0
      end
    end
  end
  let k = k + 1
end
print errors
.endc
.end
