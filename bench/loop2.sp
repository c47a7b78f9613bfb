loop gain by a tian probe between the op-amp output and its network, range 2
.include fixture.spice
.include loop_channel.spice
.include search.ctl

* starting values for range 2's own nets, with the tee's ends at VOUT's and the network's base
* most of the way there; without them most operating points of the extracted core at tt first
* fell on false points with IN at hundreds of volts, and each took a slower second try
*
* RMID starts at the reference, where it sits at zero current. From 0.95 V the direct iteration
* failed at every operating point at ff, 1.62 V, 85 C and each one took source stepping.
.nodeset v(xcore.xtrim.q0)=0.95 v(xcore.xtrim.q5)=0.8 v(xcore.xtrim.rmid)=0.7 v(aout)=0.95

.control
set range = 2
set full = 2.5u
.endc

.include loop.ctl
.end
