* Column pattern bench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/column.sp
.include ../cells/write_driver.sp
.include ../cells/wordline_driver.sp
.include ../cells/column_select_driver.sp
.include ../cells/wire_loads.sp
.param vdd=0.5 vddh=1.2

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* cycles, cell states and expected data
.include ../tests/cases/pattern_stimulus.sp

* phase, select and data buffers
xdrive_rden rden rden_in vdd vss sg13g2_buf_8
xdrive_wren wren wren_in vdd vss sg13g2_buf_8
xdrive_sae sae sae_in vdd vss sg13g2_buf_4
xdrive_pre_b pre_b pre_b_in vdd vss sg13g2_buf_4
xdrive_d d d_in vdd vss sg13g2_buf_2
xdrive_wcs_sel wcs_sel wcs_sel_in vdd vss sg13g2_buf_2
xdrive_sel0 sel0 sel0_in vdd vss sg13g2_buf_2
xdrive_sel6 sel6 sel6_in vdd vss sg13g2_buf_2
xdrive_sel9 sel9 sel9_in vdd vss sg13g2_buf_2
xdrive_sel15 sel15 sel15_in vdd vss sg13g2_buf_2
vidle idle_in 0 0
xdrive_idle idle idle_in vdd vss sg13g2_buf_1

* column under test
xcolumn wbl wblb wcs rbl rblb vgnd pre_b sae rden
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd vss column

* write driver and column select of the group
xwrite wbl wblb d wren vdd vss write_driver
xwcs wcs wcs_sel wren vdd vss column_select_driver

* read word-line drivers
xrwl0 rwl0 sel0 rden vdd vss wordline_driver
xrwl1 rwl1 idle rden vdd vss wordline_driver
xrwl2 rwl2 idle rden vdd vss wordline_driver
xrwl3 rwl3 idle rden vdd vss wordline_driver
xrwl4 rwl4 idle rden vdd vss wordline_driver
xrwl5 rwl5 idle rden vdd vss wordline_driver
xrwl6 rwl6 sel6 rden vdd vss wordline_driver
xrwl7 rwl7 idle rden vdd vss wordline_driver
xrwl8 rwl8 idle rden vdd vss wordline_driver
xrwl9 rwl9 sel9 rden vdd vss wordline_driver
xrwl10 rwl10 idle rden vdd vss wordline_driver
xrwl11 rwl11 idle rden vdd vss wordline_driver
xrwl12 rwl12 idle rden vdd vss wordline_driver
xrwl13 rwl13 idle rden vdd vss wordline_driver
xrwl14 rwl14 idle rden vdd vss wordline_driver
xrwl15 rwl15 sel15 rden vdd vss wordline_driver

* write word-line drivers
xwwl0 wwl0 sel0 wren vdd vss wordline_driver
xwwl1 wwl1 idle wren vdd vss wordline_driver
xwwl2 wwl2 idle wren vdd vss wordline_driver
xwwl3 wwl3 idle wren vdd vss wordline_driver
xwwl4 wwl4 idle wren vdd vss wordline_driver
xwwl5 wwl5 idle wren vdd vss wordline_driver
xwwl6 wwl6 sel6 wren vdd vss wordline_driver
xwwl7 wwl7 idle wren vdd vss wordline_driver
xwwl8 wwl8 idle wren vdd vss wordline_driver
xwwl9 wwl9 sel9 wren vdd vss wordline_driver
xwwl10 wwl10 idle wren vdd vss wordline_driver
xwwl11 wwl11 idle wren vdd vss wordline_driver
xwwl12 wwl12 idle wren vdd vss wordline_driver
xwwl13 wwl13 idle wren vdd vss wordline_driver
xwwl14 wwl14 idle wren vdd vss wordline_driver
xwwl15 wwl15 sel15 wren vdd vss wordline_driver

* estimated wires outside the column
* The column's own estimate (column_wires) is left out, because the bench runs on the extracted column,
* whose netlist carries its wiring.
xwires_row0 rwl0 wwl0 vss row_wires
xwires_row1 rwl1 wwl1 vss row_wires
xwires_row2 rwl2 wwl2 vss row_wires
xwires_row3 rwl3 wwl3 vss row_wires
xwires_row4 rwl4 wwl4 vss row_wires
xwires_row5 rwl5 wwl5 vss row_wires
xwires_row6 rwl6 wwl6 vss row_wires
xwires_row7 rwl7 wwl7 vss row_wires
xwires_row8 rwl8 wwl8 vss row_wires
xwires_row9 rwl9 wwl9 vss row_wires
xwires_row10 rwl10 wwl10 vss row_wires
xwires_row11 rwl11 wwl11 vss row_wires
xwires_row12 rwl12 wwl12 vss row_wires
xwires_row13 rwl13 wwl13 vss row_wires
xwires_row14 rwl14 wwl14 vss row_wires
xwires_row15 rwl15 wwl15 vss row_wires
xwires_select wcs vss select_wires
xwires_group wbl wblb vss group_wires
xwires_phase pre_b vss phase_wires
xwires_word sae rden vss word_phase_wires
xload_wren wren vss cparasitic c=18f $ 50 um along the word-line drivers and 100 um to the select and write drivers
xload_d d vss cparasitic c=8f $ 70 um along the array foot to the write drivers

