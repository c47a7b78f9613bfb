tia_bias start-up after 1 us and 1 ms supply ramps from zero
.include ../circuit/tia_bias.spice

* supply ramp
.param tramp=1u
vsupply supply 0 pwl(0 0 1u 0 {1u+tramp} {vdd})
rsupply supply vdd 10

xbias vdd 0 pbias tia_bias

* wire estimate
cwire pbias 0 50f

* op-amp sources, 3 tail and 5 second-stage units
xload1 drain1 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 drain2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 drain3 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload4 drain4 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload5 drain5 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload6 drain6 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload7 drain7 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload8 drain8 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads, unit 1 measured
xsink1 drain1 drain1 probe 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink2 drain2 drain2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink3 drain3 drain3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink4 drain4 drain4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink5 drain5 drain5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink6 drain6 drain6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink7 drain7 drain7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink8 drain8 drain8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vprobe probe 0 0

* gear integration, because the trapezoidal rule left the probe current about 12 % off
* for milliseconds after the fast ramp at ss_cold
.option method=gear

.control
* a run counts as started only if its final current lies in 0.4 to 2.5 uA, because
* the loop's dead state is settled at once. A run outside it scores its whole window.
let ilow = 0.4u
let ihigh = 2.5u
let window = 300u

* 1 us ramp
let rampend = 2u
tran 0.1u 302u 0 0.1u
let ibias = i(vprobe)
let ifinal = ibias[length(ibias) - 1]
let outside = abs(ibias - ifinal) gt 0.05 * ifinal
let settle = vecmax(time * outside) - rampend
if settle < 0
  let settle = 0
end
if ifinal < ilow or ifinal > ihigh
  let settle = window
end
set settle_fast = $&settle
set ifinal_fast = $&ifinal

* 1 ms ramp
alterparam tramp=1m
reset
let rampend = 1001u
tran 1u 1301u 0 1u
let ibias = i(vprobe)
let ifinal = ibias[length(ibias) - 1]
let outside = abs(ibias - ifinal) gt 0.05 * ifinal
let settle = vecmax(time * outside) - rampend
if settle < 0
  let settle = 0
end
if ifinal < ilow or ifinal > ihigh
  let settle = window
end

* worse of the two ramps
if $settle_fast > settle
  let settle = $settle_fast
end
if $ifinal_fast < ifinal
  let ifinal = $ifinal_fast
end
let t_us = 1e6 * settle
let i_ua = 1e6 * ifinal
print t_us i_ua
.endc
.end
