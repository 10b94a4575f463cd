Kunzite-SRAM whole-array bench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/kunzite_sram.sp
.param vdd=0.5 vddh=1.2 tclk=1u

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* macro with the 10 fF pin loads
xdut clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 oe q0 q1 q2 q3 vdd vddh 0 kunzite_sram
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* pins, cell contents and end-state measures
.include ../tests/cases/array_stimulus.sp

* conditions for the readout
.meas tran tclk_s param='tclk'
.meas tran vdd_v param='vdd'
.meas tran vddh_v param='vddh'

* A 5 ns maximum step and the default trtol. With the 10 ns step of the 29-cycle sequence, the
* 21-cycle sequence stopped with 'Timestep too small' at ss_cold at 14.18 us, as a read completed,
* where the access bench had stopped at 3.18 us before it took the 5 ns step. Each such stop is a
* Newton iterate that is NaN at every node; faster settings (trtol 20, reltol 1e-3) stopped runs at
* other corners (see the note on the cold array runs).
.tran 5n {stop_time} uic

.save v(q0) v(q1) v(q2) v(q3) v(clk) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15) v(xdut.wcs0) v(xdut.wcs1) v(xdut.wcs2) v(xdut.wcs3)
.save v(xdut.sae) v(xdut.selb0) v(xdut.selb1) v(xdut.selb2) v(xdut.selb3) v(xdut.ql0) v(xdut.ql1) v(xdut.ql2) v(xdut.ql3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3) v(xdut.mxb0) v(xdut.mxb1) v(xdut.mxb2) v(xdut.mxb3) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.rblb0) v(xdut.rblb1) v(xdut.rblb2) v(xdut.rblb3) v(xdut.rblb4) v(xdut.rblb5) v(xdut.rblb6) v(xdut.rblb7) v(xdut.rblb8) v(xdut.rblb9) v(xdut.rblb10) v(xdut.rblb11) v(xdut.rblb12) v(xdut.rblb13) v(xdut.rblb14) v(xdut.rblb15)

.control
run
set wr_singlescale
set wr_vecnames
wrdata array_waves.txt v(q0) v(q1) v(q2) v(q3) v(clk) v(xdut.rwl0) v(xdut.rwl1) v(xdut.rwl2) v(xdut.rwl3) v(xdut.rwl4) v(xdut.rwl5) v(xdut.rwl6) v(xdut.rwl7) v(xdut.rwl8) v(xdut.rwl9) v(xdut.rwl10) v(xdut.rwl11) v(xdut.rwl12) v(xdut.rwl13) v(xdut.rwl14) v(xdut.rwl15) v(xdut.wwl0) v(xdut.wwl1) v(xdut.wwl2) v(xdut.wwl3) v(xdut.wwl4) v(xdut.wwl5) v(xdut.wwl6) v(xdut.wwl7) v(xdut.wwl8) v(xdut.wwl9) v(xdut.wwl10) v(xdut.wwl11) v(xdut.wwl12) v(xdut.wwl13) v(xdut.wwl14) v(xdut.wwl15) v(xdut.wcs0) v(xdut.wcs1) v(xdut.wcs2) v(xdut.wcs3) v(xdut.sae) v(xdut.selb0) v(xdut.selb1) v(xdut.selb2) v(xdut.selb3) v(xdut.ql0) v(xdut.ql1) v(xdut.ql2) v(xdut.ql3) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3) v(xdut.mxb0) v(xdut.mxb1) v(xdut.mxb2) v(xdut.mxb3) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.rblb0) v(xdut.rblb1) v(xdut.rblb2) v(xdut.rblb3) v(xdut.rblb4) v(xdut.rblb5) v(xdut.rblb6) v(xdut.rblb7) v(xdut.rblb8) v(xdut.rblb9) v(xdut.rblb10) v(xdut.rblb11) v(xdut.rblb12) v(xdut.rblb13) v(xdut.rblb14) v(xdut.rblb15)
* Report the CPU time, then quit, since batch mode would otherwise run the analysis again
rusage all
quit
.endc
.end
