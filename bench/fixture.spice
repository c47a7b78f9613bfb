* supply and reference, ramped from zero in a transient as the chip powers up
VSUP VDD 0 dc {vdd} pwl(0 0 5u {vdd})
VREFS VREFS 0 0.7
RREF VREFS VREF 1k
CREF VREF 0 10p

* static pins, driven like the tester's pins through 1 k
VT4 T4S 0 0
VT3 T3S 0 0
VT2 T2S 0 0
VT1 T1S 0 0
VT0 T0S 0 0
VSEARCH SEARCHS 0 0
VHOLD1 HOLD1S 0 0
VTEST TESTS 0 0
VRANGE RANGES 0 0
VCLK CLKS 0 {vdd}

* offset code at mid-scale, no shift
VOFS5 OFS5S 0 {vdd}
VOFS4 OFS4S 0 0
VOFS3 OFS3S 0 0
VOFS2 OFS2S 0 0
VOFS1 OFS1S 0 0
VOFS0 OFS0S 0 0
VOFSPHASE OFSPHASES 0 0
RT4 T4S TRIM4 1k
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k
RSEARCH SEARCHS SEARCH 1k
RHOLD1 HOLD1S HOLD1 1k
RTEST TESTS TEST 1k
RRANGE RANGES RANGE 1k
RCLK CLKS CLK 1k
ROFS5 OFS5S OFS5 1k
ROFS4 OFS4S OFS4 1k
ROFS3 OFS3S OFS3 1k
ROFS2 OFS2S OFS2 1k
ROFS1 OFS1S OFS1 1k
ROFS0 OFS0S OFS0 1k
ROFSPHASE OFSPHASES OFSPHASE 1k

* tester side of the pads
CPADV PAD_VOUT 0 20p
RMETER PAD_VOUT 0 1g
VTGT TGTS 0 0
RTGT TGTS PAD_TGT 1k
CPADT PAD_TGT 0 20p

* sampling load
CLOAD VOUT 0 2p
CCOMP COMP 0 10f

* gmin stepping drove the resistor chain to voltages where res_xhigh_po's body overflowed, so a
* failed direct iteration goes straight to source stepping, and every bench checks IN after it
.option gminsteps=0
