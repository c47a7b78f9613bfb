transimpedance linearity in range 2 over +-2.5 uA at the trimmed code
.include ../circuit/tia_channel.spice
.include fixture.spice
.include start.spice

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel

* sensor, its staircase set below
IIN IN 0 dc 0 pwl(0 0 1 0)
CSRC IN 0 10p
RLEAK IN 0 100g

.include search.ctl

.control
* the staircase of bench/inl.sp at ten times the current, with RANGE high from power-up
alter vrange dc = $supply
set points = 51
let steps = vector(4*$points)
let index = 0
repeat $points
  let level = -2.5u + 100n*index
  let steps[4*index] = 100u + 20u*index - 1u
  let steps[4*index + 1] = level - 100n*(index gt 0)
  let steps[4*index + 2] = 100u + 20u*index
  let steps[4*index + 3] = level
  let index = index + 1
end
let steps[0] = 0
alter @iin[pwl] = steps

* power-up, the fixture's supply ramping from zero, from an operating point at zero supply. Not
* with uic, because ngspice would then start the run from the static search's nodesets (IN and
* VOUT at 0.7 V with the supply at zero).
* steps of at most 250 ns from a first one of 20 ns: a 1 us step across the op-amp's swing from one
* rail to the other, as IN reaches VREF at power-up, put a node inside the resistor chain at 3 kV in
* one offset sample, and a first step of 100 ns stopped two offset_step samples in the supply's ramp
tran 20n 1.12m 0 0.25u

* each plateau read 0.5 us before the next ramp starts
let current = vector($points)
let held_out = vector($points)
let held_in = vector($points)
let index = 0
repeat $points
  let sample = 118.5u + 20u*index
  meas tran at_out find v(vout) at=$&sample
  meas tran at_in find v(in) at=$&sample
  let current[index] = -2.5u + 100n*index
  let held_out[index] = at_out
  let held_in[index] = at_in
  let index = index + 1
end
set run = $curplot
setplot new
let current = {$run}.current
let held_out = {$run}.held_out
let held_in = {$run}.held_in
setscale current
wrdata inl.dat held_out held_in
.endc
.end
