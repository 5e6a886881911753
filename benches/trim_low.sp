simtrode balance at codes 31, 10, 5, 2 and 1 after the code-31 trim search
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/buffers.spice
.include $ROOT/benches/logic_io.spice
.include $ROOT/benches/reference.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
Vmid vmid 0 {vstim/2}
* reference through a bench mirror, which cannot pull the pin below ground
Iref 0 iref_in 1u
XREF iref iref_in 0 bench_reference

* electrode load
Vmeas elec e1 0
Rser e1 e2 1k
Cdl e2 vmid 100n
Rpar e2 vmid 10meg

* search at code 31 after the logic's 64-clock hold-off, then one pulse at each code
.param start=68.2u phase=8u tr=5n
.param search={start+5u} first={search+30u} block={5u+2*phase}

* requests, 1 kohm sources with 5 ns edges, changing between clock edges; the 1 MHz clock,
* rising first at 0.5 us, is the logic rig's own (benches/logic_io.spice)
Vrst rst_source 0 pwl(0 0 2.2u 0 {2.2u+tr} {vdd})
Rrst rst_source rst_n 1k
Vshort short_source 0 pwl(0 0 {start} 0 {start+tr} {vdd} {start+3u} {vdd} {start+3u+tr} 0 {first+0*block} 0
+ {first+0*block+tr} {vdd} {first+0*block+3u} {vdd} {first+0*block+3u+tr} 0 {first+1*block} 0
+ {first+1*block+tr} {vdd} {first+1*block+3u} {vdd} {first+1*block+3u+tr} 0 {first+2*block} 0
+ {first+2*block+tr} {vdd} {first+2*block+3u} {vdd} {first+2*block+3u+tr} 0 {first+3*block} 0
+ {first+3*block+tr} {vdd} {first+3*block+3u} {vdd} {first+3*block+3u+tr} 0 {first+4*block} 0
+ {first+4*block+tr} {vdd} {first+4*block+3u} {vdd} {first+4*block+3u+tr} 0 {first+5*block} 0
+ {first+5*block+tr} {vdd})
Rshort short_source short_req 1k
Vtrim trim_source 0 pwl(0 0 {search} 0 {search+tr} {vdd} {search+2u} {vdd} {search+2u+tr} 0)
Rtrim trim_source trim_start 1k
* pulses at codes other than the searched one
Vany_code any_code 0 {vdd}
Vcath cath_source 0 pwl(0 0 {first+0*block+3u} 0 {first+0*block+3u+tr} {vdd} {first+0*block+3u+phase} {vdd}
+ {first+0*block+3u+phase+tr} 0 {first+1*block+3u} 0 {first+1*block+3u+tr} {vdd} {first+1*block+3u+phase}
+ {vdd} {first+1*block+3u+phase+tr} 0 {first+2*block+3u} 0 {first+2*block+3u+tr} {vdd}
+ {first+2*block+3u+phase} {vdd} {first+2*block+3u+phase+tr} 0 {first+3*block+3u} 0 {first+3*block+3u+tr}
+ {vdd} {first+3*block+3u+phase} {vdd} {first+3*block+3u+phase+tr} 0 {first+4*block+3u} 0
+ {first+4*block+3u+tr} {vdd} {first+4*block+3u+phase} {vdd} {first+4*block+3u+phase+tr} 0)
Rcath cath_source cath_req 1k
Vanod anod_source 0 pwl(0 0 {first+0*block+5u+phase} 0 {first+0*block+5u+phase+tr} {vdd}
+ {first+0*block+5u+2*phase} {vdd} {first+0*block+5u+2*phase+tr} 0 {first+1*block+5u+phase} 0
+ {first+1*block+5u+phase+tr} {vdd} {first+1*block+5u+2*phase} {vdd} {first+1*block+5u+2*phase+tr} 0
+ {first+2*block+5u+phase} 0 {first+2*block+5u+phase+tr} {vdd} {first+2*block+5u+2*phase} {vdd}
+ {first+2*block+5u+2*phase+tr} 0 {first+3*block+5u+phase} 0 {first+3*block+5u+phase+tr} {vdd}
+ {first+3*block+5u+2*phase} {vdd} {first+3*block+5u+2*phase+tr} 0 {first+4*block+5u+phase} 0
+ {first+4*block+5u+phase+tr} {vdd} {first+4*block+5u+2*phase} {vdd} {first+4*block+5u+2*phase+tr} 0)
Ranod anod_source anod_req 1k
* code 31 through the search, each later code written 1 us into its shorting phase
Vcode0 code0_source 0 pwl(0 {vdd} {first+1*block+1u} {vdd} {first+1*block+1u+tr} 0 {first+2*block+1u} 0
+ {first+2*block+1u+tr} {vdd} {first+3*block+1u} {vdd} {first+3*block+1u+tr} 0 {first+4*block+1u} 0
+ {first+4*block+1u+tr} {vdd})
Rcode0 code0_source code0 1k
Vcode1 code1_source 0 pwl(0 {vdd} {first+2*block+1u} {vdd} {first+2*block+1u+tr} 0 {first+3*block+1u} 0
+ {first+3*block+1u+tr} {vdd} {first+4*block+1u} {vdd} {first+4*block+1u+tr} 0)
Rcode1 code1_source code1 1k
Vcode2 code2_source 0 pwl(0 {vdd} {first+1*block+1u} {vdd} {first+1*block+1u+tr} 0 {first+2*block+1u} 0
+ {first+2*block+1u+tr} {vdd} {first+3*block+1u} {vdd} {first+3*block+1u+tr} 0)
Rcode2 code2_source code2 1k
Vcode3 code3_source 0 pwl(0 {vdd} {first+2*block+1u} {vdd} {first+2*block+1u+tr} 0)
Rcode3 code3_source code3 1k
Vcode4 code4_source 0 pwl(0 {vdd} {first+1*block+1u} {vdd} {first+1*block+1u+tr} 0)
Rcode4 code4_source code4 1k

