Kunzite-SRAM access-time bench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/kunzite_sram.sp
.param vdd=0.5 vddh=1.2 tclk=1u

* Launch the pins 200 ns before the rising edge, the shortest setup of the datasheet, so that the
* access time and the pin setup come from one run.
.param launch='tclk/2-200n'

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* macro with the 10 fF pin loads
xdut clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 oe q0 q1 q2 q3 vdd vddh 0 kunzite_sram
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* pins and cell contents: writes, then reads that flip Q
.include ../tests/cases/access_stimulus.sp

* conditions for the readout
.meas tran tclk_s param='tclk'
.meas tran vdd_v param='vdd'
.meas tran vddh_v param='vddh'

* A 5 ns maximum step and the default trtol. With a 10 ns step, runs at ss_cold stopped with
* 'Timestep too small' at 3.18 us, in the completion of the first read after a write, on some
* netlists of the control block. With trtol 20, as in the array bench, the run at tt and 0.40 V
* stopped at 3.06 us (see the notes on the cold array runs and on pin setup).
.tran 5n {stop_time} uic
.save v(q0) v(q1) v(q2) v(q3) v(clk) v(xdut.sae) v(xdut.ql0) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3) v(xdut.mxb0) v(xdut.mxb1) v(xdut.mxb2) v(xdut.mxb3)
.save v(xdut.selb0) v(xdut.selb1) v(xdut.selb2) v(xdut.selb3) v(xdut.ql1) v(xdut.ql2) v(xdut.ql3)
.save v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.rblb0) v(xdut.rblb1) v(xdut.rblb2) v(xdut.rblb3) v(xdut.rblb4) v(xdut.rblb5) v(xdut.rblb6) v(xdut.rblb7) v(xdut.rblb8) v(xdut.rblb9) v(xdut.rblb10) v(xdut.rblb11) v(xdut.rblb12) v(xdut.rblb13) v(xdut.rblb14) v(xdut.rblb15)

.control
run
set wr_singlescale
set wr_vecnames
wrdata access_waves.txt v(q0) v(q1) v(q2) v(q3) v(clk) v(xdut.sae) v(xdut.ql0) v(xdut.mx0) v(xdut.mx1) v(xdut.mx2) v(xdut.mx3) v(xdut.mxb0) v(xdut.mxb1) v(xdut.mxb2) v(xdut.mxb3) v(xdut.rbl0) v(xdut.rbl1) v(xdut.rbl2) v(xdut.rbl3) v(xdut.rbl4) v(xdut.rbl5) v(xdut.rbl6) v(xdut.rbl7) v(xdut.rbl8) v(xdut.rbl9) v(xdut.rbl10) v(xdut.rbl11) v(xdut.rbl12) v(xdut.rbl13) v(xdut.rbl14) v(xdut.rbl15) v(xdut.rblb0) v(xdut.rblb1) v(xdut.rblb2) v(xdut.rblb3) v(xdut.rblb4) v(xdut.rblb5) v(xdut.rblb6) v(xdut.rblb7) v(xdut.rblb8) v(xdut.rblb9) v(xdut.rblb10) v(xdut.rblb11) v(xdut.rblb12) v(xdut.rblb13) v(xdut.rblb14) v(xdut.rblb15) v(xdut.selb0) v(xdut.selb1) v(xdut.selb2) v(xdut.selb3) v(xdut.ql1) v(xdut.ql2) v(xdut.ql3)
* Report the CPU time, then quit, since batch mode would otherwise run the analysis again
rusage all
quit
.endc
.end
