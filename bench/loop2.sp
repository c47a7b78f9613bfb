loop gain by a tian probe between the op-amp output and its network, range 2
.include fixture.spice
.include loop_channel.spice
.include search.ctl

.control
set range = 2
set full = 2.5u
.endc

.include loop.ctl
.end
