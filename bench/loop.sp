loop gain by a tian probe between the op-amp output and its network, range 1
.include fixture.spice
.include loop_channel.spice
.include search.ctl

.control
set range = 1
set full = 250n
.endc

.include loop.ctl
.end
