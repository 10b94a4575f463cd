Kunzite-SRAM standby leakage bench
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/kunzite_sram_split.sp
.param vdd=0.55 vddh=1.32 tclk=1u

* Two copies of the macro, one stopped with the clock low and one with the clock high. Each has one
* source a block kind, so that each block's share is measured and the macro's current is their sum.
* (Zero-volt meters in series with one source made the run from .ic about ten times slower.)

* supplies of the macro stopped with the clock low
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

* supplies of the macro stopped with the clock high
vh_control vddhigh_control 0 {vdd}
vh_decoder vddhigh_decoder 0 {vdd}
vh_wordline_driver vddhigh_wordline_driver 0 {vdd}
vh_column_select_driver vddhigh_column_select_driver 0 {vdd}
vh_write_driver vddhigh_write_driver 0 {vdd}
vh_array vddhigh_array 0 {vdd}
vh_column_mux vddhigh_column_mux 0 {vdd}
vh_output_latch vddhigh_output_latch 0 {vdd}
vh_level_shifter vddhigh_level_shifter 0 {vdd}
vh_decoupling vddhigh_decoupling 0 {vdd}
vvddh_high vddh_high 0 {vddh}

* both macros and their 10 fF pin loads
xsplit clk en we a0 a1 a2 a3 a4 a5 d0 d1 d2 d3 oe q0 q1 q2 q3 vdd_control vdd_decoder vdd_wordline_driver vdd_column_select_driver vdd_write_driver vdd_array vdd_column_mux vdd_output_latch vdd_level_shifter vdd_decoupling vddh 0 kunzite_sram_split
xhigh clk_high en_high we_high a0_high a1_high a2_high a3_high a4_high a5_high d0_high d1_high d2_high d3_high oe_high q0_high q1_high q2_high q3_high vddhigh_control vddhigh_decoder vddhigh_wordline_driver vddhigh_column_select_driver vddhigh_write_driver vddhigh_array vddhigh_column_mux vddhigh_output_latch vddhigh_level_shifter vddhigh_decoupling vddh_high 0 kunzite_sram_split
cq0 q0 0 10f
cq0_high q0_high 0 10f
cq1 q1 0 10f
cq1_high q1_high 0 10f
cq2 q2 0 10f
cq2_high q2_high 0 10f
cq3 q3 0 10f
cq3_high q3_high 0 10f

* One idle cycle from seeded random states. The first macro then stops with the clock low, the
* second with the clock high and the address, data and WE pins high. EN and OE stay low in both.
.include ../tests/cases/leakage_stimulus.sp

* standby current per block after a microsecond of settling, from the last clock edge of each macro
.tran 10n 4.5u uic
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
.meas tran leak_high_control_a avg i(vh_control) from=3.5u to=4.5u
.meas tran leak_high_control_na param='-leak_high_control_a*1e9'
.meas tran leak_high_decoder_a avg i(vh_decoder) from=3.5u to=4.5u
.meas tran leak_high_decoder_na param='-leak_high_decoder_a*1e9'
.meas tran leak_high_wordline_driver_a avg i(vh_wordline_driver) from=3.5u to=4.5u
.meas tran leak_high_wordline_driver_na param='-leak_high_wordline_driver_a*1e9'
.meas tran leak_high_column_select_driver_a avg i(vh_column_select_driver) from=3.5u to=4.5u
.meas tran leak_high_column_select_driver_na param='-leak_high_column_select_driver_a*1e9'
.meas tran leak_high_write_driver_a avg i(vh_write_driver) from=3.5u to=4.5u
.meas tran leak_high_write_driver_na param='-leak_high_write_driver_a*1e9'
.meas tran leak_high_array_a avg i(vh_array) from=3.5u to=4.5u
.meas tran leak_high_array_na param='-leak_high_array_a*1e9'
.meas tran leak_high_column_mux_a avg i(vh_column_mux) from=3.5u to=4.5u
.meas tran leak_high_column_mux_na param='-leak_high_column_mux_a*1e9'
.meas tran leak_high_output_latch_a avg i(vh_output_latch) from=3.5u to=4.5u
.meas tran leak_high_output_latch_na param='-leak_high_output_latch_a*1e9'
.meas tran leak_high_level_shifter_a avg i(vh_level_shifter) from=3.5u to=4.5u
.meas tran leak_high_level_shifter_na param='-leak_high_level_shifter_a*1e9'
.meas tran leak_high_decoupling_a avg i(vh_decoupling) from=3.5u to=4.5u
.meas tran leak_high_decoupling_na param='-leak_high_decoupling_a*1e9'
.meas tran standby_na param='leak_control_na+leak_decoder_na+leak_wordline_driver_na+leak_column_select_driver_na+leak_write_driver_na+leak_array_na+leak_column_mux_na+leak_output_latch_na+leak_level_shifter_na+leak_decoupling_na'
.meas tran standby_clock_high_na param='leak_high_control_na+leak_high_decoder_na+leak_high_wordline_driver_na+leak_high_column_select_driver_na+leak_high_write_driver_na+leak_high_array_na+leak_high_column_mux_na+leak_high_output_latch_na+leak_high_level_shifter_na+leak_high_decoupling_na'
.meas tran standby_worst_na param='max(standby_na,standby_clock_high_na)'
.meas tran vddh_a avg i(vvddh) from=3u to=4u
.meas tran vddh_standby_na param='-vddh_a*1e9'
.meas tran vddh_high_a avg i(vvddh_high) from=3.5u to=4.5u
.meas tran vddh_standby_high_na param='-vddh_high_a*1e9'
.save i(vvddh) i(vvddh_high) i(vs_control) i(vs_decoder) i(vs_wordline_driver) i(vs_column_select_driver) i(vs_write_driver) i(vs_array) i(vs_column_mux) i(vs_output_latch) i(vs_level_shifter) i(vs_decoupling) i(vh_control) i(vh_decoder) i(vh_wordline_driver) i(vh_column_select_driver) i(vh_write_driver) i(vh_array) i(vh_column_mux) i(vh_output_latch) i(vh_level_shifter) i(vh_decoupling)
.end
