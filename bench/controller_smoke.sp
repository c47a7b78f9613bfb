controller hook smoke run with a fixed comparator pattern

.include controller.spice
.param vdd=1.8

vdd vdd 0 {vdd}

* tester
* CLK rises at 10u + n*25u. The search starts at the edge of 35u and decides at
* 60u, 85u, 110u, 135u and 160u. COMP changes 1 us into each low phase and gives
* the decisions 1 0 0 1 0, so the kept code is 01101.
vclk clk_source 0 pulse(0 {vdd} 10u 1n 1n 12.5u 25u)
rclk clk_source clk 1k
vrst rst_source 0 pwl(0 0 20u 0 20.001u {vdd})
rrst rst_source rst_n 1k
vtest test_source 0 {vdd}
rtest test_source test 1k
vstart start_source 0 {vdd}
rstart start_source start 1k
vcomp comp_source 0 pwl(0 0 48.5u 0 48.501u {vdd} 73.5u {vdd} 73.501u 0 123.5u 0 123.501u {vdd} 148.5u {vdd} 148.501u 0)
rcomp comp_source comp 1k
vset set_source 0 0
rset set_source trim_set 1k

xctl vdd 0 clk rst_n test start comp trim_set trim_set trim_set trim_set trim_set
+ trim4 trim3 trim2 trim1 trim0 done search tia_controller

* trim switch gates
ctrim4 trim4 0 20f
ctrim3 trim3 0 20f
ctrim2 trim2 0 20f
ctrim1 trim1 0 20f
ctrim0 trim0 0 20f
cdone done 0 20f
csearch search 0 20f

.control
tran 50n 175u
meas tran supply find v(vdd) at=170u
meas tran bit4 find v(trim4) at=170u
meas tran bit3 find v(trim3) at=170u
meas tran bit2 find v(trim2) at=170u
meas tran bit1 find v(trim1) at=170u
meas tran bit0 find v(trim0) at=170u
meas tran done_level find v(done) at=170u
meas tran search_level find v(search) at=170u
let half = supply / 2
let code = 16 * (bit4 gt half) + 8 * (bit3 gt half) + 4 * (bit2 gt half) + 2 * (bit1 gt half) + (bit0 gt half)
let done_flag = done_level gt half
let search_flag = search_level gt half
echo "code = $&code"
echo "done = $&done_flag"
echo "search = $&search_flag"
.endc

.end
