* Sense amplifier offset
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/column.sp
.param vdd=0.5 vddh=1.2
.param difference=0

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* sense enable, precharge off and every row idle
vsae sae_in 0 pwl(0 0 5n 0 6n {vdd})
vidle idle_in 0 0
vhigh high_in 0 {vdd}
xdrive_sae sae sae_in vdd vss sg13g2_buf_4
xdrive_idle idle idle_in vdd vss sg13g2_buf_1
xdrive_high high high_in vdd vss sg13g2_buf_1

* column with its loads
xcolumn high high idle rbl rblb vgnd high sae idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ vdd vss column
xmux out rbl vss vss vss vss vss vdd vss sg13g2_mux4_1
xmuxb outb rblb vss vss vss vss vss vdd vss sg13g2_mux4_1

* pair at three quarters of VDD with the trial difference, cells half ones and half zeros
.ic v(rbl)={0.75*vdd+difference/2} v(rblb)={0.75*vdd-difference/2}
.ic v(xcolumn.q0)={vdd} v(xcolumn.qb0)=0
.ic v(xcolumn.q1)=0 v(xcolumn.qb1)={vdd}
.ic v(xcolumn.q2)={vdd} v(xcolumn.qb2)=0
.ic v(xcolumn.q3)=0 v(xcolumn.qb3)={vdd}
.ic v(xcolumn.q4)={vdd} v(xcolumn.qb4)=0
.ic v(xcolumn.q5)=0 v(xcolumn.qb5)={vdd}
.ic v(xcolumn.q6)={vdd} v(xcolumn.qb6)=0
.ic v(xcolumn.q7)=0 v(xcolumn.qb7)={vdd}
.ic v(xcolumn.q8)={vdd} v(xcolumn.qb8)=0
.ic v(xcolumn.q9)=0 v(xcolumn.qb9)={vdd}
.ic v(xcolumn.q10)={vdd} v(xcolumn.qb10)=0
.ic v(xcolumn.q11)=0 v(xcolumn.qb11)={vdd}
.ic v(xcolumn.q12)={vdd} v(xcolumn.qb12)=0
.ic v(xcolumn.q13)=0 v(xcolumn.qb13)={vdd}
.ic v(xcolumn.q14)={vdd} v(xcolumn.qb14)=0
.ic v(xcolumn.q15)=0 v(xcolumn.qb15)={vdd}

.control
save v(rbl) v(rblb)

* bisect the difference at which the pair changes side, within 60 mV either way
* Ten trials leave 0.12 mV of uncertainty against a sigma near 10 mV. Each trial runs 400 ns because
* a stdcell buffer at 0.45 V and 0 C takes over 100 ns to raise SAE. Its 1 ns maximum step gave the
* offsets of a 0.5 ns step in all 20 samples.
let lower = -0.06
let upper = 0.06
let step = 0
while step < 10
  let middle = (lower + upper) / 2
  alterparam difference = $&middle
  reset
  tran 1n 400n
  let last = length(time) - 1
  let decision = v(rbl)[last] - v(rblb)[last]
  if decision > 0
    let upper = middle
  else
    let lower = middle
  end
  let step = step + 1
end
let offset_mv = 500 * (lower + upper)
print offset_mv
.endc
.end
