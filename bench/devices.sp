off leakage of the 0.15 um pfet and on-resistance of standard-Vt transmission gates

VSUP VDD 0 {vdd}

* pfet off, gate and source at VDD, drain at ground
VDRAIN DRAIN 0 0
XOFF DRAIN VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the mux's two gates in standard Vt, 1 mV across each near 0.9 V
VNEAR NEAR 0 0.8995
VPADA PADA 0 0.9005
XPADN PADA VDD NEAR 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPADP PADA 0 NEAR VDD sky130_fd_pr__pfet_01v8 w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VTGTA TGTA 0 0.9005
XTGTN TGTA VDD NEAR 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGTP TGTA 0 NEAR VDD sky130_fd_pr__pfet_01v8 w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
op
let pfet_off_na_um = 1e9*i(vdrain)
let tg_pad_mohm = -1e-3/i(vpada)/1e6
let tg_target_mohm = -1e-3/i(vtgta)/1e6
print pfet_off_na_um tg_pad_mohm tg_target_mohm
.endc
.end
