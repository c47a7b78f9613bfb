.control
* static search, the comparator taken as ideal
op
let supply = v(vdd)
set supply = "$&supply"
alter vsearch dc = $supply
alter vhold1 dc = $supply
alter iin dc = 0
op
if abs(v(in) - v(vref)) > 5m
  echo Error: false operating point at zero current
end
let zero = v(vout)
set zero = "$&zero"
let target = v(vout) + 0.5
set target = "$&target"
alter iin dc = 250n
set code = 0
foreach bit 4 3 2 1 0
  alter vt$bit dc = $supply
  op
  let level = v(vout)
  set held = 0
  if abs(v(in) - v(vref)) < 5m
    set held = 1
  end

  * A false point (IN at -0.88 V in the noise deck at tt, 4.6 kV in the ac deck at ff_hot) is read
  * again as the mean of two points 1, 3 or 10 nA either side. Which points are false changes with
  * picoamps of current, and VOUT is linear to far under a microvolt over 10 nA. A point counts only
  * with IN within 5 mV of VREF.
  foreach step 1n 3n 10n
    if $held = 0
      echo retry of bit $bit with 250 nA +- $step
      let above = 250n + $step
      alter iin dc = $&above
      op
      if abs(v(in) - v(vref)) < 5m
        set above_plot = $curplot
        let below = 250n - $step
        alter iin dc = $&below
        op
        if abs(v(in) - v(vref)) < 5m
          let level = ({$above_plot}.v(vout) + v(vout))/2
          set held = 1
        end
      end
      alter iin dc = 250n
    end
  end
  if $held = 0
    echo Error: false operating point during the search
  end

  let weight = 2^$bit
  if level > $target
    alter vt$bit dc = 0
  else
    let sum = $code + weight
    set code = "$&sum"
  end
end
alter vsearch dc = 0
alter vhold1 dc = 0
alter iin dc = 0
echo code = $code
.endc
