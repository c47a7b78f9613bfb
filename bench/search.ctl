.control
* static search, the comparator taken as ideal
op
let supply = v(vdd)
set supply = "$&supply"
alter vsearch dc = $supply
alter iin dc = 0
op
let zero = v(vout)
set zero = "$&zero"
let target = v(vout) + 0.5
set target = "$&target"
alter iin dc = 250n
set code = 0
foreach bit 4 3 2 1 0
  alter vt$bit dc = $supply
  op


  * A false point is tried once more by source stepping alone, first at zero current and then at
  * 250 nA, as in bench/loop.ctl. With range 2 drawn in, the noise deck's search met false points
  * (IN at -0.88 V at tt, at -1605 V at ss_cold) that a plain second try did not leave.
  if abs(v(in) - 0.7) > 0.05
    echo false point at trial bit $bit with IN at $&v(in) V, tried again
    optran 0 0 1 100n 10u 0
    alter iin dc = 0
    op
    alter iin dc = 250n
    op
    optran 1 0 1 100n 10u 0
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
