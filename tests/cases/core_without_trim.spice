* made up for the model bench's tests: a core whose schematic has lost its trim network
.subckt tia_bias VDD VSS PBIAS
XRD1 VDD ref1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
XRD2 VDD ref2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
XRD3 VDD ref3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
XRD4 VDD ref4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
.ends tia_bias

.subckt tia_opamp VDD VSS INP INN OUT PBIAS RANGE_ON OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE
XRZ X XZ VSS sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
.ends tia_opamp

.subckt tia_trim VDD VSS IN OUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE RANGE_ON
XRB IN S5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4 S5 S4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3 S4 S3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
.ends tia_trim

.subckt tia_core VDD VSS VREF IN AOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE OFS5 OFS4 OFS3
+ OFS2 OFS1 OFS0 OFSPHASE
XAMP VDD VSS VREF IN AOUT PBIAS RANGE_ON OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE tia_opamp
.ends tia_core
