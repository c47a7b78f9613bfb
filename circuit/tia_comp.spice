.subckt tia_comp VDD VSS CLK EN INP INN OUT PBIAS

* evaluate strobe, high while CLK is low and EN is high
* every pfet is at l=0.35 to avoid the off leakage of the 0.15 um pfet at ff and 85 C
XM1 EN_B EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM2 EN_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 STROBE CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 STROBE EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 NOR_MID CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM6 STROBE EN_B NOR_MID VDD sky130_fd_pr__pfet_01v8 w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* preamplifier bias, two PBIAS units, cut off with EN low so the comparator draws nothing outside the search
XM42 PRE_SRC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM43 PRE_SRC PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM44 PRE_BIAS EN_B PRE_SRC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail mirror at 8/4 for a Vdsat of 0.06 V at ss_cold, where the pair leaves the tail 0.12 V at 0.70 V
* (2/4 had a Vdsat of 0.11 V there)
XM45 PRE_BIAS PRE_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM46 PRE_BIAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM47 PRE_TAIL PRE_BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preamplifier pair with 600 kohm loads
* The pair's own mismatch is most of the threshold's spread, so each device is 161 um2 for a sigma of
* 0.37 mV across the pair. A W/L of 13 keeps it in weak inversion and leaves the tail 0.12 V at 0.70 V.
* The loads drop a PTAT voltage of 0.4 to 0.7 V, since the bias is constant-gm, so the gain of 12 to 14
* holds at every corner and the StrongARM's own offset is divided by it.
* INP's drain is PRE_N, which falls as INP rises
XM48 PRE_N INP PRE_TAIL VSS sky130_fd_pr__nfet_01v8 w=46 l=3.5 nf=1 ad=13.34 as=13.34 pd=92.58 ps=92.58
XM49 PRE_P INN PRE_TAIL VSS sky130_fd_pr__nfet_01v8 w=46 l=3.5 nf=1 ad=13.34 as=13.34 pd=92.58 ps=92.58
XR1 VDD PRE_N VSS sky130_fd_pr__res_xhigh_po w=1.41 l=408
XR2 VDD PRE_P VSS sky130_fd_pr__res_xhigh_po w=1.41 l=408

* tail
XM7 TAIL STROBE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, 14 um2 a device, 0.1 mV at the comparator's input across the pair
XM8 DIN_P PRE_P TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM9 DIN_N PRE_N TAIL VSS sky130_fd_pr__nfet_01v8 w=8 l=1.75 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* regenerative pair
* LAT_P falls first when INP is above INN
* An offset in these nfets counts at about a third of one in the input pair, so at 2/0.3 they gave as much
* spread as the preamplifier. At 4/1 they give 0.05 mV across the pair and still resolve within 20 ns.
XM10 LAT_P LAT_N DIN_P VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM11 LAT_N LAT_P DIN_N VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM12 LAT_P LAT_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM13 LAT_N LAT_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to VDD
XM14 LAT_P STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 LAT_N STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DIN's release sets how long each side integrates, so its pfets are 2/1 to match
XM16 DIN_P STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM17 DIN_N STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load, estimate
C1 LAT_P VSS 2f
C2 LAT_N VSS 2f
C3 PRE_P VSS 5f
C4 PRE_N VSS 5f
C5 PRE_TAIL VSS 5f

* two inverters a side ahead of the latch
* the latch's input capacitance follows its stored state, and loaded directly on LAT_P and LAT_N it made the
* comparator flip at every decision
XM18 SET LAT_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM19 SET LAT_P VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 RESET LAT_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM21 RESET LAT_N VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM22 SET_B SET VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM23 SET_B SET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 RESET_B RESET VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XM25 RESET_B RESET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand sr latch, set by LAT_P low
* EN low forces Q_B high, since a latch that never decides can power up mid-rail and draw tens of uA
* XM40 and XM41 repeat that third input on Q's side, held inactive, to keep the two sides alike
XM26 Q SET_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM27 Q Q_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 Q SET_B SR_P VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM29 SR_P Q_B SR_D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM40 SR_D VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM41 Q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM30 Q_B RESET_B VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM31 Q_B Q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 Q_B RESET_B SR_N VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM33 SR_N Q SR_E VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM38 Q_B EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM39 SR_E EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output buffer on Q_B, dummy on Q keeps the latch loads equal
XM34 OUT Q_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM35 OUT Q_B VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM36 DUMMY Q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM37 DUMMY Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends tia_comp