* other columns on the driven lines
* Each word line runs through 15 more columns and each column select through 3 more. Their wiring is
* this column's own extracted share (signoff extract), and their gates take the gate charge of the
* device at 0 V drain and source from 0 to VDD in ngspice, largest over the five corners (ff_hot).
.subckt other_columns RWL WWL VSS
XC1 RWL VSS cparasitic c=30f $ wiring, 15 columns of 2.0 fF
XC2 RWL VSS cparasitic c=22f $ 30 read gates (0.4/0.18) of 0.74 fF
XC3 WWL VSS cparasitic c=29f $ wiring, 15 columns of 1.93 fF
XC4 WWL VSS cparasitic c=22f $ 30 write word-line gates (0.3/0.25) of 0.73 fF
.ends other_columns
xothers_row0 rwl0 wwl0 vss other_columns
xothers_row1 rwl1 wwl1 vss other_columns
xothers_row2 rwl2 wwl2 vss other_columns
xothers_row3 rwl3 wwl3 vss other_columns
xothers_row4 rwl4 wwl4 vss other_columns
xothers_row5 rwl5 wwl5 vss other_columns
xothers_row6 rwl6 wwl6 vss other_columns
xothers_row7 rwl7 wwl7 vss other_columns
xothers_row8 rwl8 wwl8 vss other_columns
xothers_row9 rwl9 wwl9 vss other_columns
xothers_row10 rwl10 wwl10 vss other_columns
xothers_row11 rwl11 wwl11 vss other_columns
xothers_row12 rwl12 wwl12 vss other_columns
xothers_row13 rwl13 wwl13 vss other_columns
xothers_row14 rwl14 wwl14 vss other_columns
xothers_row15 rwl15 wwl15 vss other_columns
xothers_select_wiring wcs vss cparasitic c=62f $ wiring, 3 columns of 20.8 fF
xothers_select_gates wcs vss cparasitic c=71f $ 96 column-select gates (0.4/0.18) of 0.74 fF
* A word position's sense and VGND enables reach one column in each of the four groups, so each also
* drives three more columns. Their gate charge was measured at ff_hot only (the corner where the
* other gates above are largest), gate from 0 to VDD, NMOS with drain, source and bulk at 0 V and
* PMOS with them at VDD (see the note on the column layout): the sense footer (0.3/0.18) takes
* 0.57 fF, the VGND leg's NMOS (0.4/0.25) 0.96 fF and its PMOS (0.3/0.25) 0.62 fF.
xothers_sae_wiring sae vss cparasitic c=10.4f $ wiring, 3 columns' SAE straps of 3.45 fF
xothers_sae_gates sae vss cparasitic c=1.7f $ 3 sense footers of 0.57 fF
xothers_rden_wiring rden vss cparasitic c=12.5f $ wiring, 3 columns' RDEN straps of 4.17 fF
xothers_rden_gates rden vss cparasitic c=4.7f $ 3 VGND legs of 1.58 fF
* The group's write bitlines join the three other columns of the group at their feet. Each of
* those columns adds its extracted bitline wiring and the drains of its 16 row devices, whose charge
* from 0 to VDD was taken in ngspice at ff_hot with gate and source at 0 V.
xothers_wbl_wiring wbl vss cparasitic c=41f $ wiring, 3 columns of 13.6 fF
xothers_wbl_drains wbl vss cparasitic c=15f $ 48 row-device drains (0.3/0.25) of 0.31 fF
xothers_wblb_wiring wblb vss cparasitic c=41f $ as xothers_wbl_wiring
xothers_wblb_drains wblb vss cparasitic c=15f $ as xothers_wbl_drains

