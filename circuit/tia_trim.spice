.subckt tia_trim VDD VSS IN OUT TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH

* every segment is made of units of res_xhigh_po w=1.41 l=29.735, 43.75 k at tt with its heads
* w=1.41 keeps the poly width corner under 0.8% of R

* rbase, 32 units, 1.40 Meg
XRB0 IN B1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB1 B1 B2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB2 B2 B3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB3 B3 B4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB4 B4 B5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB5 B5 B6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB6 B6 B7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB7 B7 B8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB8 B8 B9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB9 B9 B10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB10 B10 B11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB11 B11 B12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB12 B12 B13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB13 B13 B14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB14 B14 B15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB15 B15 B16 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB16 B16 B17 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB17 B17 B18 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB18 B18 B19 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB19 B19 B20 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB20 B20 B21 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB21 B21 B22 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB22 B22 B23 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB23 B23 B24 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB24 B24 B25 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB25 B25 B26 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB26 B26 B27 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB27 B27 B28 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB28 B28 B29 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB29 B29 B30 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB30 B30 B31 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRB31 B31 S5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* binary segments of 16, 8, 4, 2 and 1 units, one step 2.2% of 2 Meg at tt
XR4_0 S5 T4_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_1 T4_1 T4_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_2 T4_2 T4_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_3 T4_3 T4_4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_4 T4_4 T4_5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_5 T4_5 T4_6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_6 T4_6 T4_7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_7 T4_7 T4_8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_8 T4_8 T4_9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_9 T4_9 T4_10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_10 T4_10 T4_11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_11 T4_11 T4_12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_12 T4_12 T4_13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_13 T4_13 T4_14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_14 T4_14 T4_15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR4_15 T4_15 S4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3_0 S4 T3_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3_1 T3_1 T3_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3_2 T3_2 T3_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3_3 T3_3 T3_4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3_4 T3_4 T3_5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3_5 T3_5 T3_6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3_6 T3_6 T3_7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR3_7 T3_7 S3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR2_0 S3 T2_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR2_1 T2_1 T2_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR2_2 T2_2 T2_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR2_3 T2_3 S2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR1_0 S2 T1_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR1_1 T1_1 S1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XR0_0 S1 S0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* half step, two units in parallel, shorted during the search so the kept code rounds to the nearest step
XRH0 S0 OUT VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRH1 S0 OUT VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* segment shorts, on when the bit is low
* lvt pairs, since a standard pair reaches hundreds of kohm near 1 V at 1.62 V and -40 C; ron under 2 k there
XMN4 S5 TRIM4_N S4 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP4 S5 TRIM4 S4 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIN4 TRIM4_N TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP4 TRIM4_N TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMN3 S4 TRIM3_N S3 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP3 S4 TRIM3 S3 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIN3 TRIM3_N TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP3 TRIM3_N TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMN2 S3 TRIM2_N S2 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP2 S3 TRIM2 S2 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIN2 TRIM2_N TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP2 TRIM2_N TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMN1 S2 TRIM1_N S1 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP1 S2 TRIM1 S1 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIN1 TRIM1_N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP1 TRIM1_N TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

XMN0 S1 TRIM0_N S0 VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMP0 S1 TRIM0 S0 VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMIN0 TRIM0_N TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP0 TRIM0_N TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* half-step short, on while SEARCH is high
* inverter pfets at l=0.35, since the 0.15 um pfet leaks tens of nA a um when off at ff and 85 C
XMNH S0 SEARCH OUT VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPH S0 SEARCH_N OUT VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMINH SEARCH_N SEARCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIPH SEARCH_N SEARCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cf, 1.0 pF with its top plate on IN so the bottom plate's substrate load sits on the driven side
XCF IN OUT sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

.ends
