comparator threshold against the channel's own VOUT, with a 10 pF source and with the pad alone
.include ../circuit/tia_channel.spice

* reltol=1e-4 gives the thresholds of 1e-5 within 10 uV at half the time; 3e-4 moved them by 0.12 mV
.option reltol=1e-4 klu

* supply from zero, and reference
VSUP VDD 0 pwl(0 0 5u {vdd})
VREFS VREFS 0 0.7
RREF VREFS VREF 1k
CREF VREF 0 10p

* tester pins behind 1 k and 1 pF, code 16 on the trim pins
VT4 T4S 0 {vdd}
VT3 T3S 0 0
VT2 T2S 0 0
VT1 T1S 0 0
VT0 T0S 0 0
VTEST TESTS 0 {vdd}
VHOLD1 HOLD1S 0 {vdd}
RT4 T4S TRIM4 1k
RT3 T3S TRIM3 1k
RT2 T2S TRIM2 1k
RT1 T1S TRIM1 1k
RT0 T0S TRIM0 1k
RTEST TESTS TEST 1k
RHOLD1 HOLD1S HOLD1 1k
VRANGE RANGE 0 0

* offset code at mid-scale
VOFS5 OFS5S 0 {vdd}
VOFSLOW OFSLOW 0 0
ROFS5 OFS5S OFS5 1k
ROFS4 OFSLOW OFS4 1k
ROFS3 OFSLOW OFS3 1k
ROFS2 OFSLOW OFS2 1k
ROFS1 OFSLOW OFS1 1k
ROFS0 OFSLOW OFS0 1k
ROFSPHASE OFSLOW OFSPHASE 1k
CT4 TRIM4 0 1p
CT3 TRIM3 0 1p
CT2 TRIM2 0 1p
CT1 TRIM1 0 1p
CT0 TRIM0 0 1p
CTEST TEST 0 1p

* controller outputs, SEARCH high from 40 us
* CLK falls at 12.5 us and every 25 us after, and each fall is a decision. The 5 ns fall is written in
* 1 ns pieces so that each piece restarts the timestep. As one piece, the solver stepped across the
* latch's regeneration in some mismatch samples and took wrong decisions several mV from the threshold.
VSEARCH SEARCHS 0 pwl(0 0 40u 0 40.005u {vdd})
VCLK CLKS 0 pwl(0 {vdd} 12.5u {vdd} 12501n {0.8*vdd} 12502n {0.6*vdd} 12503n {0.4*vdd} 12504n {0.2*vdd} 12505n 0
+ 25u 0 25.005u {vdd} 37.5u {vdd}) r=12.5u
RSEARCH SEARCHS SEARCH 100
RCLK CLKS CLK 100

* tester side of the pads
CPADV PAD_VOUT 0 20p
RMETER PAD_VOUT 0 1g
VTGT TGTS 0 1.2
RTGT TGTS PAD_TGT 1k
CPADT PAD_TGT 0 20p

* sensor, current drawn out of IN, waveform set in the control section
IIN IN 0 pwl(0 0 1 0)
CSRC IN 0 10p
RLEAK IN 0 100g

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel
CLOAD VOUT 0 2p
CCOMP COMP 0 10f

* breakpoints every 100 ns up to 40 us, set in the control section, so the solver steps at most
* 100 ns through power-up, where the op-amp swings from one rail to the other as IN reaches VREF
VPACE PACE 0 pwl(0 0 1 0)
RPACE PACE 0 1k

.control
define worst(first, second) first*(abs(first) ge abs(second)) + second*(abs(first) lt abs(second))

* zero and slope in search mode, from a transient that starts with the supply at zero
* operating points at ff_hot with mismatch overflowed the body of res_xhigh_po or found false points
* (IN below ground), with the comparator on and off alike, so no run here starts from one
compose hold values 0 0 65u 0 66u 250n 67u 250n
alter @iin[pwl] = hold
compose pace_times start=0 stop=40u step=100n
let pace = 0*vector(2*length(pace_times))
let count = length(pace_times)
let index = 0
repeat $&count
  let pace[2*index] = pace_times[index]
  let index = index + 1
