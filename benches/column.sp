* Column read
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/column.sp
.param vdd=0.5 vddh=1.2

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* read phases, four cycles of 1 us
* Each read starts at 200 ns + k us. PRE_B, RWL0 and RDEN rise together, RWL0 and RDEN fall with the
* rise of SAE 500 ns later, SAE falls after 200 ns and PRE_B falls 50 ns after that.
vpre_b pre_b_in 0 pulse(0 {vdd} 200n 1n 1n 749n 1u 4)
vrwl rwl_in 0 pulse(0 {vdd} 200n 1n 1n 499n 1u 4)
vrden rden_in 0 pulse(0 {vdd} 200n 1n 1n 499n 1u 4)
vsae sae_in 0 pulse(0 {vdd} 700n 1n 1n 199n 1u 4)
vidle idle_in 0 0
vhigh high_in 0 {vdd}

* row, phase and VGND drivers
xdrive_pre_b pre_b pre_b_in vdd vss sg13g2_buf_4
xdrive_rwl rwl0 rwl_in vdd vss sg13g2_buf_2
xdrive_rden rden rden_in vdd vss sg13g2_buf_2
xdrive_sae sae sae_in vdd vss sg13g2_buf_4
xdrive_idle idle idle_in vdd vss sg13g2_buf_1
xdrive_high high high_in vdd vss sg13g2_buf_1

* two columns that read row 0 as 1 and as 0, with write lines and other rows idle
xcolumn1 high high idle rbl1 rblb1 vgnd1 pre_b sae rden
+ rwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ vdd vss column
xcolumn2 high high idle rbl2 rblb2 vgnd2 pre_b sae rden
+ rwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ vdd vss column

* column-mux inputs; the drawn column carries its own wiring
xmux1 out1 rbl1 vss vss vss vss vss vdd vss sg13g2_mux4_1
xmux1b outb1 rblb1 vss vss vss vss vss vdd vss sg13g2_mux4_1
xmux2 out2 rbl2 vss vss vss vss vss vdd vss sg13g2_mux4_1
xmux2b outb2 rblb2 vss vss vss vss vss vdd vss sg13g2_mux4_1

* stored data, the read cell opposite to the 15 others
.ic v(xcolumn1.q0)={vdd} v(xcolumn1.qb0)=0
.ic v(xcolumn1.q1)=0 v(xcolumn1.qb1)={vdd}
.ic v(xcolumn1.q2)=0 v(xcolumn1.qb2)={vdd}
.ic v(xcolumn1.q3)=0 v(xcolumn1.qb3)={vdd}
.ic v(xcolumn1.q4)=0 v(xcolumn1.qb4)={vdd}
.ic v(xcolumn1.q5)=0 v(xcolumn1.qb5)={vdd}
.ic v(xcolumn1.q6)=0 v(xcolumn1.qb6)={vdd}
.ic v(xcolumn1.q7)=0 v(xcolumn1.qb7)={vdd}
.ic v(xcolumn1.q8)=0 v(xcolumn1.qb8)={vdd}
.ic v(xcolumn1.q9)=0 v(xcolumn1.qb9)={vdd}
.ic v(xcolumn1.q10)=0 v(xcolumn1.qb10)={vdd}
.ic v(xcolumn1.q11)=0 v(xcolumn1.qb11)={vdd}
.ic v(xcolumn1.q12)=0 v(xcolumn1.qb12)={vdd}
.ic v(xcolumn1.q13)=0 v(xcolumn1.qb13)={vdd}
.ic v(xcolumn1.q14)=0 v(xcolumn1.qb14)={vdd}
.ic v(xcolumn1.q15)=0 v(xcolumn1.qb15)={vdd}
.ic v(xcolumn2.q0)=0 v(xcolumn2.qb0)={vdd}
.ic v(xcolumn2.q1)={vdd} v(xcolumn2.qb1)=0
.ic v(xcolumn2.q2)={vdd} v(xcolumn2.qb2)=0
.ic v(xcolumn2.q3)={vdd} v(xcolumn2.qb3)=0
.ic v(xcolumn2.q4)={vdd} v(xcolumn2.qb4)=0
.ic v(xcolumn2.q5)={vdd} v(xcolumn2.qb5)=0
.ic v(xcolumn2.q6)={vdd} v(xcolumn2.qb6)=0
.ic v(xcolumn2.q7)={vdd} v(xcolumn2.qb7)=0
.ic v(xcolumn2.q8)={vdd} v(xcolumn2.qb8)=0
.ic v(xcolumn2.q9)={vdd} v(xcolumn2.qb9)=0
.ic v(xcolumn2.q10)={vdd} v(xcolumn2.qb10)=0
.ic v(xcolumn2.q11)={vdd} v(xcolumn2.qb11)=0
.ic v(xcolumn2.q12)={vdd} v(xcolumn2.qb12)=0
.ic v(xcolumn2.q13)={vdd} v(xcolumn2.qb13)=0
.ic v(xcolumn2.q14)={vdd} v(xcolumn2.qb14)=0
.ic v(xcolumn2.q15)={vdd} v(xcolumn2.qb15)=0

.control
save v(sae) v(rbl1) v(rblb1) v(rbl2) v(rblb2)
* A 2 ns maximum step. Against 1 ns, the swing at SAE moved by at most 0.5% of VDD at the five corners.
tran 2n 4.2u

* signed pair difference, positive when the pair lies on the side of its stored data
let supply = @vvdd[dc]
let half = supply / 2
let side1 = v(rbl1) - v(rblb1)
let side2 = v(rblb2) - v(rbl2)

* sample the pairs at the last point before SAE rises and just before it falls
let swing_pct = 1000
let errors = 0
let cycle = 0
while cycle < 4
  let cycle_start = 200n + cycle * 1u
  let waiting = (time gt cycle_start) * (time lt (cycle_start + 600n)) * (v(sae) lt half)
  let sense_time = vecmax(waiting * time)
  let at_sense = time eq sense_time
  let at_done = (time gt (sense_time + 150n)) * (time lt (sense_time + 190n))
  let sensed1 = mean(at_sense * side1) * length(time)
  let sensed2 = mean(at_sense * side2) * length(time)
  let resolved1 = vecmin(at_done * side1 + (1 - at_done) * supply)
  let resolved2 = vecmin(at_done * side2 + (1 - at_done) * supply)
  if 100 * sensed1 / supply < swing_pct
    let swing_pct = 100 * sensed1 / supply
  end
  if 100 * sensed2 / supply < swing_pct
    let swing_pct = 100 * sensed2 / supply
  end
  if resolved1 < half
    let errors = errors + 1
  end
  if resolved2 < half
    let errors = errors + 1
  end
  let cycle = cycle + 1
end
print swing_pct errors
.endc
.end
