offset code steps and range at VOUT, static codes held in turn
.include ../circuit/tia_channel.spice
.include fixture.spice

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel

* sensor, no current
IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

.option method=gear

.control
* The codes are the ones that bound the sweep. Steps shrink away from mid-scale as the offset
* pair compresses, and a carry's error grows with the number of unit switches that change, so the
* largest step is at a carry near mid-scale (15-16, 31-32, 32-33, 47-48) and the range is at 0 and 63.
* An operating point per code found false states in the resistor string, so the codes are stepped
* upwards in one transient and each is read over the last 5 us of its 30 us, about ten times R Cf
* at ss_cold. Holds of 80 us moved no figure by more than 7 uV there. The first code is read at
* 100 us, which gives the same figures as 150 us at ss_cold.
* The code pins ramp in 1 us, as a tester's would, and Gear integration is used. Codes changed in
* zero time set the string's nodes ringing under the trapezoidal rule, and under Gear at steps of
* 0.5 us they still left some samples with the string below ground and VOUT at a rail. With the
* ramps, a largest step of 0.25 us gave every code's level within 0.1 uV of 0.1 us at tt in under
* half the time, but a first step of 0.1 us stopped 2 of 30 samples at ss_cold with too small a
* timestep at 4.3 us, in the supply's ramp; a first step of 20 ns carried both through.
let supply = @vsup[dc]
alter vt4 dc = $&supply
compose codes values 0 15 16 31 32 33 47 48 63
let count = length(codes)
let vout_mv = codes*0
let hold = 30u
let first = 100u
let edge = 1u

* one ramped schedule per code pin
let pin = 0
while pin < 6
  let weight = 2^pin
  let level = (floor(codes[0]/weight) - 2*floor(codes[0]/(2*weight)))*supply
  set points = ( 0 $&level )
  let index = 1
  while index < count
    let c = codes[index]
    let change = first + (index - 1)*hold
    let ramped = change + edge
    set points = ( $points $&change $&level )
    let level = (floor(c/weight) - 2*floor(c/(2*weight)))*supply
    set points = ( $points $&ramped $&level )
    let index = index + 1
  end
  alter vofs$&pin pwl = [ $points ]
  let pin = pin + 1
end

let until = first + (count - 1)*hold
tran 20n $&until 0 0.25u uic

let index = 0
while index < count
  let c = codes[index]
  let until = first + index*hold
  let from = until - 5u
  meas tran level avg v(vout) from=$&from to=$&until
  meas tran reference avg v(vref) from=$&from to=$&until
  let vout_mv[index] = 1e3*(level - reference)
  if index = 0
    meas tran supplied avg i(vrefs) from=$&from to=$&until
    let iref_na = -1e9*supplied
  end
  let read_mv = vout_mv[index]
  echo vout_code$&c = $&read_mv
  let index = index + 1
end
let held_at = until - 1u
meas tran held find v(in) at=$&held_at
if abs(held - 0.7) > 0.05
  echo Error: IN at $&held V, not at the reference
end
compose steps values 0 0 0 0
let steps[0] = vout_mv[2] - vout_mv[1]
let steps[1] = vout_mv[4] - vout_mv[3]
let steps[2] = vout_mv[5] - vout_mv[4]
let steps[3] = vout_mv[7] - vout_mv[6]
let step_mv = vecmax(steps)
let step_min_mv = vecmin(steps)
let range_low_mv = vout_mv[4] - vout_mv[0]
let range_high_mv = vout_mv[8] - vout_mv[4]
let range_mv = range_low_mv
if range_high_mv < range_low_mv
  let range_mv = range_high_mv
end
print iref_na step_mv step_min_mv range_low_mv range_high_mv range_mv
.endc
