simtrode trim search at code 31, then both sides at codes 31, 10, 5, 2 and 1
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/buffers.spice
.include $ROOT/benches/logic_io.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
Vmid vmid 0 {vstim/2}
Iref iref 0 1u
Riref iref 0 1g

* electrode load
Vmeas elec e1 0
Rser e1 e2 1k
Cdl e2 vmid 100n
Rpar e2 vmid 10meg


* clock and requests, 1 kohm sources with 5 ns edges, changing between clock edges
Vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 2.2u 0 2.205u {vdd})
Rrst rst_source rst_n 1k
Vtrim trim_source 0 pwl(0 0 28.2u 0 28.205u {vdd} 30.2u {vdd} 30.205u 0)
Rtrim trim_source trim_start 1k
Vcath cath_source 0 pwl(0 0 6.2u 0 6.205u {vdd} 14.2u {vdd} 14.205u 0 58.2u 0 58.205u {vdd} 66.2u {vdd} 66.205u 0 84.2u 0 84.205u {vdd} 92.2u {vdd} 92.205u 0 110.2u 0 110.205u {vdd} 118.2u {vdd} 118.205u 0 136.2u 0 136.205u {vdd} 144.2u {vdd} 144.205u 0 162.2u 0 162.205u {vdd} 170.2u {vdd} 170.205u 0)
Rcath cath_source cath_req 1k
Vanod anod_source 0 pwl(0 0 16.2u 0 16.205u {vdd} 24.2u {vdd} 24.205u 0 68.2u 0 68.205u {vdd} 76.2u {vdd} 76.205u 0 94.2u 0 94.205u {vdd} 102.2u {vdd} 102.205u 0 120.2u 0 120.205u {vdd} 128.2u {vdd} 128.205u 0 146.2u 0 146.205u {vdd} 154.2u {vdd} 154.205u 0 172.2u 0 172.205u {vdd} 180.2u {vdd} 180.205u 0)
Ranod anod_source anod_req 1k
Vshort short_source 0 pwl(0 0 3.2u 0 3.205u {vdd} 6.2u {vdd} 6.205u 0 24.2u 0 24.205u {vdd} 58.2u {vdd} 58.205u 0 76.2u 0 76.205u {vdd} 84.2u {vdd} 84.205u 0 102.2u 0 102.205u {vdd} 110.2u {vdd} 110.205u 0 128.2u 0 128.205u {vdd} 136.2u {vdd} 136.205u 0 154.2u 0 154.205u {vdd} 162.2u {vdd} 162.205u 0 180.2u 0 180.205u {vdd})
Rshort short_source short_req 1k
* code 31 through the search, then 10, 5, 2 and 1, each written during shorting
Vcode0 code0_source 0 pwl(0 {vdd} 82.2u {vdd} 82.205u 0 108.2u 0 108.205u {vdd} 134.2u {vdd} 134.205u 0 160.2u 0 160.205u {vdd})
Rcode0 code0_source code0 1k
Vcode1 code1_source 0 pwl(0 {vdd} 108.2u {vdd} 108.205u 0 134.2u 0 134.205u {vdd} 160.2u {vdd} 160.205u 0)
Rcode1 code1_source code1 1k
Vcode2 code2_source 0 pwl(0 {vdd} 82.2u {vdd} 82.205u 0 108.2u 0 108.205u {vdd} 134.2u {vdd} 134.205u 0)
Rcode2 code2_source code2 1k
Vcode3 code3_source 0 pwl(0 {vdd} 108.2u {vdd} 108.205u 0)
Rcode3 code3_source code3 1k
Vcode4 code4_source 0 pwl(0 {vdd} 82.2u {vdd} 82.205u 0)
Rcode4 code4_source code4 1k

XLOGIC clk rst_n code0 code1 code2 code3 code4 cath_req anod_req short_req trim_start comp_out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim_half
+ trim_done trim_code0 trim_code1 trim_code2 trim_code3 vdd 0 simtrode_logic

XCH vdd 0 vstim vmid iref elec t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim_half comp_out channel

* the operating point otherwise leaves the comparator's latches balanced, drawing 90 uA
.ic v(xch.xcomp.hold_p)=0 v(xch.xcomp.hold_n)={vstim} v(xch.xcomp.core_p)=0 v(xch.xcomp.core_n)={vdd}

.control
save i(vmeas) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3)
tran 20n 190u
meas tran sink_untrimmed avg i(vmeas) from=11.2u to=14.2u
meas tran source_untrimmed avg i(vmeas) from=21.2u to=24.2u
meas tran sink_31 avg i(vmeas) from=63.2u to=66.2u
meas tran source_31 avg i(vmeas) from=73.2u to=76.2u
let balance_31_pct = (abs(source_31)/abs(sink_31) - 1)*100
meas tran sink_10 avg i(vmeas) from=89.2u to=92.2u
meas tran source_10 avg i(vmeas) from=99.2u to=102.2u
let balance_10_pct = (abs(source_10)/abs(sink_10) - 1)*100
meas tran sink_5 avg i(vmeas) from=115.2u to=118.2u
meas tran source_5 avg i(vmeas) from=125.2u to=128.2u
let balance_5_pct = (abs(source_5)/abs(sink_5) - 1)*100
meas tran sink_2 avg i(vmeas) from=141.2u to=144.2u
meas tran source_2 avg i(vmeas) from=151.2u to=154.2u
let balance_2_pct = (abs(source_2)/abs(sink_2) - 1)*100
meas tran sink_1 avg i(vmeas) from=167.2u to=170.2u
meas tran source_1 avg i(vmeas) from=177.2u to=180.2u
let balance_1_pct = (abs(source_1)/abs(sink_1) - 1)*100
meas tran code0 find v(trim_code0) at=188u
meas tran code1 find v(trim_code1) at=188u
meas tran code2 find v(trim_code2) at=188u
meas tran code3 find v(trim_code3) at=188u
let untrimmed_pct = (abs(source_untrimmed)/abs(sink_untrimmed) - 1)*100
let mismatch_pct = balance_31_pct
let low_codes = vector(4)
let low_codes[0] = balance_10_pct
let low_codes[1] = balance_5_pct
let low_codes[2] = balance_2_pct
let low_codes[3] = balance_1_pct
let largest = vecmax(abs(low_codes))
let positive = vecmax(low_codes) ge largest
let balance_low_pct = positive*largest - (1 - positive)*largest
let trim_code = (code0 gt 0.55) + 2*(code1 gt 0.55) + 4*(code2 gt 0.55) + 8*(code3 gt 0.55)
print untrimmed_pct mismatch_pct balance_10_pct balance_5_pct balance_2_pct balance_1_pct balance_low_pct trim_code
.endc
.end