XLOGIC rst_n code0 code1 code2 code3 code4 cath_req anod_req short_req trim_start any_code comp_out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4
+ trim_half trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 code_ok off_code
+ vdd 0 simtrode_logic

XCH vdd 0 vstim vmid iref elec t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4 trim_half
+ comp_out channel

.control
save i(vmeas) v(sw_cath) v(sw_anod)
* ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices; the time steps here are
* chosen as in the benches without the logic (same figures in the trim bench, 40% fewer points)
set xtrtol=7
* stop, written out: start + 35 us + 5 blocks of (5 us + 2 phases) + 7 us, since at codes 1 and
* 2 the switches open 4.3 us after their requests
tran 200n 215.2u

* each reading is the last 3 us before its switch opens
let balance = vector(5)
let k = 0
while k < 5
  let edge = k + 1
  meas tran cath_open when v(sw_cath)=0.6 fall=$&edge
  meas tran anod_open when v(sw_anod)=0.6 fall=$&edge
  let to = cath_open - 0.3u
  let from = to - 3u
  meas tran sink avg i(vmeas) from=$&from to=$&to
  let to = anod_open - 0.3u
  let from = to - 3u
  meas tran source avg i(vmeas) from=$&from to=$&to
  let balance[k] = (abs(source)/abs(sink) - 1)*100
  let k = k + 1
end
let balance_31_pct = balance[0]
let balance_10_pct = balance[1]
let balance_5_pct = balance[2]
let balance_2_pct = balance[3]
let balance_1_pct = balance[4]
let low_codes = vector(4)
let low_codes[0] = balance_10_pct
let low_codes[1] = balance_5_pct
let low_codes[2] = balance_2_pct
let low_codes[3] = balance_1_pct
let largest = vecmax(abs(low_codes))
let positive = vecmax(low_codes) ge largest
let balance_low_pct = positive*largest - (1 - positive)*largest
print balance_31_pct balance_10_pct balance_5_pct balance_2_pct balance_1_pct balance_low_pct
.endc
.end
