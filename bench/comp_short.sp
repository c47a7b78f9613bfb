comparator threshold with the channel's output impedance driving VOUT, at 1.2 V and 0.70 V
.option reltol=1e-4 klu

* supply from zero in the transients, dc for the load measurement
VSUP VDD 0 dc {vdd} pwl(0 0 5u {vdd})

* test mode in the transients, normal mode with SEARCH low at the operating point
VTEST TESTS 0 dc 0 pwl(0 {vdd} 1 {vdd})
RTEST TESTS TEST 1k
CTEST TEST 0 1p

* controller outputs as in bench/comp.sp, SEARCH high from 40 us, CLK falls at 12.5 us and every 25 us after
* The fall is written in 1 ns pieces so that each piece restarts the timestep, as in the whole-channel bench.
VSEARCH SEARCHS 0 dc 0 pwl(0 0 40u 0 40.005u {vdd})
VCLK CLKS 0 dc {vdd} pwl(0 {vdd} 12.5u {vdd} 12501n {0.8*vdd} 12502n {0.6*vdd} 12503n {0.4*vdd} 12504n {0.2*vdd}
+ 12505n 0 25u 0 25.005u {vdd} 37.5u {vdd}) r=12.5u
RSEARCH SEARCHS SEARCH 100
RCLK CLKS CLK 100

* tester side of the pads
CPADV PAD_VOUT 0 20p
RMETER PAD_VOUT 0 1g
VTGT TGTS 0 1.2
RTGT TGTS PAD_TGT 1k
CPADT PAD_TGT 0 20p

* the channel's blocks around the comparator
XBIAS VDD 0 PBIAS tia_bias
XMUX VDD 0 TEST VOUT PAD_VOUT PAD_TGT CMP_REF tia_mux
XCOMP VDD 0 CLK SEARCH VOUT CMP_REF COMP PBIAS tia_comp
CCOMP COMP 0 10f

* wire estimates of tia_channel, and the sampling load
CWOUT VOUT 0 60f
CWBIAS PBIAS 0 30f
CWREF CMP_REF 0 20f
CLOAD VOUT 0 2p

* channel output, R0 + (L || Rhf) from the drive and the core's own share of the node capacitance
* values set in the control section
VDRIVE DRIVE 0 dc 1.2 pwl(0 0 1 0)
RZERO DRIVE MID 100
LOUT MID VOUT 1m
RHF MID VOUT 10k
CCORE VOUT 0 0

* probe for the load measurement, and the temperature that tells the corner
IPROBE 0 VOUT dc 0 ac 1
BTEMP TEMPERATURE 0 v=temper

.control
define worst(first, second) first*(abs(first) ge abs(second)) + second*(abs(first) lt abs(second))

* Output impedance at VOUT at the kept code (13, 1 and 29), range 1, normal mode, as R0 (ohm),
* L (mH), Rhf (kohm) and the node's C (pF), fitted to [R0 + (sL || Rhf)] || 1/(sC), for the 10 pF
* source and the pad alone at 1.2 V, then the same at 0.70 V. From signoff sim signoff/tia.toml ac
* --corner tt,ss_cold,ff_hot at commit edb1111, extracted core (zout_* figures).
op
let temperature = v(temperature)
let supply = v(vdd)
set temperature = "$&temperature"
set supply = "$&supply"

* the table is made in the const plot, where every later analysis can read it
setplot const
let found = 0
* tt
if abs($temperature - 27) < 0.5 & abs($supply - 1.8) < 1m
  let found = 1
  compose table values 101.98 3.1416 12.060 3.3625 101.98 1.2143 8.6984 2.9728
+ 96.999 2.9854 11.816 3.3792 97.003 1.1527 8.5697 2.9893
end
* ss_cold
if abs($temperature + 40) < 0.5 & abs($supply - 1.62) < 1m
  let found = 1
  compose table values 179.17 6.0621 17.376 3.4927 179.18 2.6564 10.654 3.0176
+ 162.87 5.5061 16.950 3.5087 162.88 2.4107 10.491 3.0335
end
* ff_hot
if abs($temperature - 85) < 0.5 & abs($supply - 1.98) < 1m
  let found = 1
  compose table values 76.971 2.1290 8.4145 3.2380 76.973 0.66699 6.6718 2.9224
+ 75.332 2.0810 8.2829 3.2555 75.334 0.65026 6.5887 2.9396
end
if found = 0
  echo Error: the deck holds no output impedance for $supply V and $temperature C
  quit
end

foreach case 1 2 3 4
  if $case = 1
    set name = source
    set level = 1.2
  end
  if $case = 2
    set name = pad
  end
  if $case = 3
    set name = source070
    set level = 0.7
  end
  if $case = 4
    set name = pad070
  end
  let first = 4*($case - 1)
  let r0 = table[first]
  let inductance = 1m*table[first + 1]
  let r_hf = 1k*table[first + 2]
  let node = 1p*table[first + 3]
  set r0 = "$&r0"
  set inductance = "$&inductance"
  set r_hf = "$&r_hf"
  set node = "$&node"
  alter rzero = $r0
  alter lout = $inductance
  alter rhf = $r_hf
  alter ccore = 0
  alter vdrive dc = $level
  alter vtgt dc = $level

  * The node's C holds the loads that the channel had in the ac bench, and those are placed here as they are.
  * The core's own share is what remains once the loads, in normal mode at the same level, are taken out.
  op
  ac lin 1 100meg 100meg
  let omega = 2*pi*frequency
  let branch = $r0 + j(omega)*$inductance*$r_hf/($r_hf + j(omega)*$inductance)
  let loads = imag(1/v(vout) - 1/branch)/omega
  let core = $node - loads
  if core < 0.1p
    echo Error: $name case, the loads on VOUT exceed the node capacitance of the ac bench
  end
  alter ccore = $&core
  let core_pf = 1e12*core
  echo c_core_pf_$name = $&core_pf

  * drive at -2.4 mV until 50 us, 16 decisions up to +2.4 mV and 16 back down, 0.3 mV apart
  let bottom = $level - 2.4m
  let top = $level + 2.4m
  compose wave values 0 0 5u 1 50u 1 450u 1 850u 1
  let wave[3] = bottom
  let wave[5] = bottom
  let wave[7] = top
  let wave[9] = bottom
  alter @vdrive[pwl] = wave
  tran 100n 850u 0 1u uic
  let half = v(vdd)[length(time) - 1]/2
  let diff = v(vout) - v(pad_tgt)

  * COMP read as the controller stores it, 1 us before the CLK rise, and VOUT 1 us before the fall
  let previous = 0
  let flips = 0
  let up_at = -1
  let down_at = -1
  let index = 0
  repeat 32
    let decision = 62.5u + 25u*index
    let ahead = decision - 1u
    let stored = decision + 11.5u
    meas tran comp_read find v(comp) at=$&stored
    let high = comp_read gt half
    if high ne previous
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
    let previous = high
    let index = index + 1
  end
  if flips ne 2 | up_at < 1 | down_at < 17
    echo Error: $name case, the threshold is outside a ramp or the decisions are not monotonic
  end
  let vos_mv = (up_mv + down_mv)/2
  let hyst_mv = up_mv - down_mv
  echo vos_mv_$name = $&vos_mv
  echo hyst_mv_$name = $&hyst_mv
  set vos_$name = "$&vos_mv"
end

* one figure a row, the worse of the two impedances
let vos_mv = worst($vos_source, $vos_pad)
let vos070_mv = worst($vos_source070, $vos_pad070)
print vos_mv vos070_mv
.endc
.end
