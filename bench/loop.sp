loop gain by a tian probe between the op-amp output and its network, range 1
.include fixture.spice
.include loop_channel.spice
.include search.ctl

* RANGE is low throughout, so range 2's tee is off
.nodeset v(xcore.xtrim.range_on)=0

.control
set range = 1
set full = 250n
.endc

.include loop.ctl
.end
