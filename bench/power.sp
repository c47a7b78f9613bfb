supply power with the comparator idle after two decisions
.include ../circuit/tia_channel.spice

* supply and reference
VSUP VDD 0 pwl(0 0 5u {vdd})
VREFS VREFS 0 0.7
RREF VREFS VREF 1k
CREF VREF 0 10p

* tester pins behind 1 k and 1 pF, code 13 on the trim pins
VT4 T4S 0 0
VT3 T3S 0 pwl(0 0 5u {vdd})
VT2 T2S 0 pwl(0 0 5u {vdd})
VT1 T1S 0 0
VT0 T0S 0 pwl(0 0 5u {vdd})
RT4 T4S TRIM4 1k
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k

* offset code at mid-scale
VOFS5 OFS5S 0 pwl(0 0 5u {vdd})
VOFSLOW OFSLOW 0 0
ROFS5 OFS5S OFS5 1k
ROFS4 OFSLOW OFS4 1k
ROFS3 OFSLOW OFS3 1k
ROFS2 OFSLOW OFS2 1k
ROFS1 OFSLOW OFS1 1k
ROFS0 OFSLOW OFS0 1k
ROFSPHASE OFSLOW OFSPHASE 1k

* two decisions with CMP_REF 100 mV above VOUT, then CLK high and TEST and HOLD1 low, and RANGE raised
* at 120 us
VSEARCH SEARCHS 0 pwl(0 0 10u 0 10.005u {vdd} 60u {vdd} 60.005u 0)
VTEST TESTS 0 pwl(0 0 5u {vdd} 60u {vdd} 60.005u 0)
VHOLD1 HOLD1S 0 pwl(0 0 5u {vdd} 60u {vdd} 60.005u 0)
VCLK CLKS 0 pwl(0 0 5u {vdd} 20u {vdd} 20.005u 0 32.5u 0 32.505u {vdd} 45u {vdd} 45.005u 0 57.5u 0 57.505u {vdd})
RSEARCH SEARCHS SEARCH 1k
RTEST TESTS TEST 1k
RHOLD1 HOLD1S HOLD1 1k
VRANGE RANGES 0 pwl(0 0 120u 0 120.005u {vdd})
RRANGE RANGES RANGE 1k
RCLK CLKS CLK 100
CSEARCH SEARCH 0 1p
CTEST TEST 0 1p
VTGT TGTS 0 0.8
RTGT TGTS PAD_TGT 1k
CPADT PAD_TGT 0 20p
CPADV PAD_VOUT 0 20p
RMETER PAD_VOUT 0 1g

* sensor, no current
IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel
CLOAD VOUT 0 2p
CCOMP COMP 0 10f

.control
* uic starts every node at zero, as at power-up, with no operating point at zero supply. There the
* solver had put the comparator's preamplifier load at 1.5 MV, where res_xhigh_po's body
* resistance is negative, in 4 of 30 comp samples at ss_cold
tran 20n 160u 0 200n uic

* latch at a rail after power-up, before any decision
meas tran supply_early find v(vdd) at=9u
foreach node xch.xcomp.q xch.xcomp.q_b
  meas tran level find v($node) at=9u
  if level gt 0.1*supply_early & level lt 0.9*supply_early
    echo Error: $node sits at $&level V after power-up
  end
end

meas tran supply find v(vdd) at=119u
meas tran current avg i(vsup) from=100u to=120u
let p_uw = -1e6*supply*current
print p_uw

* range 2, after 20 us to settle
meas tran supply2 find v(vdd) at=159u
meas tran current2 avg i(vsup) from=140u to=160u
let p2_uw = -1e6*supply2*current2
print p2_uw

let rail = 0.1*supply
foreach node xch.xcomp.lat_p xch.xcomp.lat_n xch.xcomp.q xch.xcomp.q_b xch.xcomp.din_p xch.xcomp.din_n
  let level = v($node)[length(time) - 1]
  if level gt rail & level lt supply - rail
    echo Error: $node sits at $&level V, between the rails
  end
end
let decided = v(xch.xcomp.q_b)[length(time) - 1]
echo decision_level = $&decided
.endc
.end
