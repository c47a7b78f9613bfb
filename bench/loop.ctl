* Loop gain by a Tian probe at the kept code, then at every code in normal and test mode, with
* 10 pF and with the pad alone. The deck sets range (1 or 2) and full (the full-scale current)
* before this file.
*
* Where full scale would take VOUT within 0.2 V of a rail, at codes far from the kept one, the
* current is cut to what leaves it there: beyond that the output stage leaves saturation and the
* loop has no gain to measure. The search's reset code at ss_cold, near 1.42 V, is inside that span.
*
* The kept code's margin is taken at zero current, full scale pushed and full scale drawn. The other
* codes are measured at zero current, and at full scale only at codes 0 and 31 and at the two codes
* with the least margin at zero current and their neighbours. In the loop and loop2 runs at tt,
* ss_cold and ff_hot at commit 3469384, which took full scale at every code, the least margin of
* every setting was at the code with the least margin at zero current, and full scale took at
* most 1.94 degrees from a code's margin in range 1 and 21.49 degrees in range 2. Full scale at
* every code kept the crossings that need retries running past 60 minutes.
.control
set trimmed = $code
set worst = 180
set kept = 180
set measured = 0
set retried = 0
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

  * test mode: in range 1 the search's own state; HOLD1 holds range 1 until DONE, so range 2's
  * test mode is the tester reading VOUT on the pad after DONE, with SEARCH and HOLD1 low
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
  alter vhold1 dc = $search_level
  set source = 10p
  if $setting = 2 | $setting = 4
    set source = 0.5p
  end
  alter csrc = $source

  * zero current at every code, then full scale where the margin is bounded
  set lowest = -9
  set lowest_margin = 999
  set second = -9
  set second_margin = 999
  foreach pass 1 2
    foreach trial $list
      set take = 0
      if $pass = 1 & $setting > 0
        set take = 1
        set points = ( 0 )
      end
      if $pass = 2
        if $setting = 0 | $trial = 0 | $trial = 31 | abs($trial - $lowest) < 2 | abs($trial - $second) < 2
          set take = 1
          set points = ( 0 1 2 5 3 4 )
        end
      end

      if $take = 1
        foreach bit 4 3 2 1 0
          let level = (floor($trial/2^$bit) - 2*floor($trial/2^($bit + 1)))*$supply
          set level = "$&level"
          alter vt$bit dc = $level
        end

        * points: zero, half of full scale drawn and pushed for the slope of VOUT on each side, half
        * of full scale drawn again (5), then full scale pushed and drawn. Point 5 counts only with
        * its slope within 2% of the pushed side's: at ff_cold_high_passives in test mode, code 1's
        * first point at half scale drawn held IN within 1 mV of VREF with a slope of 9.3 MOhm,
        * where the code's own is about 2 MOhm, which cut full scale and failed every true point
        * after it. From the line through zero and a fifth of full scale, VOUT at
        * full scale pushed at codes 0 and 1 sat 2.1 to 2.5 mV off in the loop run at ss_cold at
        * commit 896484c, though IN was within 0.53 mV of VREF: the feedback resistor's voltage
        * coefficient bends VOUT, and a line from nearer points leaves less of the bend.
        set skip = 0
        foreach point $points
          if $skip = 0
            set full_scale = 0
            if $point = 3 | $point = 4
              set full_scale = 1
            end
            set looped = $full_scale
            if $point = 0
              set looped = 1
            end
            let drawn = 0
            if $point = 1 | $point = 5
              let drawn = $full/2
            end
            if $point = 2
              let drawn = -$full/2
            end
            if $point = 3
              set slope = $slope_pushed
              let drawn = -$full
            end
            if $point = 4
              set slope = $slope_drawn
              let drawn = $full
            end
            if $full_scale = 1
              let level = $zero + (drawn - $zero_current)*$slope
              if level > $top
                let drawn = $zero_current + ($top - $zero)/$slope
              end
              if level < $bottom
                let drawn = $zero_current + ($bottom - $zero)/$slope
              end
            end
            set drawn = "$&drawn"
            destroy all

            * Up to seven tries: the default iteration, then source stepping alone, first at zero
            * current and then at the point, the same with 1 pA more drawn, the default iteration
            * 3 nA either side of the point, and source stepping 3 nA either side. A try counts only with IN within 5 mV of
            * VREF, VOUT within 2 mV of the line through the code's zero and slope points, and a
            * loop gain at 1 kHz above 100 and within a factor of two of the zero point's. False
            * points have met the old 50 mV and loop gain of 10: source stepping has left the
            * range-2 network's linearisation with a loop gain of 0.003 at 1 kHz at the right
            * node voltages, and which currents fall on false points changes with picoamps.
            set done = 0
            set try = 1
            repeat 7
              if $done = 0
                if $try = 2 | $try = 3 | $try > 5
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
                if $try = 5 | $try = 7
                  let nudged = $drawn - 3e-9
                end
                if $try = 6
                  let nudged = $drawn + 3e-9
                end
                set applied = "$&nudged"
                alter iin dc = $applied
                op
                let in_error = v(in) - v(vref)
                set in_error = "$&in_error"
                set line_error = none
                set gain = none
                if abs(v(in) - v(vref)) < 5m
                  set done = 1
                end
                if $done = 1 & $full_scale = 1
                  let line_error = v(vout) - $zero - ($applied - $zero_current)*$slope
                  set line_error = "$&line_error"
                  if abs(line_error) > 2m
                    set done = 0
                  end
                end
                if $done = 1 & $point = 0
                  set found_zero = "$&v(vout)"
                end
                if $done = 1 & ($point = 1 | $point = 2 | $point = 5)
                  let found_slope = (v(vout) - $zero)/($applied - $zero_current)
                  set found_slope = "$&found_slope"
                end
                if $done = 1 & $point = 5
                  let line_error = found_slope/$slope_pushed - 1
                  set line_error = "$&line_error"
                  if abs(line_error) > 0.02
                    set done = 0
                  end
                end
                if $done = 1 & $looped = 1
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
                  let gain = tmag[0]
                  set gain = "$&gain"
                  if tmag[0] < 100
                    set done = 0
                  end
                  if $full_scale = 1
                    if tmag[0] < $zero_gain/2 | tmag[0] > 2*$zero_gain
                      set done = 0
                    end
                  end
                end
                if $try = 2 | $try = 3 | $try > 5
                  optran 1 0 1 100n 10u 0
                end
                if $done = 0
                  echo try $try failed at setting $setting code $trial current $drawn with IN - VREF $in_error line error $line_error loop gain $gain
                  let next = $try + 1
                  set try = "$&next"
                end
              end
            end

            if $done = 0
              echo Error: no true operating point at setting $setting code $trial current $drawn
              if $point < 3 | $point = 5
                set skip = 1
              end
            else
              echo point setting $setting code $trial current $drawn try $try
              let count = $retried + $try - 1
              set retried = "$&count"
              if $setting = 0 & $try > 2
                echo Error: the kept code took a nudged current at $drawn
              end
            end
            if $done = 1 & $point = 0
              set zero = $found_zero
              set zero_current = $applied
              set zero_gain = $gain
            end
            if $done = 1 & ($point = 1 | $point = 5)
              set slope_drawn = $found_slope
            end
            if $done = 1 & $point = 2
              set slope_pushed = $found_slope
            end

            if $done = 1 & $looped = 1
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
              if $pass = 1
                if $margin < $lowest_margin
                  set second = $lowest
                  set second_margin = $lowest_margin
                  set lowest = $trial
                  set lowest_margin = $margin
                else
                  if $margin < $second_margin
                    set second = $trial
                    set second_margin = $margin
                  end
                end
              end
              set measured = 1
            end
            destroy all
          end
        end
      end
    end
  end
end
alter iin dc = 0
if $measured = 0
  echo Error: no loop was measured
end
echo retried points $retried
echo pm_deg = $kept
echo pm_min_deg = $worst
.endc
