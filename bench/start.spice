* The direct iteration starts every node at zero but these, and with the comparator's preamplifier
* outputs at zero it failed at most operating points with SEARCH low. They sit at the supply while
* SEARCH is low and about 0.6 V below it while SEARCH is high, so the supply is the start.
.nodeset v(xch.xcomp.pre_n)={vdd} v(xch.xcomp.pre_p)={vdd}