.tran 5n {stop_time}
.save v(sae) v(rbl) v(rblb) v(wbl) v(wblb) v(wwl0) v(wwl6) v(wwl9) v(wwl15)
+ v(xcolumn.q0) v(xcolumn.q1) v(xcolumn.q2) v(xcolumn.q3) v(xcolumn.q4) v(xcolumn.q5) v(xcolumn.q6) v(xcolumn.q7)
+ v(xcolumn.q8) v(xcolumn.q9) v(xcolumn.q10) v(xcolumn.q11) v(xcolumn.q12) v(xcolumn.q13) v(xcolumn.q14) v(xcolumn.q15)
+ v(xcolumn.qb0) v(xcolumn.qb1) v(xcolumn.qb2) v(xcolumn.qb3) v(xcolumn.qb4) v(xcolumn.qb5) v(xcolumn.qb6) v(xcolumn.qb7)
+ v(xcolumn.qb8) v(xcolumn.qb9) v(xcolumn.qb10) v(xcolumn.qb11) v(xcolumn.qb12) v(xcolumn.qb13) v(xcolumn.qb14) v(xcolumn.qb15)

.control
run

* read pair, positive when RBL is high (a stored 1)
let supply = @vvdd[dc]
let half = supply / 2
let pair = v(rbl) - v(rblb)
let period = 1u

* wrong reads: the pair just before SAE falls against the expected bit
let read_errors = 0
let k = 0
while k < length(read_cycle)
  let falling_edge = (read_cycle[k] + 1) * period
  let sae_high = (time gt falling_edge) * (time lt (falling_edge + 900n)) * (v(sae) gt half)
  let sae_end = vecmax(sae_high * time)
  let window = (time gt (sae_end - 40n)) * (time lt (sae_end - 5n))
  let window_points = mean(window) * length(time)
  let expected_sign = 2 * read_value[k] - 1
  let resolved = vecmin(window * expected_sign * pair + (1 - window) * supply)
  if sae_end < falling_edge
    let read_errors = read_errors + 1
  else
    if window_points < 1
      let read_errors = read_errors + 1
    else
      if resolved < half
        let read_errors = read_errors + 1
      end
    end
  end
  let k = k + 1
end

