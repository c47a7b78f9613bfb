* made up for the model bench's tests: a flat core that names S5..S0 through xtrim, and no trim instance
.subckt tia_core VDD VSS VREF IN AOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE OFS5 OFS4 OFS3
+ OFS2 OFS1 OFS0 OFSPHASE
X0 IN xtrim.s5 VSS sky130_fd_pr__res_xhigh_po_1p41 l=29.735
X1 xtrim.s5 xtrim.s4 VSS sky130_fd_pr__res_xhigh_po_1p41 l=29.735
X2 xtrim.s4 xtrim.s3 VSS sky130_fd_pr__res_xhigh_po_1p41 l=29.735
X3 xtrim.s3 xtrim.s2 VSS sky130_fd_pr__res_xhigh_po_1p41 l=29.735
X4 xtrim.s2 xtrim.s1 VSS sky130_fd_pr__res_xhigh_po_1p41 l=29.735
X5 xtrim.s1 xtrim.s0 VSS sky130_fd_pr__res_xhigh_po_1p41 l=29.735
X6 xtrim.s0 VOUT VSS sky130_fd_pr__res_xhigh_po_1p41 l=14.5
.ends
