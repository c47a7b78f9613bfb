.subckt tia_bias VDD VSS PBIAS

* pmos mirror
* the op-amp's unit source, so one unit carries the branch current
XMP1 PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2 nbias PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos pair, 1 to 4
* weak to moderate inversion near 1 uA, which keeps gm of XMN1 at 1.00 to 1.04 over R
XMN1 nbias nbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2a PBIAS nbias source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2b PBIAS nbias source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2c PBIAS nbias source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2d PBIAS nbias source VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 52 kohm at tt for 1.0 uA
XR1 source VSS VSS sky130_fd_pr__res_xhigh_po w=1.41 l=35.5

* start-up
* hold starts at VSS, so XMS drives current into nbias while the supply rises. Once the loop
* conducts, XMU charges hold to VDD and XMS is left with no gate drive.
XMS nbias hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMU hold PBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.2 pF, far above the coupling of hold to VDD
XC1 hold VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* hold discharge
* XMD drains hold once XMU stops, so XMS restarts a loop that is knocked off while the supply is up.
* Its current is mirrored 1 to 40 from a resistor reference, because even an nfet of 0.42/100 um
* with its gate at VDD passes about 0.6 uA. It gives 14 to 43 nA over the corners, a 22nd of XMU's
* at most.
XRD VDD ref VSS sky130_fd_pr__res_xhigh_po w=0.69 l=380
XMR ref ref VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMD hold ref VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimate, nbias
C1 nbias VSS 5f
* wire estimate, PBIAS inside the block
C2 PBIAS VSS 5f
* wire estimate, ref
C3 ref VSS 5f

.ends
