* Loop gain by a Tian probe at the kept code, then at every code in normal and test mode, with
* 10 pF and with the pad alone, each at full scale drawn, zero and full scale pushed. The deck sets
* range (1 or 2) and full (the full-scale current) before this file.
*
* Where full scale would take VOUT within 0.2 V of a rail, at codes far from the kept one, the
* current is cut to what leaves it there: beyond that the output stage leaves saturation and the
* loop has no gain to measure. The search's reset code at ss_cold, near 1.42 V, is inside that span.
.control
set trimmed = $code
set worst = 180
set kept = 180
set measured = 0
set every = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 )
let top = $supply - 0.2
let bottom = 0.2
set top = "$&top"
set bottom = "$&bottom"
set range_level = 0
if $range = 2
  set range_level = $supply
end
alter vrange dc = $range_level

foreach setting 0 1 2 3 4
  if $setting = 0
    set list = $trimmed
  else
    set list = ( $every )
  end

  * test mode: in range 1 the search's own state; range 2 is cut off while SEARCH is high, so its
  * test mode is the tester reading VOUT on the pad with SEARCH low
  set test_level = 0
  set search_level = 0
  if $setting = 3 | $setting = 4
    set test_level = $supply
    if $range = 1
      set search_level = $supply
    end
  end
  alter vtest dc = $test_level
  alter vsearch dc = $search_level
  set source = 10p
  if $setting = 2 | $setting = 4
    set source = 0.5p
  end
  alter csrc = $source

  foreach trial $list
    foreach bit 4 3 2 1 0
      let level = (floor($trial/2^$bit) - 2*floor($trial/2^($bit + 1)))*$supply
      set level = "$&level"
      alter vt$bit dc = $level
    end

    * points: zero and a fifth of full scale, which give the slope of VOUT, then full scale
    * pushed, zero and drawn
    foreach point 0 1 2 3 4
      if $point = 0
        let drawn = 0
      else
        if $point = 1
          let drawn = $full/5
        else
          let drawn = ($point - 3)*$full
          let level = $zero + drawn*$slope
          if level > $top
            let drawn = ($top - $zero)/$slope
          end
          if level < $bottom
            let drawn = ($bottom - $zero)/$slope
          end
        end
      end
      set drawn = "$&drawn"
      destroy all

      * Up to five tries: the default direct iteration, then source stepping alone, first at zero
      * current and then at the point, the same with 1 pA more drawn, and the default iteration
      * 3 nA either side of the point, which moves VOUT by 6 mV in range 1. At ff_hot in range 2, at
      * codes 21 and 29 with full scale, the direct iteration met a singular matrix inside the
      * range-2 network and converged to IN at 4387 V, where res_xhigh_po's body has a negative
      * resistance, and source stepping that started from there kept a linearisation whose loop
      * gain at 1 kHz was 0.003. From the zero-current point source stepping reached the true one.
      * At ff, 1.98 V, -40 C with high passives some points of range 1 were true only 3 nA away,
      * since which currents fall on false points changes with picoamps. Each ac analysis finds its
      * own operating point by the try's method, so a try counts only with IN at the reference and,
      * where the loop is measured, a loop gain above 10 at 1 kHz.
      set done = 0
      set try = 1
      repeat 5
        if $done = 0
          if $try = 2 | $try = 3
            optran 0 0 1 100n 10u 0
            alter iin dc = 0
            op
          end
          let nudged = $drawn
          if $try = 3
            let nudged = $drawn + 1e-12
          end
          if $try = 4
            let nudged = $drawn + 3e-9
          end
          if $try = 5
            let nudged = $drawn - 3e-9
          end
          set applied = "$&nudged"
          alter iin dc = $applied
          op
          if abs(v(in) - 0.7) < 0.05
            set done = 1
          end
          if $done = 1 & $point = 0
            set zero = "$&v(vout)"
          end
          if $done = 1 & $point = 1
            let slope = (v(vout) - $zero)/$applied
            set slope = "$&slope"
          end
          if $done = 1 & $point > 1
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
            if tmag[0] < 10
              set done = 0
            end
          end
          if $try = 2 | $try = 3
            optran 1 0 1 100n 10u 0
          end
          if $done = 0
            echo try $try failed at setting $setting code $trial current $drawn
          end
          let next = $try + 1
          set try = "$&next"
        end
      end
      if $done = 0
        echo Error: no true operating point at setting $setting code $trial current $drawn
      end

      if $done = 1 & $point > 1
        let fc = -1
        meas ac fc when tmag=1 fall=1
        let phase = -999
        meas ac phase find tph at=fc
        if fc < 0 | phase < -900
          echo loop setting $setting code $trial current $drawn has no crossover
          let margin = -999
        else
          let margin = 180 + phase
        end
        set margin = "$&margin"
        if $setting = 0 & $margin < $kept
          set kept = $margin
        end
        if $margin < $worst
          set worst = $margin
          echo worst so far setting $setting code $trial current $drawn margin $margin
        end
        set measured = 1
      end
      destroy all
    end
  end
end
alter iin dc = 0
if $measured = 0
  echo Error: no loop was measured
end
echo pm_deg = $kept
echo pm_min_deg = $worst
.endc
