* High-sigma column read
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/column.sp
.param vdd=0.5 vddh=1.2

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* The phase lines copy the first read of row 0 in the access bench at ss_cold, with the rising
* clock edge placed at 500 ns and the falling edge at 1 us. Each edge passes through its 10%, 50%
* and 90% points, timed from the clock's own crossing of half VDDH:
*   line      rise after the rising edge     fall after the falling edge (90%, 50%, 10%)
*   PRE_B     71.6  87.3 103.1 ns            275.4 284.3 292.4 ns
*   VEN0     100.0 118.6 137.3 ns             39.0  66.5  74.7 ns
*   RWL0     106.9 128.2 149.9 ns             39.5  67.5  77.8 ns
*   SAEW0     58.5  84.3 111.5 ns after the falling edge, falling at 226.7 232.1 236.0 ns
* RWL0 and the global SAE (rising at 57.0 73.9 92.4 ns) are read from the run of
* `signoff sim signoff/kunzite.toml access --corner ss_cold --samples 0` in the working tree on
* 2026-12-23. The column takes its word's VGND enable VEN0 and sense enable SAEW0, which that run
* does not record, so these and PRE_B come from a copy of its deck that saves them as well, run by
* ngspice alone to 3.4 us. Its RWL0 and SAE crossings are those of the signoff run.
* RWL0 rises as in the same sequence with the pins launched 200 ns before the rising edge, the
* shortest setup that the datasheet allows (`--at launch=300n` in the same working tree), where a
* late row decode holds it back by about 25 ns against the 10 ns launch (82.0 102.3 125.4 ns).
* Completion ends SAEW0 only once every group's output latch agrees with its rails, so a slow
* column holds it high. SAE therefore falls here 400 ns after the falling edge, with the macro's
* slope and PRE_B following it as in the macro, and the pair is judged 150 ns after SAE crosses
* half VDD, about when SAEW0 falls in the nominal macro.
vpre_b pre_b 0 pwl(0 0 567.7n 0 571.6n {0.1*vdd} 587.3n {0.5*vdd} 603.1n {0.9*vdd} 607.0n {vdd}
+ 1446.6n {vdd} 1448.7n {0.9*vdd} 1457.6n {0.5*vdd} 1465.7n {0.1*vdd} 1467.8n 0)
vven ven 0 pwl(0 0 595.3n 0 600.0n {0.1*vdd} 618.6n {0.5*vdd} 637.3n {0.9*vdd} 642.0n {vdd}
+ 1034.5n {vdd} 1039.0n {0.9*vdd} 1066.5n {0.5*vdd} 1074.7n {0.1*vdd} 1079.2n 0)
vrwl rwl0 0 pwl(0 0 601.5n 0 606.9n {0.1*vdd} 628.2n {0.5*vdd} 649.9n {0.9*vdd} 655.3n {vdd}
+ 1034.7n {vdd} 1039.5n {0.9*vdd} 1067.5n {0.5*vdd} 1077.8n {0.1*vdd} 1082.6n 0)
vsae sae 0 pwl(0 0 1051.9n 0 1058.5n {0.1*vdd} 1084.3n {0.5*vdd} 1111.5n {0.9*vdd} 1118.1n {vdd}
+ 1394.7n {vdd} 1400n {0.9*vdd} 1405.4n {0.5*vdd} 1409.3n {0.1*vdd} 1411.3n 0)
vidle idle_in 0 0
vhigh high_in 0 {vdd}
xdrive_idle idle idle_in vdd vss sg13g2_buf_1
xdrive_high high high_in vdd vss sg13g2_buf_1

* Two columns read row 0 as 1, so RBLB falls. Column 1 carries the slow read stack and column 2
* keeps the nominal one for comparison. Both carry the offset.
xcolumn1 high high idle rbl1 rblb1 vgnd1 pre_b sae ven
+ rwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ vdd vss column
xcolumn2 high high idle rbl2 rblb2 vgnd2 pre_b sae ven
+ rwl0 idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ vdd vss column

* column-mux inputs; the drawn column carries its own wiring
xmux1 out1 rbl1 vss vss vss vss vss vdd vss sg13g2_mux4_1
xmux1b outb1 rblb1 vss vss vss vss vss vdd vss sg13g2_mux4_1
xmux2 out2 rbl2 vss vss vss vss vss vdd vss sg13g2_mux4_1
xmux2b outb2 rblb2 vss vss vss vss vss vdd vss sg13g2_mux4_1

