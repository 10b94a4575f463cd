* Write margin
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include ../cells/bitcell.sp
.param vdd=0.5 vddh=1.2

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* write bitline levels
* Each bitline is held by a source, as the margin is defined by the bitline level itself. WBL ramps from
* VDD to -100 mV while the cell holds Q high, then WBLB does the same with QB high, at 10 mV/us so that
* the trip point is tracked to well under 1 mV. Below 0 V the figure only tells how far a failing cell misses.
vwbl wbl 0 pwl(0 {vdd} 2u {vdd} '2u+(vdd+0.1)*100u' -0.1 '4u+(vdd+0.1)*100u' -0.1 '5u+(vdd+0.1)*100u' {vdd})
vwblb wblb 0 pwl(0 {vdd} '8u+(vdd+0.1)*100u' {vdd} '8u+(vdd+0.1)*200u' -0.1)

* sampled cell and its mismatch-free copy, row and column selected, read port idle
xcell wbl wblb vdd vdd vdd vdd vss vdd q qb vdd vss bitcell
xnominal wbl wblb vdd vdd vdd vdd vss vdd qn qbn vdd vss bitcell mismatch=0
.ic v(q)={vdd} v(qb)=0 v(qn)={vdd} v(qbn)=0

.control
save v(wbl) v(wblb) v(q) v(qb) v(qn) v(qbn)
tran 50n 150u

* split the run into its two ramps
let supply = @vvdd[dc]
let first_ramp = time lt (2u + (supply + 0.1) * 100u)
let second_ramp = time gt (8u + (supply + 0.1) * 100u)

* take the bitline level once each write has flipped the latch
* A write that never flips keeps the floor of the ramp, -100 mV.
let flipped = first_ramp * (v(q) lt v(qb))
let first = vecmax(flipped * v(wbl) + (1 - flipped) * (-0.1))
let flipped = second_ramp * (v(q) gt v(qb))
let second = vecmax(flipped * v(wblb) + (1 - flipped) * (-0.1))
let flipped = first_ramp * (v(qn) lt v(qbn))
let first_nominal = vecmax(flipped * v(wbl) + (1 - flipped) * (-0.1))
let flipped = second_ramp * (v(qn) gt v(qbn))
let second_nominal = vecmax(flipped * v(wblb) + (1 - flipped) * (-0.1))

* take the worse direction
let margin_mv = 1000 * first
if second < first
  let margin_mv = 1000 * second
end
let margin_nominal_mv = 1000 * first_nominal
if second_nominal < first_nominal
  let margin_nominal_mv = 1000 * second_nominal
end
print margin_mv margin_nominal_mv
.endc
.end
