* made up for the model bench's tests: a core whose schematic instantiates its op-amp, with its offset
* string, and trim network. The string is drawn at four widths, its lengths set by the kit's body law
* for a unit of 20 squares, a branch of 1270 and a bottom of 5000.
.subckt tia_bias VDD VSS PBIAS
XRD1 VDD ref1 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
XRD2 VDD ref2 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
XRD3 VDD ref3 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
XRD4 VDD ref4 VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
.ends tia_bias

.subckt tia_opamp VDD VSS INP INN OUT PBIAS RANGE_ON OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE
XRZ X XZ VSS sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
XRU5 INP U4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=866.6192
XRU4 U4 U3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=433.3392
XRU3 U3 U2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=216.6992
XRU2 U2 U1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=108.3792
XRU1 U1 U0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=54.2192
XRU0 U0 UH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=27.1392
XRUH UH OTAP VSS sky130_fd_pr__res_xhigh_po w=0.69 l=6.3992
XRLH OTAP L0 VSS sky130_fd_pr__res_xhigh_po w=0.5 l=4.37152
XRL0 L0 L1 VSS sky130_fd_pr__res_xhigh_po w=0.5 l=8.68384
XRL1 L1 L2 VSS sky130_fd_pr__res_xhigh_po w=0.5 l=17.30848
XRL2 L2 L3 VSS sky130_fd_pr__res_xhigh_po w=0.5 l=34.55776
XRL3 L3 L4 VSS sky130_fd_pr__res_xhigh_po w=0.5 l=69.05632
XRL4 L4 L5 VSS sky130_fd_pr__res_xhigh_po w=0.5 l=138.05344
XRL5 L5 OLO VSS sky130_fd_pr__res_xhigh_po w=0.5 l=276.04768
XRP2 INP OREF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=168.17344
XRP1 OREF OLO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=176.308
XRBOT OLO VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1355.8192
.ends tia_opamp

.subckt tia_trim VDD VSS IN OUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE RANGE_ON
XRB IN S5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4 S5 S4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3 S4 S3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
.ends tia_trim

.subckt tia_core VDD VSS VREF IN AOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE OFS5 OFS4 OFS3
+ OFS2 OFS1 OFS0 OFSPHASE
XAMP VDD VSS VREF IN AOUT PBIAS RANGE_ON OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE tia_opamp
XTRIM VDD VSS IN VOUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE RANGE_ON tia_trim
.ends tia_core
