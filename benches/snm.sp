* Hold static noise margin
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/bitcell.sp
.param vdd=0.5 vddh=1.2

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* sampled cell and its mismatch-free copy, both in standby
xcell vdd vdd vss vss vdd vdd vss vdd q qb vdd vss bitcell
xnominal vdd vdd vss vss vdd vdd vss vdd qn qbn vdd vss bitcell mismatch=0

* butterfly forcing along the 45 degree axis
* Each curve is traced at a fixed Q - QB difference (d), which is swept over the full range, so both curves
* share one abscissa and the lobe diagonals are plain differences of Q + QB. A 1 S forcing conductance
* switched by vforceq or vforceqb sets one node at a time on the same instance.
vsweep sweep 0 dc 0
ed d 0 sweep 0 {vdd}
vforceq forceq 0 dc 1
vforceqb forceqb 0 dc 0
bq 0 q i=v(forceq)*(v(qb)+v(d)-v(q))
bqb 0 qb i=v(forceqb)*(v(q)-v(d)-v(qb))
bqn 0 qn i=v(forceq)*(v(qbn)+v(d)-v(qn))
bqbn 0 qbn i=v(forceqb)*(v(qn)-v(d)-v(qbn))

.control
save v(q) v(qb) v(qn) v(qbn)

* trace QB against forced Q
alter vforceq dc=1
alter vforceqb dc=0
dc vsweep -1 1 0.002
let first_sum = v(q) + v(qb)
let first_nominal_sum = v(qn) + v(qbn)

* trace Q against forced QB
alter vforceq dc=0
alter vforceqb dc=1
dc vsweep -1 1 0.002
let second_sum = v(q) + v(qb)
let second_nominal_sum = v(qn) + v(qbn)

* take the smaller lobe of each butterfly
let diagonal = (dc1.first_sum - second_sum) / 2
let nominal_diagonal = (dc1.first_nominal_sum - second_nominal_sum) / 2
let lobe_one = vecmax(diagonal)
let lobe_two = vecmax(-diagonal)
let nominal_one = vecmax(nominal_diagonal)
let nominal_two = vecmax(-nominal_diagonal)
let hold_snm_mv = 1000 * lobe_one
if lobe_two < lobe_one
  let hold_snm_mv = 1000 * lobe_two
end
let hold_snm_nominal_mv = 1000 * nominal_one
if nominal_two < nominal_one
  let hold_snm_nominal_mv = 1000 * nominal_two
end
let lobe_offset_mv = 500 * (lobe_one - lobe_two)
print hold_snm_mv hold_snm_nominal_mv lobe_offset_mv
.endc
.end
