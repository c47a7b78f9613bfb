.subckt tia_opamp VDD VSS INP INN OUT PBIAS RANGE_ON OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE

* tail, three bias units, 3 uA
XMT1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, lvt in its own well tied to the tail for headroom at ss_cold
* 48 x 2.25 = 108 um2 each for sigma(Vos) near 1 mV and low flicker noise
XM1 MIR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=2.25 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=2.25 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* offset pair, a third of the input pair at the same current density, so gm ratio is 1/3 at
* every corner and its step is a ratio of resistors and VREF; its tail is one bias unit drawn as
* four, two in series by two in parallel, since the tail ratio's mismatch set the range's spread
XMT4A ATAILM PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4B ATAILM PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4C ATAIL PBIAS ATAILM VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4D ATAIL PBIAS ATAILM VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1 MIR OREF ATAIL ATAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=2.25 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMA2 X OTAP ATAIL ATAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=2.25 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* offset string from VREF, 9.6 Meg, 73 nA at tt and under 0.1 uA at ff_hot
* The bridge between VREF and OLO carries 76 mV, so one unit (Ru) is 1.24 mV between OTAP and OREF
* and 0.41 mV at VOUT. Each bit's unit sits above OTAP when its bit is low and below when high, so
* the string current never depends on the code. The bits are w = 1.41 strips, 20 times the area
* of w = 0.35 ones of the same resistance, so a carry's mismatch stays near 5% of a step. Each bit
* is drawn as 2^k equal strips of 22.80 um in series, whose sum is given here, and the half steps
* and the reference side are single strips matched to the units' bodies (l - 0.0592 um) in squares.
XRU5 INP U4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=729.60
XRU4 U4 U3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=364.80
XRU3 U3 U2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=182.40
XRU2 U2 U1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=91.20
XRU1 U1 U0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=45.60
XRU0 U0 UH VSS sky130_fd_pr__res_xhigh_po w=1.41 l=22.80
XRUH UH OTAP VSS sky130_fd_pr__res_xhigh_po w=1.41 l=11.43
XRLH OTAP L0 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=11.43
XRL0 L0 L1 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=22.80
XRL1 L1 L2 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=45.60
XRL2 L2 L3 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=91.20
XRL3 L3 L4 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=182.40
XRL4 L4 L5 VSS sky130_fd_pr__res_xhigh_po w=1.41 l=364.80
XRL5 L5 OLO VSS sky130_fd_pr__res_xhigh_po w=1.41 l=729.60

* reference side of the bridge, OREF at 32.5 units above OLO, the tap's value at mid-scale
XRP2 INP OREF VSS sky130_fd_pr__res_xhigh_po w=0.35 l=141.23
XRP1 OREF OLO VSS sky130_fd_pr__res_xhigh_po w=0.35 l=148.06
XRBOT OLO VSS VSS sky130_fd_pr__res_xhigh_po w=0.35 l=1155.105

* unit switches, lvt for a low Ron near 0.7 V at ss_cold (about 0.6 k, 2% of a unit)
XSU5 INP OFS5 U4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSU4 U4 OFS4 U3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSU3 U3 OFS3 U2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSU2 U2 OFS2 U1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSU1 U1 OFS1 U0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSU0 U0 OFS0 UH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSUH UH OFSPHASE_N OTAP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSLH OTAP OFSPHASE L0 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL0 L0 OFS0_N L1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL1 L1 OFS1_N L2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL2 L2 OFS2_N L3 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL3 L3 OFS3_N L4 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL4 L4 OFS4_N L5 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSL5 L5 OFS5_N OLO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* code inverters
XIN5 OFS5_N OFS5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP5 OFS5_N OFS5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN4 OFS4_N OFS4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP4 OFS4_N OFS4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN3 OFS3_N OFS3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3 OFS3_N OFS3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN2 OFS2_N OFS2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2 OFS2_N OFS2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN1 OFS1_N OFS1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1 OFS1_N OFS1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIN0 OFS0_N OFS0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0 OFS0_N OFS0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINH OFSPHASE_N OFSPHASE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIPH OFSPHASE_N OFSPHASE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* mirror, long and strongly inverted so its gm and flicker noise stay small; 6 x 12 rather than
* 4 x 8 since it carries the offset pair's current too, which raised range 1's noise by 11%
XM3 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM4 X MIR VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=12 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* second stage, 5 uA, wide for gm2 above 60 uS at every corner; 24 um so it stays saturated at
* VOUT = 0.2 V at ff_hot while sinking range 2's boost and 2.5 uA pushed
XM6 OUT X VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XML1 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML3 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML4 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML5 OUT PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* range 2 output current, five more units switched onto OUT with range 2, so the second stage
* keeps its current while sourcing 2.5 uA at ss_cold
XML6 BOOST PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML7 BOOST PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML8 BOOST PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML9 BOOST PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML10 BOOST PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB OUT RANGE_B BOOST VDD sky130_fd_pr__pfet_01v8 w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMBN RANGE_B RANGE_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMBP RANGE_B RANGE_ON VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* miller compensation, 1.5 pf, with the nulling resistor above 1/gm2
XRZ X XZ VSS sky130_fd_pr__res_xhigh_po w=1.41 l=14.5
XCC XZ OUT sky130_fd_pr__cap_mim_m3_1 w=27 l=27

.ends
