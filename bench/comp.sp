comparator threshold from both sides, with kickback on matched inputs
.include ../circuit/tia_comp.spice
.include ../circuit/tia_mux.spice

.param vref=1.2

* the decision rests on a few hundred uV under a 10 mV kick, and the default reltol of 1e-3 scattered the thresholds
* by several mV, so it is tightened. The thresholds moved by under 1 uV from 1e-5 to 1e-6.
.option reltol=1e-5

* supplies, the comparator on its own source
vddc vddc 0 {vdd}
vddm vddm 0 {vdd}

* clock and enable from the controller
* CLK is gated high after the last decision, then EN falls and CLK is held low
vclkp clkp 0 pulse({vdd} 0 12.5u 2n 2n 12.496u 25u)
vclkg clkg 0 pwl(0 1 3080u 1 3080.002u 0)
vclkh clkh 0 pwl(0 0 3080u 0 3080.002u {vdd} 3160u {vdd} 3160.002u 0)
bclk clks 0 v = v(clkp)*v(clkg) + v(clkh)
rclk clks clk 100
ven ens 0 pwl(0 {vdd} 3150u {vdd} 3150.002u 0)
ren ens en 100
vtest tests 0 pwl(0 {vdd} 3260u {vdd} 3260.002u 0)
rtest tests test 1k

* VOUT stand-in on 3.2 pF
* +2 mV and -2 mV decisions, then a ramp up from -3 to +3 mV and back at 0.1 mV a decision
vin ins 0 pwl(0 {vref+2m} 20u {vref+2m} 21u {vref-2m} 45u {vref-2m} 46u {vref-3m}
+ 62.5u {vref-3m} 1562.5u {vref+3m} 3062.5u {vref-3m} 3400u {vref-3m})
rin ins inp 100k
cin inp 0 3.2p

* tester target behind the pad
vtgt tgts 0 {vref}
rtgt tgts pad_tgt 1k
ctgt pad_tgt 0 20p

* pad voltmeter
cpad pad_vout 0 20p
rpad pad_vout 0 1g

xmux vddm 0 test inp pad_vout pad_tgt cmp_ref tia_mux
xcomp vddc 0 clk en inp cmp_ref out tia_comp

* controller input wire, estimate
cout out 0 10f

.control
save v(out) v(inp) v(cmp_ref) v(pad_vout) v(pad_tgt) v(vddc) i(vddc) v(xcomp.q) v(xcomp.q_b)
tran 1u 3300u
let half = v(vddc)[0]/2
let diff = v(inp) - v(cmp_ref)

* two fixed decisions near +2 mV and -2 mV
meas tran diff_first find diff at=12.4u
meas tran diff_second find diff at=37.4u
meas tran out_first find v(out) at=24u
meas tran out_second find v(out) at=49u
let first_mv = 1000*diff_first
let second_mv = 1000*diff_second
let p2mv_ok = out_first gt half
let m2mv_ok = out_second lt half

* threshold up and down, read 1 us before the decision that flipped OUT
meas tran t_up when v(out)=$&half rise=1 td=62u
meas tran t_down when v(out)=$&half fall=1 td=1570u
let t_up_read = t_up - 1u
let t_down_read = t_down - 1u
meas tran diff_up find diff at=$&t_up_read
meas tran diff_down find diff at=$&t_down_read
let vos_mv = 500*(diff_up + diff_down)
let hyst_mv = 1000*(diff_up - diff_down)

* mux pass in test mode, hold in normal mode
meas tran pad_at find v(pad_vout) at=3145u
meas tran inp_at find v(inp) at=3145u
meas tran ref_at find v(cmp_ref) at=3145u
meas tran tgt_at find v(pad_tgt) at=3145u
meas tran ref_held find v(cmp_ref) at=3295u
let pad_vout_err_mv = 1000*(pad_at - inp_at)
let cmp_ref_err_mv = 1000*(ref_at - tgt_at)
let cmp_ref_test_low_mv = 1000*ref_held

* idle current, CLK high and then EN low with CLK low
meas tran i_clk_high avg i(vddc) from=3100u to=3150u
meas tran i_en_low avg i(vddc) from=3200u to=3250u
meas tran q_idle find v(xcomp.q) at=3250u
meas tran q_b_idle find v(xcomp.q_b) at=3250u
let idle_clk_high_na = -1e9*i_clk_high
let idle_en_low_na = -1e9*i_en_low

print first_mv p2mv_ok second_mv m2mv_ok
print vos_mv hyst_mv
print pad_vout_err_mv cmp_ref_err_mv cmp_ref_test_low_mv
print idle_clk_high_na idle_en_low_na q_idle q_b_idle
.endc
.end
