.subckt tia_opamp VDD VSS INP INN OUT PBIAS RANGE_ON

* tail, three bias units, 3 uA
XMT1 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 TAIL PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, lvt in its own well tied to the tail for headroom at ss_cold
* 48 x 2.25 = 108 um2 each for sigma(Vos) near 1 mV and low flicker noise
XM1 MIR INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=2.25 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
XM2 X INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=48 l=2.25 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* mirror, long and strongly inverted so its gm and flicker noise stay small
XM3 MIR MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 X MIR VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
