tia_bias start-up after supply ramps, and its recovery from a knock-off, a push and supply dips
.include ../circuit/tia_bias.spice
.include ../circuit/tia_opamp.spice
.include ../circuit/tia_comp.spice

* supply, a ramp from zero and then a dip to vdip
.param tramp=1u
.param tdip=1
.param vdip=0
vsupply supply 0 pwl(0 0 1u 0 {1u+tramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+11u} {vdip} {tdip+12u} {vdd})
rsupply supply vdd 10

xbias vdd 0 pbias tia_bias

* knock-off, 1 uA out of nbias for 200 ns
* nbias is inside tia_bias, and ngspice joins a top-level node named after the flattened inner net
.param tknock=1
iknock xbias.nbias 0 pwl(0 0 {tknock} 0 {tknock+10n} 1u {tknock+200n} 1u {tknock+210n} 0)
rknock xbias.nbias 0 100g

* push, 3 uA into PBIAS for 200 ns
.param tpush=1
ipush vdd pbias pwl(0 0 {tpush} 0 {tpush+10n} 3u {tpush+200n} 3u {tpush+210n} 0)
rpush vdd pbias 100g

* op-amp with both inputs at the reference
vrefs refs 0 0.7
rref refs ref 1k
cref ref 0 10p
xamp vdd 0 ref ref out pbias range ofs5 0 0 0 0 0 0 tia_opamp
rrange range 0 1k
rofs5 vdd ofs5 1k
cout out 0 2p

* comparator idle, SEARCH low and CLK high
rclk vdd clk 100
rsearch search 0 1k
rcmpref cmpref 0 1k
ccmpref cmpref 0 3p
xcomp vdd 0 clk search out cmpref comp pbias tia_comp
ccomp comp 0 10f

* wire estimate
cwire pbias 0 30f

* current probe, one more unit source into a diode
xprobe drain pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink drain drain probe 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe probe 0 0

* gear integration, because the trapezoidal rule left the probe current about 12 % off
* for milliseconds after the fast ramp at ss_cold
.option method=gear

.control
* A case recovers when the current, from the end of its disturbance on, stays within 5 % of its
* final value and inside 0.4 to 2.5 uA. A final value outside that window scores the whole window.
let ilow = 0.4u
let ihigh = 2.5u
let window = 300u
let worst = 0
let lowest = 1

foreach case 1 2 3 4 5 6
  alterparam tramp=1u
  alterparam tknock=1
  alterparam tpush=1
  alterparam tdip=1
  alterparam vdip=0
  set label = ramp_fast
  let start = 0
  let finish = 2u
  let step = 0.1u

  if $case = 2
    set label = ramp_slow
    alterparam tramp=1m
    let finish = 1001u
    let step = 1u
  end
  if $case = 3
    set label = knock
    alterparam tknock=100u
    let start = 100u
    let finish = 100.21u
  end
  if $case = 4
    set label = push
    alterparam tpush=100u
    let start = 100u
    let finish = 100.21u
  end
  if $case = 5
    set label = dip
    alterparam tdip=100u
    alterparam vdip=0.6
    let start = 100u
    let finish = 112u
  end
  if $case = 6
    set label = dropout
    alterparam tdip=100u
    alterparam vdip=0
    let start = 100u
    let finish = 112u
  end

  reset
  let stop = finish + window
  * uic starts every node at zero, as at power-up, with no operating point at zero supply. There the
  * solver had put the comparator's preamplifier load at 1.5 MV, where res_xhigh_po's body
  * resistance is negative, in 4 of 30 comp samples at ss_cold
  tran $&step $&stop 0 $&step uic

  let ibias = i(vprobe)
  let ifinal = ibias[length(ibias) - 1]
  let outside = (abs(ibias - ifinal) gt 0.05 * ifinal) or (ibias lt ilow) or (ibias gt ihigh)
  let settle = vecmax(time * outside * (time ge start)) - finish
  if settle < 0
    let settle = 0
  end
  if ifinal < ilow or ifinal > ihigh
    let settle = window
  end
  let settle_us = 1e6 * settle
  let final_ua = 1e6 * ifinal
  echo t_{$label}_us = $&settle_us
  echo i_{$label}_ua = $&final_ua

  if settle > worst
    let worst = settle
  end
  if ifinal < lowest
    let lowest = ifinal
  end
end

let t_us = 1e6 * worst
let i_ua = 1e6 * lowest
print t_us i_ua
.endc
.end
