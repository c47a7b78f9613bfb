* trim and offset search controller in d_cosim (Icarus), kit buffers on its outputs

.subckt tia_controller VDD VSS CLK RST_N TEST START MODE COMP TRIM_SET4 TRIM_SET3 TRIM_SET2 TRIM_SET1
+ TRIM_SET0 OFS_SET5 OFS_SET4 OFS_SET3 OFS_SET2 OFS_SET1 OFS_SET0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 DONE SEARCH HOLD1 OFSPHASE

* input bridges
* The bridges are referenced to ground, so VSS must be the ground node.
ainputs [CLK RST_N TEST START MODE COMP TRIM_SET4 TRIM_SET3 TRIM_SET2 TRIM_SET1 TRIM_SET0
+ OFS_SET5 OFS_SET4 OFS_SET3 OFS_SET2 OFS_SET1 OFS_SET0]
+ [d_clk d_rst_n d_test d_start d_mode d_comp d_set4 d_set3 d_set2 d_set1 d_set0
+ d_ofs_set5 d_ofs_set4 d_ofs_set3 d_ofs_set2 d_ofs_set1 d_ofs_set0] tia_controller_in
.model tia_controller_in adc_bridge in_low={vdd/2} in_high={vdd/2}

* search logic
* Keep the path in lower case, because ngspice lowers the case of sim_args. A file that
* is not found only prints a message, and the outputs then stay low for the whole run.
* The delay is 10 ns because the default 1 ns draws a warning of an impossible delay for
* the reset values that Icarus gives at time zero.
acore [d_clk d_rst_n d_test d_start d_mode d_comp d_set4 d_set3 d_set2 d_set1 d_set0
+ d_ofs_set5 d_ofs_set4 d_ofs_set3 d_ofs_set2 d_ofs_set1 d_ofs_set0]
+ [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ofs5 d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0
+ d_done d_search d_hold1 d_ofsphase] tia_controller_core
.model tia_controller_core d_cosim simulation="ivlng" delay=10n sim_args=["$ROOT/build/cosim/tia_search_cosim.vvp"]

* output bridges
aoutputs [d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_ofs5 d_ofs4 d_ofs3 d_ofs2 d_ofs1 d_ofs0
+ d_done d_search d_hold1 d_ofsphase]
+ [a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_ofs5 a_ofs4 a_ofs3 a_ofs2 a_ofs1 a_ofs0
+ a_done a_search a_hold1 a_ofsphase] tia_controller_out
.model tia_controller_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1n t_fall=1n

* kit drivers
xdrive4 a_trim4 VSS VSS VDD VDD TRIM4 sky130_fd_sc_hd__buf_2
xdrive3 a_trim3 VSS VSS VDD VDD TRIM3 sky130_fd_sc_hd__buf_2
xdrive2 a_trim2 VSS VSS VDD VDD TRIM2 sky130_fd_sc_hd__buf_2
xdrive1 a_trim1 VSS VSS VDD VDD TRIM1 sky130_fd_sc_hd__buf_2
xdrive0 a_trim0 VSS VSS VDD VDD TRIM0 sky130_fd_sc_hd__buf_2
xdrive_ofs5 a_ofs5 VSS VSS VDD VDD OFS5 sky130_fd_sc_hd__buf_2
xdrive_ofs4 a_ofs4 VSS VSS VDD VDD OFS4 sky130_fd_sc_hd__buf_2
xdrive_ofs3 a_ofs3 VSS VSS VDD VDD OFS3 sky130_fd_sc_hd__buf_2
xdrive_ofs2 a_ofs2 VSS VSS VDD VDD OFS2 sky130_fd_sc_hd__buf_2
xdrive_ofs1 a_ofs1 VSS VSS VDD VDD OFS1 sky130_fd_sc_hd__buf_2
xdrive_ofs0 a_ofs0 VSS VSS VDD VDD OFS0 sky130_fd_sc_hd__buf_2
xdrive_done a_done VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
xdrive_search a_search VSS VSS VDD VDD SEARCH sky130_fd_sc_hd__buf_2
xdrive_hold1 a_hold1 VSS VSS VDD VDD HOLD1 sky130_fd_sc_hd__buf_2
xdrive_ofsphase a_ofsphase VSS VSS VDD VDD OFSPHASE sky130_fd_sc_hd__buf_2

.ends tia_controller
