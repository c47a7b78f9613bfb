range change in normal use at the kept code
.include ../circuit/tia_channel.spice
.include fixture.spice
.include start.spice

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel

* sensor, 10 pF of source and routing
IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

* gear integration, because the trapezoidal rule left VOUT alternating by 100 uV from step to step
* for 200 us after the recovery case's toggle
.option method=gear

.include search.ctl

.control
* normal use: TEST and SEARCH low, the kept code on the trim pins, CLK held high
* VOUT must come back within 0.5 mV of its final value, 0.1% of the 0.5 V full-scale swing. That is
* tighter than 0.1% of VOUT itself (0.75 to 1.2 mV) in every case. bench/range_change_post.py takes
* the times.
set toggle = 200u
set finish = 400u
let edge_end = $toggle + 5n
set edge_end = "$&edge_end"
foreach case 1 2 3 4
  if $case = 1
    set name = up
    set file = range_change_up.dat
    set drawn = 250n
    set first = 0
    set second = $supply
  end
  if $case = 2
    set name = down
    set file = range_change_down.dat
    set drawn = 250n
    set first = $supply
    set second = 0
  end
  * 2.5 uA in range 1 holds VOUT at the upper rail and pulls IN off the reference before the toggle
  if $case = 3
    set name = recovery
    set file = range_change_recovery.dat
    set drawn = 2.5u
    set first = 0
    set second = $supply
  end
  * 2.5 uA pushed in range 1 holds VOUT at the lower rail, and IN rises until the current leaves
  * through range 2's floating network and the tee's shunt into VREF
  if $case = 4
    set name = pushed
    set file = range_change_pushed.dat
    set drawn = -2.5u
    set first = 0
    set second = $supply
  end

  * power-up with the current drawn and RANGE at its first level, then a 5 ns edge at the pin's source
  alter iin dc = $drawn
  compose levels values 0 $first $toggle $first $edge_end $second
  alter @vrange[pwl] = levels

  * steps of at most 250 ns from a first one of 20 ns through power-up, as in the inl bench
  tran 20n $finish 0 0.25u

  meas tran held find v(in) at=$finish

  * IN and VREF against the 0.7 V source behind the fixture's 1 k, held before the toggle and at
  * their extremes from 100 us, once power-up is over
  let held_start = $toggle - 20u
  let held_end = $toggle - 1u
  meas tran in_held avg v(in) from=$&held_start to=$&held_end
  meas tran vref_held avg v(vref) from=$&held_start to=$&held_end
  meas tran vref_high max v(vref) from=100u to=$finish
  meas tran vref_low min v(vref) from=100u to=$finish
  let shift = 1e3*(vref_held - 0.7)
  let excursion = 1e3*max(abs(vref_high - 0.7), abs(vref_low - 0.7))
  echo in_held_$name = $&in_held
  echo vref_shift_mv_$name = $&shift
  echo vref_excursion_mv_$name = $&excursion
  if abs(held - 0.7) > 0.05
    echo Error: IN at $&held V at the end of case $name, not at the reference
  end

  * the kept code and normal mode held through the toggle
  foreach bit 4 3 2 1 0
    let expected = (floor($code/2^$bit) - 2*floor($code/2^($bit + 1)))*$supply
    meas tran lowest min v(trim$bit) from=10u to=$finish
    meas tran highest max v(trim$bit) from=10u to=$finish
    if abs(lowest - expected) > 0.1*$supply | abs(highest - expected) > 0.1*$supply
      echo Error: TRIM$bit left its level in case $name
    end
  end
  foreach pin search test
    meas tran highest max v($pin) from=10u to=$finish
    if highest > 0.1*$supply
      echo Error: $pin rose in case $name
    end
  end

  set wr_singlescale
  set wr_vecnames
  wrdata $file v(vout) v(range) v(in)
  destroy all
end
alter iin dc = 0
.endc
.end
