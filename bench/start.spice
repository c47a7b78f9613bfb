* Starting values for the channel's static operating points. ngspice takes a .nodeset as the
* initial state of a transient with uic, so decks that power up with uic leave this file out.
*
* res_xhigh_po can pull the solver into a false operating point with IN below ground, so IN and
* VOUT start near the reference.
.nodeset v(in)=0.7 v(vout)=0.7
*
* The direct iteration starts every node at zero but these, and with the comparator's preamplifier
* outputs at zero it failed at most operating points with SEARCH low. They sit at the supply while
* SEARCH is low and about 0.6 V below it while SEARCH is high, so the supply is the start.
.nodeset v(xch.xcomp.pre_n)={vdd} v(xch.xcomp.pre_p)={vdd}
