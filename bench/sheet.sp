res_xhigh_po sheet override at the corner
vtop top 0 1
xr top 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=141
vsheet sheet 0 {xhigh_rs}
rsheet sheet 0 1meg

.control
op
let r_kohm = 1e-3/(-i(vtop))
let rs_set = v(sheet)
let sq_eff = 1e3*r_kohm/rs_set
print r_kohm rs_set sq_eff
.endc
.end