end
alter @vpace[pwl] = pace
* uic starts every node at zero, as at power-up, with no operating point at zero supply. There the
* solver had put the comparator's preamplifier load at 1.5 MV, where res_xhigh_po's body
* resistance is negative, in 4 of 30 comp samples at ss_cold
* at most 100 ns a step through power-up (VPACE): a 1 us step across the op-amp's swing from one
* rail to the other put a node inside the resistor chain at 3 kV in one offset sample
tran 100n 112u 0 1u uic
meas tran zero find v(vout) at=61.5u
meas tran drawn find v(vout) at=111.5u
if abs(v(in)[length(time) - 1] - 0.7) > 0.05
  echo Error: IN is not held at the reference after the supply ramp
end
let per_mv = 1e-3*250n/(drawn - zero)
let center = 0.5e3*per_mv
let target = zero + 0.5
set target = "$&target"
alter vtgt dc = $target
set per_mv = "$&per_mv"
set center = "$&center"

* decisions at +2 and -2 mV, then 16 decisions up from -2.4 to +2.4 mV and 16 back down, 0.3 mV apart
compose times values 25u 76u 77u 90u 91u 100u 500u 900u
compose levels values 2 2 (-2) (-2) (-2.4) (-2.4) 2.4 (-2.4)
let wave = 0*vector(18)
let index = 0
repeat 8
  let wave[2*index + 2] = times[index]
  let wave[2*index + 3] = $center + levels[index]*$per_mv
  let index = index + 1
end
let wave[0] = 0
let wave[1] = 0
alter @iin[pwl] = wave

foreach case 1 2
  if $case = 1
    set name = source
    alter csrc = 10p
  else
    set name = pad
    alter csrc = 0.5p
  end
  tran 100n 900u 0 1u uic
  let half = v(vdd)[length(time) - 1]/2
  let diff = v(vout) - v(pad_tgt)
  if abs(v(in)[length(time) - 1] - 0.7) > 0.05
    echo Error: $name case, IN is not held at the reference
  end

  * COMP read as the controller stores it, 1 us before the CLK rise, and VOUT 1 us before the fall
  meas tran diff_read find diff at=61.5u
  let first_mv = 1e3*diff_read
  meas tran comp_read find v(comp) at=74u
  let p2mv_ok = comp_read gt half
  meas tran diff_read find diff at=86.5u
  let second_mv = 1e3*diff_read
  meas tran comp_read find v(comp) at=99u
  let m2mv_ok = comp_read lt half

  * ramps, decisions 0 to 15 up and 16 to 31 down
  let previous = 0
  let flips = 0
  let up_at = -1
  let down_at = -1
  let index = 0
  repeat 32
    let decision = 112.5u + 25u*index
    let ahead = decision - 1u
    let stored = decision + 11.5u
    meas tran comp_read find v(comp) at=$&stored
    let level = comp_read gt half
    if level ne previous
      let flips = flips + 1
      meas tran diff_read find diff at=$&ahead
      if index lt 16
        let up_at = index
        let up_mv = 1e3*diff_read
      else
        let down_at = index
        let down_mv = 1e3*diff_read
      end
    end
    let previous = level
    let index = index + 1
  end
  if flips ne 2 | up_at < 1 | down_at < 17
    echo Error: $name case, the threshold is outside a ramp or the decisions are not monotonic
  end
  let vos_mv = (up_mv + down_mv)/2
  let hyst_mv = up_mv - down_mv

  echo first_mv_$name = $&first_mv
  echo second_mv_$name = $&second_mv
  echo p2mv_ok_$name = $&p2mv_ok
  echo m2mv_ok_$name = $&m2mv_ok
  echo vos_mv_$name = $&vos_mv
  echo hyst_mv_$name = $&hyst_mv
  set p2mv_$name = "$&p2mv_ok"
  set m2mv_$name = "$&m2mv_ok"
  set vos_$name = "$&vos_mv"
end

* one figure a row, the worse case
let p2mv_ok = $p2mv_source*$p2mv_pad
let m2mv_ok = $m2mv_source*$m2mv_pad
let vos_mv = worst($vos_source, $vos_pad)
print p2mv_ok m2mv_ok vos_mv
.endc
.end
