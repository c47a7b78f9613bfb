* res_xhigh_po body sheet at the corner, since ngspice drops the model card's temperature law.
* The kit's own line has a gauss term, and ngspice keeps the first of two such definitions
* unless the later one has one too, so the override repeats the kit's form.
.param sw_sky130_fd_pr__res_xhigh_po_rs = {xhigh_rs} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
