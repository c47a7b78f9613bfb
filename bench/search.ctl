.control
* static search, the comparator taken as ideal
op
let supply = v(vdd)
set supply = "$&supply"
alter vsearch dc = $supply
alter iin dc = 0
op
if abs(v(in) - 0.7) > 0.05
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

  * With the range-2 network in place, the noise deck at tt converged to IN at -0.88 V at code 13,
  * and the same point with 1 pA more drawn converged to the true one, so that is tried once
  * before the run fails. 1 pA moves VOUT by 2 uV.
  if abs(v(in) - 0.7) > 0.05
    echo retry of bit $bit with 1 pA more drawn
    alter iin dc = 250.001n
    op
    alter iin dc = 250n
  end
  if abs(v(in) - 0.7) > 0.05
    echo Error: false operating point during the search
  end

  let weight = 2^$bit
  if v(vout) > $target
    alter vt$bit dc = 0
  else
    let sum = $code + weight
    set code = "$&sum"
  end
end
alter vsearch dc = 0
alter iin dc = 0
echo code = $code
.endc
