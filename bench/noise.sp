input-referred current noise at the trimmed code, range 1 then range 2
.include ../circuit/tia_channel.spice
.include fixture.spice
.include start.spice

XCH VDD 0 IN VREF VOUT TEST CLK SEARCH HOLD1 OFSPHASE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 RANGE
+ OFS5 OFS4 OFS3 OFS2 OFS1 OFS0 PAD_VOUT PAD_TGT COMP tia_channel

* sensor, 10 pF of source and routing
IIN IN 0 dc 0 ac 0
CSRC IN 0 10p
RLEAK IN 0 100g

* a lone res_xhigh_po, to see whether the kit's model makes thermal noise
ITEST 0 RTEST dc 1u ac 0
XRTEST RTEST 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=141
BTEMP TKELVIN 0 v=temper+273.15
RTEMP TKELVIN 0 1meg

* KLU gives wrong noise results, so the Sparse solver is used, with a pivot threshold of 0.1:
* at the default the search's operating points with range 2 drawn in fell on false points
.option sparse pivrel=0.1

.include search.ctl

.control
op
let kelvin = v(tkelvin)
set kelvin = "$&kelvin"
let rtest = v(rtest)/1u
set rtest = "$&rtest"
alter iin dc = 250n
op
if abs(v(in) - 0.7) > 0.05
  echo Error: false operating point at 250 nA
end
let drawn = v(vout)
set drawn = "$&drawn"
alter iin dc = 0
op
if abs(v(in) - 0.7) > 0.05
  echo Error: false operating point at zero current
end
let rfeedback = ($drawn - v(vout))/250n
set rfeedback = "$&rfeedback"

noise v(rtest) itest dec 1 1k 1k
let rnoise_ratio = onoise_spectrum/sqrt(4*1.380649e-23*$kelvin*$rtest)
set rnoise_ratio = "$&rnoise_ratio"

* The bias resistors in tia_bias, the op-amp's nulling resistor, R_iso in tia_mux and the
* comparator's preamplifier loads are res_xhigh_po as well, and their noise is left out. In normal
* mode R_iso ends at an open pad switch and the preamplifier is off, the bias resistors move the
* input pair's tail in common mode, and the nulling resistor reaches IN only through 1.5 pF. A
* schematic trial that injected each one's 4kT/R through a current-controlled source, at the kept
* code at tt, ss_cold and ff_hot, added at most 0.21 fA/rtHz at 1 kHz in range 1 and 1.7 fA/rtHz in
* range 2 in quadrature, under 0.001% of either figure.
noise v(vout) iin dec 1 1k 1k
let in_sim_fa = 1e15*inoise_spectrum
let missing = 0
if $rnoise_ratio < 0.5
  let missing = 4*1.380649e-23*$kelvin/$rfeedback
end
let in_fa = 1e15*sqrt(inoise_spectrum^2 + missing)
let rf_mohm = $rfeedback/1e6
echo rnoise_ratio = $rnoise_ratio
print in_sim_fa in_fa rf_mohm
set missing = "$&missing"

* range 1 at the end codes and either side of mid-scale. The VREF string in the op-amp is
* res_xhigh_po too, so its thermal noise is added: 4kT of the resistance between the offset pair's
* gates, k times the string's, with k 0.0825, 0.1118, 0.1117 and 0.0793 at codes 0, 31, 32 and 63.
* It reaches the op-amp's input scaled by the offset pair's gain, the measured step over the step at
* its gates, and IN through 1/Rf and 10.6 pF at 1 kHz. Like Rf's, it is added only where the model
* makes no noise.
* k and the step at the gates are ratios of the string's resistances. Its strips differ in width, so
* they are counted in squares of the res_xhigh_po body: a unit of 16.795, two branches of 1066.5 in
* parallel, and 4259.8 below them to VSS. Each branch carries half the string's current, so one
* step is 16.795/(1066.5 + 2 x 4259.8) of VREF at the gates.
op
let string_ohm = v(vref)/(-i(vrefs))
set string_ohm = "$&string_ohm"
let gates_step = v(vref)*16.795/9586.1
set gates_step = "$&gates_step"
let vout_mid = v(vout)
set vout_mid = "$&vout_mid"
alter vofs0 dc = $supply
op
let pair_gain = abs((v(vout) - $vout_mid)/$gates_step)
set pair_gain = "$&pair_gain"
let admittance = sqrt((1/$rfeedback)^2 + (2*pi*1e3*10.6p)^2)
set admittance = "$&admittance"
set in_ofs_fa = 0
foreach code 0 31 32 63
  let pin = 0
  foreach source vofs0 vofs1 vofs2 vofs3 vofs4 vofs5
    let level = (floor($code/2^pin) - 2*floor($code/2^(pin + 1)))*$supply
    set level = "$&level"
    alter $source dc = $level
    let pin = pin + 1
  end
  op
  if abs(v(in) - 0.7) > 0.05
    echo Error: false operating point at offset code $code
  end
  noise v(vout) iin dec 1 1k 1k
  let k = 0.0825*($code eq 0) + 0.1118*($code eq 31) + 0.1117*($code eq 32) + 0.0793*($code eq 63)
  let string_fa = 1e15*$pair_gain*sqrt(4*1.380649e-23*$kelvin*k*$string_ohm)*$admittance*($rnoise_ratio lt 0.5)
  let total_fa = sqrt((1e15*inoise_spectrum)^2 + 1e30*$missing + string_fa^2)
  echo offset code $code: string $&string_fa, total $&total_fa fA/rtHz
  if total_fa > $in_ofs_fa
    set in_ofs_fa = "$&total_fa"
  end
end
alter vofs5 dc = $supply
alter vofs4 dc = 0
alter vofs3 dc = 0
alter vofs2 dc = 0
alter vofs1 dc = 0
alter vofs0 dc = 0
let string_mohm = $string_ohm/1e6
echo pair_gain = $pair_gain
echo string_mohm = $&string_mohm
echo in_ofs_fa = $in_ofs_fa
op

* spectrum for the datasheet's plots, with 4kT/R added as at 1 kHz
noise v(vout) iin dec 10 10 1meg
* a sweep ends on its integrated noise, so the spectrum is the plot before it
setplot previous
let in_sim = 1e15*inoise_spectrum
let in_total = 1e15*sqrt(inoise_spectrum^2 + $missing)
set wr_singlescale
set wr_vecnames
wrdata noise.dat in_total in_sim

* range 2 on the same code
alter vrange dc = $supply
alter iin dc = 2.5u
op
if abs(v(in) - 0.7) > 0.05
  echo Error: false operating point in range 2 at 2.5 uA
end
let drawn2 = v(vout)
set drawn2 = "$&drawn2"
alter iin dc = 0
op
if abs(v(in) - 0.7) > 0.05
  echo Error: false operating point in range 2 at zero current
end
let rfeedback2 = ($drawn2 - v(vout))/2.5u
set rfeedback2 = "$&rfeedback2"
noise v(vout) iin dec 1 1k 1k
let in2_sim_pa = 1e12*inoise_spectrum
let missing2 = 0
if $rnoise_ratio < 0.5
  let missing2 = 4*1.380649e-23*$kelvin/$rfeedback2
end
let in2_pa = 1e12*sqrt(inoise_spectrum^2 + missing2)
let rf2_mohm = $rfeedback2/1e6
print in2_sim_pa in2_pa rf2_mohm
.endc
.end
