simtrode trim search at code 31, both sides before and after it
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

* first request after the logic's 64-clock hold-off, phases of length phase
.param start=68.2u phase=8u tr=5n
.param cath_untrimmed={start+3u} anod_untrimmed={start+5u+phase} search={start+10u+2*phase}
.param cath_trimmed={search+37u} anod_trimmed={search+39u+phase}

* requests, 1 kohm sources with 5 ns edges, changing between clock edges; the 1 MHz clock,
* rising first at 0.5 us, is the logic rig's own (benches/logic_io.spice)
Vrst rst_source 0 pwl(0 0 2.2u 0 {2.2u+tr} {vdd})
Rrst rst_source rst_n 1k
Vcode code_source 0 {vdd}
Rcode code_source code 1k
Vshort short_source 0 pwl(0 0 {start} 0 {start+tr} {vdd} {cath_untrimmed} {vdd} {cath_untrimmed+tr} 0
+ {anod_untrimmed+phase} 0 {anod_untrimmed+phase+tr} {vdd} {search-2u} {vdd} {search-2u+tr} 0
+ {cath_trimmed-3u} 0 {cath_trimmed-3u+tr} {vdd} {cath_trimmed} {vdd} {cath_trimmed+tr} 0
+ {anod_trimmed+phase} 0 {anod_trimmed+phase+tr} {vdd})
Rshort short_source short_req 1k
Vtrim trim_source 0 pwl(0 0 {search} 0 {search+tr} {vdd} {search+2u} {vdd} {search+2u+tr} 0)
Rtrim trim_source trim_start 1k
* the untrimmed pulse comes before any search
Vany_code any_code 0 {vdd}
Vcath cath_source 0 pwl(0 0 {cath_untrimmed} 0 {cath_untrimmed+tr} {vdd} {cath_untrimmed+phase} {vdd}
+ {cath_untrimmed+phase+tr} 0 {cath_trimmed} 0 {cath_trimmed+tr} {vdd} {cath_trimmed+phase} {vdd}
+ {cath_trimmed+phase+tr} 0)
Rcath cath_source cath_req 1k
Vanod anod_source 0 pwl(0 0 {anod_untrimmed} 0 {anod_untrimmed+tr} {vdd} {anod_untrimmed+phase} {vdd}
+ {anod_untrimmed+phase+tr} 0 {anod_trimmed} 0 {anod_trimmed+tr} {vdd} {anod_trimmed+phase} {vdd}
+ {anod_trimmed+phase+tr} 0)
Ranod anod_source anod_req 1k

XLOGIC rst_n code code code code code cath_req anod_req short_req trim_start any_code comp_out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4
+ trim_half trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 code_ok off_code
+ vdd 0 simtrode_logic

XCH vdd 0 vstim vmid iref elec t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4 trim_half
+ comp_out channel

.control
save i(vmeas) v(sw_cath) v(sw_anod) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(trim_done)
* ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices; the time steps here are
* chosen as in the benches without the logic (same figures in the trim bench, 40% fewer points)
set xtrtol=7
* stop, written out: start + 53 us + 4 phases, since the last switch opens 2.3 us after its request
tran 200n 153.2u

* each reading is the last 3 us before its switch opens
meas tran cath_open_untrimmed when v(sw_cath)=0.6 fall=1
meas tran anod_open_untrimmed when v(sw_anod)=0.6 fall=1
meas tran cath_open_trimmed when v(sw_cath)=0.6 fall=2
meas tran anod_open_trimmed when v(sw_anod)=0.6 fall=2
let to = cath_open_untrimmed - 0.3u
let from = to - 3u
meas tran sink_untrimmed avg i(vmeas) from=$&from to=$&to
let to = anod_open_untrimmed - 0.3u
let from = to - 3u
meas tran source_untrimmed avg i(vmeas) from=$&from to=$&to
let to = cath_open_trimmed - 0.3u
let from = to - 3u
meas tran sink_trimmed avg i(vmeas) from=$&from to=$&to
let to = anod_open_trimmed - 0.3u
let from = to - 3u
meas tran source_trimmed avg i(vmeas) from=$&from to=$&to
let last = anod_open_trimmed + 0.5u
meas tran code0 find v(trim_code0) at=$&last
meas tran code1 find v(trim_code1) at=$&last
meas tran code2 find v(trim_code2) at=$&last
meas tran code3 find v(trim_code3) at=$&last
meas tran code4 find v(trim_code4) at=$&last
meas tran done find v(trim_done) at=$&last

* the reset code's ratio is 1.004, so the untrimmed figure divides it out
let untrimmed_pct = (abs(source_untrimmed)/abs(sink_untrimmed)/1.004 - 1)*100
let mismatch_pct = (abs(source_trimmed)/abs(sink_trimmed) - 1)*100
let trim_code = (code0 gt 0.55) + 2*(code1 gt 0.55) + 4*(code2 gt 0.55) + 8*(code3 gt 0.55) + 16*(code4 gt 0.55)
let trim_done = done gt 0.55
print untrimmed_pct mismatch_pct trim_code trim_done
.endc
.end
