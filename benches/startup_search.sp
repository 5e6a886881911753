simtrode trim search started 2 us after reset from a cold start, against a search from the settled bias
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/buffers.spice
.include $ROOT/benches/logic_io.spice
.include $ROOT/benches/reference.spice

* supplies and reference, ramped together
Vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
Vstim vstim 0 pwl(0 0 1u 0 11u {vstim})
Vmid vmid 0 pwl(0 0 1u 0 11u {vstim/2})
* reference through a bench mirror, which cannot pull the pin below ground
Iref 0 iref_in pwl(0 0 1u 0 11u 1u)
XREF iref iref_in 0 bench_reference

* electrode load
Vmeas elec e1 0
Rser e1 e2 1k
Cdl e2 vmid 100n
Rpar e2 vmid 10meg

* requests, 1 kohm sources with 5 ns edges, changing between clock edges; the 1 MHz clock,
* rising first at 0.5 us, is the logic rig's own (benches/logic_io.spice)
* reset released at 12.2 us; the first search is asked for in the hold-off, the second after shorting
Vrst rst_source 0 pwl(0 0 12.2u 0 12.205u {vdd})
Rrst rst_source rst_n 1k
Vcode code_source 0 {vdd}
Rcode code_source code 1k
Vtrim trim_source 0 pwl(0 0 14.2u 0 14.205u {vdd} 16.2u {vdd} 16.205u 0 119.2u 0 119.205u {vdd}
+ 121.2u {vdd} 121.205u 0)
Rtrim trim_source trim_start 1k
* pulses only at the searched code
Vany_code any_code 0 0
Vshort short_source 0 pwl(0 0 109.2u 0 109.205u {vdd} 115.2u {vdd} 115.205u 0)
Rshort short_source short_req 1k
Vlow low_source 0 0
Rcath low_source cath_req 1k
Ranod low_source anod_req 1k

XLOGIC rst_n code code code code code cath_req anod_req short_req trim_start any_code comp_out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4
+ trim_half trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 code_ok off_code
+ vdd 0 simtrode_logic

XCH vdd 0 vstim vmid iref elec t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4 trim_half
+ comp_out channel

.control
save v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(trim_done) v(test_conn)
+ v(vstim) v(xch.vcn) v(xch.vcp)
* ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices; the time steps here are
* chosen as in the benches without the logic (same figures in the trim bench, 40% fewer points)
set xtrtol=7
tran 200n 153u
let vcp_drop = v(vstim) - v(xch.vcp)
meas tran first0 find v(trim_code0) at=108u
meas tran first1 find v(trim_code1) at=108u
meas tran first2 find v(trim_code2) at=108u
meas tran first3 find v(trim_code3) at=108u
meas tran first4 find v(trim_code4) at=108u
meas tran first_done find v(trim_done) at=108u
meas tran first_conn max v(test_conn) from=76u to=107u
meas tran second0 find v(trim_code0) at=152u
meas tran second1 find v(trim_code1) at=152u
meas tran second2 find v(trim_code2) at=152u
meas tran second3 find v(trim_code3) at=152u
meas tran second4 find v(trim_code4) at=152u
meas tran second_conn max v(test_conn) from=119u to=152u
meas tran second_conn_before max v(test_conn) from=108u to=119u
meas tran vcn_first find v(xch.vcn) at=76.4u
meas tran vcn_second find v(xch.vcn) at=120.4u
meas tran vcp_first find vcp_drop at=76.4u
meas tran vcp_second find vcp_drop at=120.4u
let first_code = (first0 gt 0.6) + 2*(first1 gt 0.6) + 4*(first2 gt 0.6) + 8*(first3 gt 0.6) + 16*(first4 gt 0.6)
let second_code = (second0 gt 0.6) + 2*(second1 gt 0.6) + 4*(second2 gt 0.6) + 8*(second3 gt 0.6) + 16*(second4 gt 0.6)
let first_search_ran = (first_conn gt 0.6) * (first_done gt 0.6)
let second_search_ran = (second_conn gt 0.6) * (second_conn_before lt 0.6)
let both_ran = first_search_ran * second_search_ran
let search_code_difference = both_ran*abs(first_code - second_code) + (1 - both_ran)*32
let bias_step_mv = max(abs(vcn_second - vcn_first), abs(vcp_second - vcp_first))*1000
print first_code second_code search_code_difference first_search_ran second_search_ran bias_step_mv
.endc
.end