* disturbed cells: storage pairs over the last 50 ns against the final contents
let disturbed = 0
let at_end = time gt (vecmax(time) - 50n)
let held = vecmin(at_end * (2 * final_value[0] - 1) * (v(xcolumn.q0) - v(xcolumn.qb0)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[1] - 1) * (v(xcolumn.q1) - v(xcolumn.qb1)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[2] - 1) * (v(xcolumn.q2) - v(xcolumn.qb2)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[3] - 1) * (v(xcolumn.q3) - v(xcolumn.qb3)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[4] - 1) * (v(xcolumn.q4) - v(xcolumn.qb4)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[5] - 1) * (v(xcolumn.q5) - v(xcolumn.qb5)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[6] - 1) * (v(xcolumn.q6) - v(xcolumn.qb6)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[7] - 1) * (v(xcolumn.q7) - v(xcolumn.qb7)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[8] - 1) * (v(xcolumn.q8) - v(xcolumn.qb8)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[9] - 1) * (v(xcolumn.q9) - v(xcolumn.qb9)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[10] - 1) * (v(xcolumn.q10) - v(xcolumn.qb10)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[11] - 1) * (v(xcolumn.q11) - v(xcolumn.qb11)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[12] - 1) * (v(xcolumn.q12) - v(xcolumn.qb12)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[13] - 1) * (v(xcolumn.q13) - v(xcolumn.qb13)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[14] - 1) * (v(xcolumn.q14) - v(xcolumn.qb14)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)
let held = vecmin(at_end * (2 * final_value[15] - 1) * (v(xcolumn.q15) - v(xcolumn.qb15)) + (1 - at_end) * supply)
let disturbed = disturbed + (held lt half)

* slowest write: WWL rising through half VDD until both storage nodes are past half VDD
* A write is done once its rising storage node is above half VDD and its falling one below. Q and QB
* cross earlier, while the undriven bitline still holds the rising node low through the write
* stack, so their crossing alone would hide the lift of that bitline. A write that cannot be timed
* (no WWL pulse, a cell that already held the new data, or a pair not done for good by the next
* rising edge) counts as failed and sets both figures a full period on the failing side.
let index = vector(length(time))
let last = length(time) - 1
let slowest = 0
let tightest = 1e9 * period
let measured_writes = 0
let failed_writes = 0
let k = 0
while k < length(write_cycle)
  * pick this write by position, because a list of one is a scalar that cannot be indexed
  let position = vector(length(write_cycle)) eq k
  let this_cycle = vecmax(position * write_cycle)
  let this_row = vecmax(position * write_row)
  let this_value = vecmax(position * write_value)
  let cycle_start = this_cycle * period
  let rising_edge = cycle_start + period / 2
  let next_rise = cycle_start + 1.5 * period

  * pick the row's word line and storage pair
  let wordline = 0 * time
  let stored = 0 * time
  let sum = 0 * time
  if this_row eq 0
    let wordline = v(wwl0)
    let stored = v(xcolumn.q0) - v(xcolumn.qb0)
    let sum = v(xcolumn.q0) + v(xcolumn.qb0)
  end
  if this_row eq 6
    let wordline = v(wwl6)
    let stored = v(xcolumn.q6) - v(xcolumn.qb6)
    let sum = v(xcolumn.q6) + v(xcolumn.qb6)
  end
  if this_row eq 9
    let wordline = v(wwl9)
    let stored = v(xcolumn.q9) - v(xcolumn.qb9)
    let sum = v(xcolumn.q9) + v(xcolumn.qb9)
  end
  if this_row eq 15
    let wordline = v(wwl15)
    let stored = v(xcolumn.q15) - v(xcolumn.qb15)
    let sum = v(xcolumn.q15) + v(xcolumn.qb15)
  end
  let flip = (2 * this_value - 1) * stored
  let done = (flip - abs(sum - supply)) / 2

  * bitline levels as the cycle rises
  let at_rise = vecmax((time lt rising_edge) * index)
  let bitline = v(wbl)
  let wbl_start = bitline[at_rise]
  let bitline = v(wblb)
  let wblb_start = bitline[at_rise]

  * rise of the undriven bitline through half VDD, a full period when it never rises
  let undriven = this_value * v(wbl) + (1 - this_value) * v(wblb)
  let lifted = (time gt rising_edge) * (time lt next_rise) * (undriven gt half)
  let lift_index = vecmin(lifted * index + (1 - lifted) * length(time))
  let lift_ns = 1e9 * period
  if lift_index le last
    let lift_ns = 1e9 * (time[lift_index] - rising_edge)
  end

  * word-line pulse inside this write's cycle
  let raised = (time gt cycle_start) * (time lt next_rise) * (wordline gt half)
  let on_index = vecmin(raised * index + (1 - raised) * length(time))
  let off_index = vecmax(raised * index)
  let timed = 1
  if on_index > last
    let timed = 0
  else
    if off_index ge last
      let timed = 0
    else
      if wordline[off_index + 1] gt half
        let timed = 0
      end
    end
  end

  * last point before the write is done
  if timed > 0
    if done[on_index] gt 0
      let timed = 0
    else
      let held = (index ge on_index) * (time lt next_rise) * (done le 0)
      let old_index = vecmax(held * index)
      if old_index ge last
        let timed = 0
      else
        if time[old_index + 1] ge next_rise
          let timed = 0
        end
      end
    end
  end

  * interpolated crossings
  if timed > 0
    let before = wordline[on_index - 1]
    let share = (half - before) / (wordline[on_index] - before)
    if share < 0
      let share = 0
    end
    let wwl_on = time[on_index - 1] + share * (time[on_index] - time[on_index - 1])
    let share = (wordline[off_index] - half) / (wordline[off_index] - wordline[off_index + 1])
    let wwl_off = time[off_index] + share * (time[off_index + 1] - time[off_index])
    let share = -done[old_index] / (done[old_index + 1] - done[old_index])
    let crossing = time[old_index] + share * (time[old_index + 1] - time[old_index])
    let this_write = 1e9 * (crossing - wwl_on)
    let this_margin = 1e9 * (wwl_off - crossing)
    let measured_writes = measured_writes + 1
  else
    let this_write = 1e9 * period
    let this_margin = -1e9 * period
    let failed_writes = failed_writes + 1
  end
  echo "write in cycle $&this_cycle, row $&this_row: WBL $&wbl_start V, WBLB $&wblb_start V at the rising edge, undriven side at half VDD after $&lift_ns ns, $&this_write ns to complete, $&this_margin ns before WWL falls"

  * worst over the writes
  if this_write > slowest
    let slowest = this_write
  end
  if this_margin < tightest
    let tightest = this_margin
  end
  let k = k + 1
end

* report the worst only when every listed write went through the loop
let write_ns = 1e9 * period
let write_margin_ns = -1e9 * period
if measured_writes + failed_writes > 0
  if measured_writes + failed_writes eq length(write_cycle)
    let write_ns = slowest
    let write_margin_ns = tightest
  end
end
print failed_writes write_ns write_margin_ns

let errors = read_errors + disturbed
print read_errors disturbed errors
rusage all
quit
.endc
.end
