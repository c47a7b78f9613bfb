loop gain by a tian probe between the op-amp output and its network
.include fixture.spice

* the channel's blocks and wire loads as in tia_channel, with the probe between the core's AOUT and VOUT
XBIAS VDD 0 PBIAS tia_bias
XCORE VDD 0 VREF IN AOUT VOUT PBIAS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 SEARCH tia_core
VPROBE VOUT AOUT dc 0 ac 0
IPROBE 0 VOUT dc 0 ac 0
XMUX VDD 0 TEST VOUT PAD_VOUT PAD_TGT CMP_REF tia_mux
XCOMP VDD 0 CLK SEARCH VOUT CMP_REF COMP PBIAS tia_comp
CWIN IN 0 30f
CWOUT VOUT 0 60f
CWBIAS PBIAS 0 30f
CWREF CMP_REF 0 20f

* starting values as in bench/start.spice for the channel's decks
.nodeset v(in)=0.7 v(vout)=0.7 v(xcomp.pre_n)={vdd} v(xcomp.pre_p)={vdd}

* sensor, 10 pF of source or the pad alone
IIN IN 0 dc 0
CSRC IN 0 10p
RLEAK IN 0 100g

.include search.ctl

.control
set trimmed = $code
set worst = 180
set every = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )

* normal mode at the kept code first, then every code in normal and test mode, with 10 pF and with the pad alone
foreach setting 0 1 2 3 4
  if $setting = 0
    set list = $trimmed
  else
    set list = ( $every )
  end
  if $setting = 3 | $setting = 4
    alter vtest dc = $supply
    alter vsearch dc = $supply
  else
    alter vtest dc = 0
    alter vsearch dc = 0
  end
  if $setting = 2 | $setting = 4
    alter csrc = 0.5p
  else
    alter csrc = 10p
  end
  foreach trial $list
    foreach bit 4 3 2 1 0
      let level = (floor($trial/2^$bit) - 2*floor($trial/2^($bit + 1)))*$supply
      set level = "$&level"
      alter vt$bit dc = $level
    end
    op
    if abs(v(in) - 0.7) > 0.05
      echo Error: false operating point at setting $setting code $trial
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
    let fc = -1
    meas ac fc when tmag=1 fall=1
    let phase = -999
    meas ac phase find tph at=fc
    if fc < 0 | phase < -900
      echo loop setting $setting code $trial has no crossover
      let margin = -999
    else
      let margin = 180 + phase
    end
    set margin = "$&margin"
    if $setting = 0
      echo pm_deg = $margin
    end
    if $margin < $worst
      set worst = $margin
      echo worst so far setting $setting code $trial margin $margin
    end
    destroy all
  end
end
echo pm_min_deg = $worst
.endc
.end
