Kunzite-SRAM read energy bench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/kunzite_sram_split.sp
.param vdd=0.5 vddh=1.2 tclk=1u

* supplies: one source a block kind, so that each block's share is measured and the macro's
* current is their sum. (Zero-volt meters in series with one source made the run from .ic about
* ten times slower.)
vs_control vdd_control 0 {vdd}
vs_decoder vdd_decoder 0 {vdd}
vs_wordline_driver vdd_wordline_driver 0 {vdd}
vs_column_select_driver vdd_column_select_driver 0 {vdd}
vs_write_driver vdd_write_driver 0 {vdd}
vs_array vdd_array 0 {vdd}
vs_column_mux vdd_column_mux 0 {vdd}
vs_output_latch vdd_output_latch 0 {vdd}
vs_level_shifter vdd_level_shifter 0 {vdd}
vs_decoupling vdd_decoupling 0 {vdd}
vvddh vddh 0 {vddh}

* the macro with one supply a block kind, and the 10 fF pin loads
xsplit clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 oe q0 q1 q2 q3 vdd_control vdd_decoder vdd_wordline_driver vdd_column_select_driver vdd_write_driver vdd_array vdd_column_mux vdd_output_latch vdd_level_shifter vdd_decoupling vddh 0 kunzite_sram_split
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

* an idle cycle, then reads of 1111, 0000, 1111 and 0000
.include ../tests/cases/energy_stimulus.sp

.tran 10n {stop_time} uic

* charge per block in each read cycle, from its rising edge to the next, precharge included
.meas tran q1_control integ i(vs_control) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_control_fc param='-q1_control*1e15'
.meas tran q1_decoder integ i(vs_decoder) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_decoder_fc param='-q1_decoder*1e15'
.meas tran q1_wordline_driver integ i(vs_wordline_driver) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_wordline_driver_fc param='-q1_wordline_driver*1e15'
.meas tran q1_column_select_driver integ i(vs_column_select_driver) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_column_select_driver_fc param='-q1_column_select_driver*1e15'
.meas tran q1_write_driver integ i(vs_write_driver) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_write_driver_fc param='-q1_write_driver*1e15'
.meas tran q1_array integ i(vs_array) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_array_fc param='-q1_array*1e15'
.meas tran q1_column_mux integ i(vs_column_mux) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_column_mux_fc param='-q1_column_mux*1e15'
.meas tran q1_output_latch integ i(vs_output_latch) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_output_latch_fc param='-q1_output_latch*1e15'
.meas tran q1_level_shifter integ i(vs_level_shifter) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_level_shifter_fc param='-q1_level_shifter*1e15'
.meas tran q1_decoupling integ i(vs_decoupling) from={1.5*tclk} to={2.5*tclk}
.meas tran read1_decoupling_fc param='-q1_decoupling*1e15'
.meas tran charge1 param='q1_control+q1_decoder+q1_wordline_driver+q1_column_select_driver+q1_write_driver+q1_array+q1_column_mux+q1_output_latch+q1_level_shifter+q1_decoupling'
.meas tran q2_control integ i(vs_control) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_control_fc param='-q2_control*1e15'
.meas tran q2_decoder integ i(vs_decoder) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_decoder_fc param='-q2_decoder*1e15'
.meas tran q2_wordline_driver integ i(vs_wordline_driver) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_wordline_driver_fc param='-q2_wordline_driver*1e15'
.meas tran q2_column_select_driver integ i(vs_column_select_driver) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_column_select_driver_fc param='-q2_column_select_driver*1e15'
.meas tran q2_write_driver integ i(vs_write_driver) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_write_driver_fc param='-q2_write_driver*1e15'
.meas tran q2_array integ i(vs_array) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_array_fc param='-q2_array*1e15'
.meas tran q2_column_mux integ i(vs_column_mux) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_column_mux_fc param='-q2_column_mux*1e15'
.meas tran q2_output_latch integ i(vs_output_latch) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_output_latch_fc param='-q2_output_latch*1e15'
.meas tran q2_level_shifter integ i(vs_level_shifter) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_level_shifter_fc param='-q2_level_shifter*1e15'
.meas tran q2_decoupling integ i(vs_decoupling) from={2.5*tclk} to={3.5*tclk}
.meas tran read2_decoupling_fc param='-q2_decoupling*1e15'
.meas tran charge2 param='q2_control+q2_decoder+q2_wordline_driver+q2_column_select_driver+q2_write_driver+q2_array+q2_column_mux+q2_output_latch+q2_level_shifter+q2_decoupling'
.meas tran q3_control integ i(vs_control) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_decoder integ i(vs_decoder) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_wordline_driver integ i(vs_wordline_driver) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_column_select_driver integ i(vs_column_select_driver) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_write_driver integ i(vs_write_driver) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_array integ i(vs_array) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_column_mux integ i(vs_column_mux) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_output_latch integ i(vs_output_latch) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_level_shifter integ i(vs_level_shifter) from={3.5*tclk} to={4.5*tclk}
.meas tran q3_decoupling integ i(vs_decoupling) from={3.5*tclk} to={4.5*tclk}
.meas tran charge3 param='q3_control+q3_decoder+q3_wordline_driver+q3_column_select_driver+q3_write_driver+q3_array+q3_column_mux+q3_output_latch+q3_level_shifter+q3_decoupling'
.meas tran q4_control integ i(vs_control) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_decoder integ i(vs_decoder) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_wordline_driver integ i(vs_wordline_driver) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_column_select_driver integ i(vs_column_select_driver) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_write_driver integ i(vs_write_driver) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_array integ i(vs_array) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_column_mux integ i(vs_column_mux) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_output_latch integ i(vs_output_latch) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_level_shifter integ i(vs_level_shifter) from={4.5*tclk} to={5.5*tclk}
.meas tran q4_decoupling integ i(vs_decoupling) from={4.5*tclk} to={5.5*tclk}
.meas tran charge4 param='q4_control+q4_decoder+q4_wordline_driver+q4_column_select_driver+q4_write_driver+q4_array+q4_column_mux+q4_output_latch+q4_level_shifter+q4_decoupling'
.meas tran read_pj param='-min(min(charge1,charge2),min(charge3,charge4))*vdd*1e12'
.meas tran vddh_charge1 integ i(vvddh) from={1.5*tclk} to={2.5*tclk}
.meas tran vddh_charge2 integ i(vvddh) from={2.5*tclk} to={3.5*tclk}
.meas tran vddh_charge3 integ i(vvddh) from={3.5*tclk} to={4.5*tclk}
.meas tran vddh_charge4 integ i(vvddh) from={4.5*tclk} to={5.5*tclk}
.meas tran vddh_read_pj param='-min(min(vddh_charge1,vddh_charge2),min(vddh_charge3,vddh_charge4))*vddh*1e12'
.save i(vvddh) i(vs_control) i(vs_decoder) i(vs_wordline_driver) i(vs_column_select_driver) i(vs_write_driver) i(vs_array) i(vs_column_mux) i(vs_output_latch) i(vs_level_shifter) i(vs_decoupling)
.end