* Store 1 in the read cell and 0 in the 15 others, whose stacks then leak from the held rail RBL.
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
.ic v(xcolumn2.q0)={vdd} v(xcolumn2.qb0)=0
.ic v(xcolumn2.q1)=0 v(xcolumn2.qb1)={vdd}
.ic v(xcolumn2.q2)=0 v(xcolumn2.qb2)={vdd}
.ic v(xcolumn2.q3)=0 v(xcolumn2.qb3)={vdd}
.ic v(xcolumn2.q4)=0 v(xcolumn2.qb4)={vdd}
.ic v(xcolumn2.q5)=0 v(xcolumn2.qb5)={vdd}
.ic v(xcolumn2.q6)=0 v(xcolumn2.qb6)={vdd}
.ic v(xcolumn2.q7)=0 v(xcolumn2.qb7)={vdd}
.ic v(xcolumn2.q8)=0 v(xcolumn2.qb8)={vdd}
.ic v(xcolumn2.q9)=0 v(xcolumn2.qb9)={vdd}
.ic v(xcolumn2.q10)=0 v(xcolumn2.qb10)={vdd}
.ic v(xcolumn2.q11)=0 v(xcolumn2.qb11)={vdd}
.ic v(xcolumn2.q12)=0 v(xcolumn2.qb12)={vdd}
.ic v(xcolumn2.q13)=0 v(xcolumn2.qb13)={vdd}
.ic v(xcolumn2.q14)=0 v(xcolumn2.qb14)={vdd}
.ic v(xcolumn2.q15)=0 v(xcolumn2.qb15)={vdd}

.control
* size the shifts
* The read devices (W 0.4 um, L 0.18 um) take 3.3 sigma of the kit's threshold mismatch,
* 3.9 mV um over the root of W L (sg13g2_lv_nmos_delvto_mm), 14.5 mV, so 48.0 mV slow.
* The sense device that pulls RBLB down takes 32.6 mV, so that the sense amplifier needs RBL
* 31.8 mV above RBLB to resolve this read: the offset bench's own reading at ss_cold (0.95 mV in
* `signoff sim signoff/kunzite.toml offset --corner ss_cold --samples 0`, working tree,
* 2026-12-23) plus 3 sigma of the 10.304 mV that it gives over 20 samples in the CI run at
* commit e62149e. A copy of that offset deck with the same shift, run by ngspice alone, read 31.8 mV.
let read_shift = 3.3 * 0.0039 / sqrt(0.4 * 0.18)
let sense_shift = 0.0326

* find the devices by their nodes in the extracted column
* The extractor renumbers devices, so each one is picked by its nodes: the stack of cell 0 on RBLB
* (both devices touch its node xcell0_rqb) and the pair device with drain RBLB and gate RBL. The
* alter lines go to a file that is sourced. Sourcing loads that file as a second, empty circuit,
* so the file first selects the bench again (circuit 2).
echo s/ .*/.nsg13_lv_nmos[delvto] = $&read_shift/ > read_shift.sed
echo s/^X/alter @n.xcolumn1.x/ >> read_shift.sed
echo s/ .*/.nsg13_lv_nmos[delvto] = $&sense_shift/ > sense_shift.sed
echo s/^X/alter @n.xcolumnN.x/ >> sense_shift.sed
echo /^X[0-9]* RBLB RBL xsense_amp_tail /p > sense_device.sed
echo /^X[0-9]* xsense_amp_tail RBL RBLB /p >> sense_device.sed
echo s/^/let read_devices = / > read_count.sed
echo s/^/let sense_devices = / > sense_count.sed
echo * shifted devices > shift.cir
echo .control >> shift.cir
echo setcirc 2 >> shift.cir
shell grep -w xcell0_rqb cells.spice | grep ^X | sed -f read_shift.sed | tee -a shift.cir
shell sed -n -f sense_device.sed cells.spice | sed -f sense_shift.sed | sed s/columnN/column1/ | tee -a shift.cir
shell sed -n -f sense_device.sed cells.spice | sed -f sense_shift.sed | sed s/columnN/column2/ | tee -a shift.cir
shell grep -w xcell0_rqb cells.spice | grep -c ^X | sed -f read_count.sed | tee -a shift.cir
shell sed -n -f sense_device.sed cells.spice | grep -c . | sed -f sense_count.sed | tee -a shift.cir
echo .endc >> shift.cir
let read_devices = 0
let sense_devices = 0
source shift.cir

* read once
save v(sae) v(rbl1) v(rblb1) v(rbl2) v(rblb2)
tran 0.5n 1.6u
let supply = @vvdd[dc]
let half = supply / 2
let side1 = v(rbl1) - v(rblb1)
let side2 = v(rbl2) - v(rblb2)

* pair at the SAE crossing and 150 ns later
let sense_time = 0
meas tran sense_time when v(sae)=$&half rise=1
let judge_time = sense_time + 150n
let swing1 = 0
let swing2 = 0
let resolved1 = 0
meas tran swing1 find side1 at=$&sense_time
meas tran swing2 find side2 at=$&sense_time
meas tran resolved1 find side1 at=$&judge_time
let low = 0.1 * supply
let resolve = 1
meas tran resolve trig v(sae) val=$&half rise=1 targ v(rblb1) val=$&low fall=1

* Print no figure unless every shifted device was found and SAE fired.
if (read_devices eq 2) and (sense_devices eq 1) and (sense_time gt 1u)
  let swing_mv = 1000 * swing1
  let swing_nominal_mv = 1000 * swing2
  let resolve_ns = 1e9 * resolve
  let errors = resolved1 lt half
  print swing_mv swing_nominal_mv resolve_ns errors
else
  echo shifted devices or SAE not found: read_devices $&read_devices sense_devices $&sense_devices sense_time $&sense_time
end
.endc
.end
