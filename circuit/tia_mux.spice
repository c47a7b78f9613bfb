.subckt tia_mux VDD VSS TEST VOUT PAD_VOUT PAD_TGT CMP_REF

* test inverter
* pfets at l=0.35 to avoid the 0.15 um pfet's off leakage at ff and 85 C
XM1 TEST_B TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 TEST_B TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output to pad
* R_iso sits at VOUT, so the gate's junctions and the 20 pF pad hang behind 200 kOhm
XR1 VOUT ISO VSS sky130_fd_pr__res_xhigh_po w=1.41 l=141
* lvt gates, since a standard-Vt pair is nearly off near 0.9 V at 1.62 V and -40 C
XM3 ISO TEST PAD_VOUT VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 ISO TEST_B PAD_VOUT VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* target to comparator reference
XM5 PAD_TGT TEST CMP_REF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 PAD_TGT TEST_B CMP_REF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reference hold in normal mode
XM7 CMP_REF TEST_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* kickback reservoir, 3.0 pF to match the 3.2 pF on VOUT
XC1 CMP_REF VSS sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6

* wire estimates
CWISO ISO VSS 5f
CWREF CMP_REF VSS 10f

.ends tia_mux
