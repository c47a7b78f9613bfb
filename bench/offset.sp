untrimmed input offset current at code 16
.include ../circuit/tia_channel.spice
.include fixture.spice

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PAD_VOUT PAD_TGT COMP tia_channel

* sensor, no current
IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

.control
op
let supply = v(vdd)
set supply = "$&supply"
alter vt4 dc = $supply
op
if abs(v(in) - 0.7) > 0.05
  echo Error: false operating point
end
let vos_out_mv = 1e3*(v(vout) - 0.7)
let ios_na = 1e9*(v(vout) - 0.7)/2e6
print vos_out_mv ios_na
.endc
.end
