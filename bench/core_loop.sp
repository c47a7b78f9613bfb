core loop gain at code 0 with the pad alone at IN, by a tian probe between AOUT and VOUT
.include ../circuit/tia_bias.spice

* supply and reference
VSUP VDD 0 {vdd}
VREFS VREFS 0 0.7
RREF VREFS VREF 1k
CREF VREF 0 10p

* code 0 in normal mode, pins held low through 1 k
VPINS PINS 0 0
RT4 PINS TRIM4 1k
RT3 PINS TRIM3 1k
RT2 PINS TRIM2 1k
RT1 PINS TRIM1 1k
RT0 PINS TRIM0 1k
RSEARCH PINS SEARCH 1k
RHOLD1 PINS HOLD1 1k
RRANGE PINS RANGE 1k

* offset code at mid-scale
VOFSHIGH OFSHIGH 0 {vdd}
ROFS5 OFSHIGH OFS5 1k
ROFS4 PINS OFS4 1k
ROFS3 PINS OFS3 1k
ROFS2 PINS OFS2 1k
ROFS1 PINS OFS1 1k
ROFS0 PINS OFS0 1k
ROFSPHASE PINS OFSPHASE 1k

XBIAS VDD 0 PBIAS tia_bias
XCORE VDD 0 VREF IN AOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH HOLD1 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 OFSPHASE tia_core
VPROBE VOUT AOUT dc 0 ac 0
IPROBE 0 VOUT dc 0 ac 0
CLOAD VOUT 0 2p

* the pad alone at IN
CPAD IN 0 0.5p
RLEAK IN 0 100g

.nodeset v(in)=0.7 v(vout)=0.7

* source stepping in place of gmin stepping, as in the channel's fixture
.option gminsteps=0

.control
op
if abs(v(in) - 0.7) > 0.05
  echo Error: false operating point
end

alter vprobe ac = 1
alter iprobe ac = 0
ac dec 20 1k 100meg
set voltrun = $curplot
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 1k 100meg
let tv = -{$voltrun}.v(aout)/{$voltrun}.v(vout)
let ti = i(vprobe)/(1 - i(vprobe))
let t = (tv*ti - 1)/(tv + ti + 2)
let tmag = mag(t)
let tph = 180/pi*cph(t)
meas ac fc when tmag=1 fall=1
meas ac phase find tph at=fc
let pm_deg = 180 + phase
let fc_khz = fc/1e3
print pm_deg fc_khz
.endc
.end
