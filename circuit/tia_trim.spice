.subckt tia_trim VDD VSS IN OUT VREF TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE RANGE_ON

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

* range 2, 200 k: a copy of the network at a ninth, in parallel through the RANGE switch
* every element is made of the range-1 unit in series and parallel, so heads and width track exactly
* base, 5 || 13 units, 65/18 of a unit: rbase and the half step over nine
XRQBA_0 IN RQBA_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBA_1 RQBA_1 RQBA_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBA_2 RQBA_2 RQBA_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBA_3 RQBA_3 RQBA_4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBA_4 RQBA_4 Q5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_0 IN RQBB_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_1 RQBB_1 RQBB_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_2 RQBB_2 RQBB_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_3 RQBB_3 RQBB_4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_4 RQBB_4 RQBB_5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_5 RQBB_5 RQBB_6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_6 RQBB_6 RQBB_7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_7 RQBB_7 RQBB_8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_8 RQBB_8 RQBB_9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_9 RQBB_9 RQBB_10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_10 RQBB_10 RQBB_11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_11 RQBB_11 RQBB_12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQBB_12 RQBB_12 Q5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* 16/9 of a unit, 2 || 16
XRQ4A_0 Q5 RQ4A_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4A_1 RQ4A_1 Q4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_0 Q5 RQ4B_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_1 RQ4B_1 RQ4B_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_2 RQ4B_2 RQ4B_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_3 RQ4B_3 RQ4B_4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_4 RQ4B_4 RQ4B_5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_5 RQ4B_5 RQ4B_6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_6 RQ4B_6 RQ4B_7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_7 RQ4B_7 RQ4B_8 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_8 RQ4B_8 RQ4B_9 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_9 RQ4B_9 RQ4B_10 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_10 RQ4B_10 RQ4B_11 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_11 RQ4B_11 RQ4B_12 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_12 RQ4B_12 RQ4B_13 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_13 RQ4B_13 RQ4B_14 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_14 RQ4B_14 RQ4B_15 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ4B_15 RQ4B_15 Q4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* 8/9, 1 || 8
XRQ3A_0 Q4 Q3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ3B_0 Q4 RQ3B_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ3B_1 RQ3B_1 RQ3B_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ3B_2 RQ3B_2 RQ3B_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ3B_3 RQ3B_3 RQ3B_4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ3B_4 RQ3B_4 RQ3B_5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ3B_5 RQ3B_5 RQ3B_6 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ3B_6 RQ3B_6 RQ3B_7 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ3B_7 RQ3B_7 Q3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* 4/9, 1 || 1 || 4
XRQ2A_0 Q3 Q2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ2B_0 Q3 Q2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ2C_0 Q3 RQ2C_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ2C_1 RQ2C_1 RQ2C_2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ2C_2 RQ2C_2 RQ2C_3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ2C_3 RQ2C_3 Q2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* 2/9, four single units || 2
XRQ1A_0 Q2 Q1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ1B_0 Q2 Q1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ1C_0 Q2 Q1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ1D_0 Q2 Q1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ1E_0 Q2 RQ1E_1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ1E_1 RQ1E_1 Q1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* 1/9, nine single units
XRQ0A_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ0B_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ0C_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ0D_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ0E_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ0F_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ0G_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ0H_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735
XRQ0I_0 Q1 Q0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=29.735

* segment shorts of range 2, nine of range 1's gates in parallel for a ninth of the resistance
XMQN4 Q5 TRIM4_N Q4 VSS sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
XMQP4 Q5 TRIM4 Q4 VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=1 ad=31.32 as=31.32 pd=216.58 ps=216.58

XMQN3 Q4 TRIM3_N Q3 VSS sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
XMQP3 Q4 TRIM3 Q3 VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=1 ad=31.32 as=31.32 pd=216.58 ps=216.58

XMQN2 Q3 TRIM2_N Q2 VSS sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
XMQP2 Q3 TRIM2 Q2 VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=1 ad=31.32 as=31.32 pd=216.58 ps=216.58

XMQN1 Q2 TRIM1_N Q1 VSS sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
XMQP1 Q2 TRIM1 Q1 VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=1 ad=31.32 as=31.32 pd=216.58 ps=216.58

XMQN0 Q1 TRIM0_N Q0 VSS sky130_fd_pr__nfet_01v8_lvt w=54 l=0.15 nf=1 ad=15.66 as=15.66 pd=108.58 ps=108.58
XMQP0 Q1 TRIM0 Q0 VDD sky130_fd_pr__pfet_01v8_lvt w=108 l=0.35 nf=1 ad=31.32 as=31.32 pd=216.58 ps=216.58

* RANGE switch, a tee: in range 1 RMID is held at VREF, so the off gate next to Q0 has no voltage
* across it and the network leaks nothing into IN
XMSN1 OUT RANGE_ON RMID VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=1 ad=17.40 as=17.40 pd=120.58 ps=120.58
XMSP1 OUT RANGE_OFF RMID VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=1 ad=34.80 as=34.80 pd=240.58 ps=240.58
XMSN2 RMID RANGE_ON Q0 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=0.15 nf=1 ad=17.40 as=17.40 pd=120.58 ps=120.58
XMSP2 RMID RANGE_OFF Q0 VDD sky130_fd_pr__pfet_01v8_lvt w=120 l=0.35 nf=1 ad=34.80 as=34.80 pd=240.58 ps=240.58
XMSH RMID RANGE_OFF VREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range 2 enabled only while HOLD1 is low, from TEST rising until the search is done, so a
* tester that leaves RANGE high still reads V0 and trims in range 1; RANGE_ON also gates the boost
XMRA RANGE_OFF RANGE RANGE_X VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRB RANGE_X HOLD1_N VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRC RANGE_OFF RANGE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRD RANGE_OFF HOLD1_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1H HOLD1_N HOLD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP1H HOLD1_N HOLD1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMRE RANGE_ON RANGE_OFF VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRF RANGE_ON RANGE_OFF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cf of range 2, 5.4 pF more across the range-2 network, top plates on IN
XCF2A IN Q0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2B IN Q0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2C IN Q0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends
