Kunzite-SRAM standby leakage bench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/kunzite_sram_split.sp
.param vdd=0.55 vddh=1.32 tclk=1u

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

* one idle cycle from seeded random states, then the clock stops low with EN and OE low
.include ../tests/cases/leakage_stimulus.sp

* standby current per block, after a microsecond of settling, and their sum
.tran 10n 4u uic
.meas tran leak_control_a avg i(vs_control) from=3u to=4u
.meas tran leak_control_na param='-leak_control_a*1e9'
.meas tran leak_decoder_a avg i(vs_decoder) from=3u to=4u
.meas tran leak_decoder_na param='-leak_decoder_a*1e9'
.meas tran leak_wordline_driver_a avg i(vs_wordline_driver) from=3u to=4u
.meas tran leak_wordline_driver_na param='-leak_wordline_driver_a*1e9'
.meas tran leak_column_select_driver_a avg i(vs_column_select_driver) from=3u to=4u
.meas tran leak_column_select_driver_na param='-leak_column_select_driver_a*1e9'
.meas tran leak_write_driver_a avg i(vs_write_driver) from=3u to=4u
.meas tran leak_write_driver_na param='-leak_write_driver_a*1e9'
.meas tran leak_array_a avg i(vs_array) from=3u to=4u
.meas tran leak_array_na param='-leak_array_a*1e9'
.meas tran leak_column_mux_a avg i(vs_column_mux) from=3u to=4u
.meas tran leak_column_mux_na param='-leak_column_mux_a*1e9'
.meas tran leak_output_latch_a avg i(vs_output_latch) from=3u to=4u
.meas tran leak_output_latch_na param='-leak_output_latch_a*1e9'
.meas tran leak_level_shifter_a avg i(vs_level_shifter) from=3u to=4u
.meas tran leak_level_shifter_na param='-leak_level_shifter_a*1e9'
.meas tran leak_decoupling_a avg i(vs_decoupling) from=3u to=4u
.meas tran leak_decoupling_na param='-leak_decoupling_a*1e9'
.meas tran standby_na param='leak_control_na+leak_decoder_na+leak_wordline_driver_na+leak_column_select_driver_na+leak_write_driver_na+leak_array_na+leak_column_mux_na+leak_output_latch_na+leak_level_shifter_na+leak_decoupling_na'
.meas tran vddh_a avg i(vvddh) from=3u to=4u
.meas tran vddh_standby_na param='-vddh_a*1e9'
.save i(vvddh) i(vs_control) i(vs_decoder) i(vs_wordline_driver) i(vs_column_select_driver) i(vs_write_driver) i(vs_array) i(vs_column_mux) i(vs_output_latch) i(vs_level_shifter) i(vs_decoupling)
.end
