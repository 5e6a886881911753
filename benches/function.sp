simtrode biphasic pulse of 100 us a phase after the trim search at its own code
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/buffers.spice
.include $ROOT/benches/logic_io.spice
.include $ROOT/benches/reference.spice

* At the 3.0 V rail ngspice found this circuit's operating point only through its transient
* fallback with the project's 1 Tohm node shunts; with 300 Gohm gmin stepping finds it at every
* rail. The shunts then carry at most 12 pA a node, and each phase at tt moved by 0.004% (with
* 10 Gohm it moved by 0.16%, as the 1 uA reference path's nodes leaked).
.option rshunt=3e11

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

* requests, 1 kohm sources with 5 ns edges, changing between clock edges; the 1 MHz clock,
* rising first at 0.5 us, is the logic rig's own (benches/logic_io.spice)
Vrst rst_source 0 pwl(0 0 2.2u 0 2.205u {vdd})
Rrst rst_source rst_n 1k
* the search runs at the pulse's code after the hold-off, and the pulse follows it
.param pulse_code=31
.param search_clocks={5*(4 + max(2, ceil(50/pulse_code)))} late={(search_clocks - 30)*1u}
.csparam pulse_code={pulse_code}
.csparam search_clocks={search_clocks}
Vcode0 code0_source 0 {vdd*(pulse_code - 2*floor(pulse_code/2))}
Vcode1 code1_source 0 {vdd*(floor(pulse_code/2) - 2*floor(pulse_code/4))}
Vcode2 code2_source 0 {vdd*(floor(pulse_code/4) - 2*floor(pulse_code/8))}
Vcode3 code3_source 0 {vdd*(floor(pulse_code/8) - 2*floor(pulse_code/16))}
Vcode4 code4_source 0 {vdd*floor(pulse_code/16)}
Rcode0 code0_source code0 1k
Rcode1 code1_source code1 1k
Rcode2 code2_source code2 1k
Rcode3 code3_source code3 1k
Rcode4 code4_source code4 1k
Vtrim trim_source 0 pwl(0 0 6.2u 0 6.205u {vdd} 8.2u {vdd} 8.205u 0)
Rtrim trim_source trim_start 1k
* pulses only at the searched code
Vany_code any_code 0 0
Vshort short_source 0 pwl(0 0 3.2u 0 3.205u {vdd} {104.2u+late} {vdd} {104.205u+late} 0 {314.2u+late} 0
+ {314.205u+late} {vdd})
Rshort short_source short_req 1k
Vcath cath_source 0 pwl(0 0 {104.2u+late} 0 {104.205u+late} {vdd} {204.2u+late} {vdd} {204.205u+late} 0)
Rcath cath_source cath_req 1k
Vanod anod_source 0 pwl(0 0 {214.2u+late} 0 {214.205u+late} {vdd} {314.2u+late} {vdd} {314.205u+late} 0)
Ranod anod_source anod_req 1k

XLOGIC rst_n code0 code1 code2 code3 code4 cath_req anod_req short_req trim_start any_code comp_out
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4
+ trim_half trim_done trim_code0 trim_code1 trim_code2 trim_code3 trim_code4 code_ok off_code
+ vdd 0 simtrode_logic

XCH vdd 0 vstim vmid iref elec t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4 trim_half
+ comp_out channel

.control
save i(vmeas) v(elec) v(xch.t) v(comp_clk) v(sw_cath) v(sw_anod) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4) v(trim_done)
* ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices; the time steps here are
* chosen as in the benches without the logic (same figures in the trim bench, 40% fewer points)
set xtrtol=7
let late = search_clocks*1u - 30u
let stop = 416u + late
tran 200n $&stop
* windows from the switch edges, so that codes 1 and 2, whose switches follow their requests two
* clocks later, are read alike
meas tran cath_close when v(sw_cath)=0.6 rise=1
meas tran cath_open when v(sw_cath)=0.6 fall=1
meas tran anod_close when v(sw_anod)=0.6 rise=1
meas tran anod_open when v(sw_anod)=0.6 fall=1
let from = cath_close - 2.5u
let to = cath_open + 3.5u
meas tran qcath integ i(vmeas) from=$&from to=$&to
let from = to
let to = anod_open + 0.5u
meas tran qanod integ i(vmeas) from=$&from to=$&to
let from = cath_close + 1.5u
let to = cath_open - 1u
meas tran cathodic_phase avg i(vmeas) from=$&from to=$&to
let from = to - 10u
meas tran cathodic_settled avg i(vmeas) from=$&from to=$&to
let from = anod_close + 1.5u
let to = anod_open - 1u
meas tran anodic_phase avg i(vmeas) from=$&from to=$&to
let from = to - 10u
meas tran anodic_settled avg i(vmeas) from=$&from to=$&to
let at = 414u + late
meas tran code0 find v(trim_code0) at=$&at
meas tran code1 find v(trim_code1) at=$&at
meas tran code2 find v(trim_code2) at=$&at
meas tran code3 find v(trim_code3) at=$&at
meas tran code4 find v(trim_code4) at=$&at
meas tran done find v(trim_done) at=$&at
* one phase is 1 nC a code
let phase_charge = pulse_code*1n
let balance_pct = (qanod + qcath)/abs(qcath)*100
let cathodic_error_pct = (abs(qcath)/phase_charge - 1)*100
let anodic_error_pct = (abs(qanod)/phase_charge - 1)*100
let phase_error_pct = abs(cathodic_error_pct) gt abs(anodic_error_pct) ? cathodic_error_pct : anodic_error_pct
let cathodic_recovery_pct = (cathodic_phase/cathodic_settled - 1)*100
let anodic_recovery_pct = (anodic_phase/anodic_settled - 1)*100
let recovery_pct = abs(cathodic_recovery_pct) gt abs(anodic_recovery_pct) ? cathodic_recovery_pct : anodic_recovery_pct
let trim_code = (code0 gt 0.55) + 2*(code1 gt 0.55) + 4*(code2 gt 0.55) + 8*(code3 gt 0.55) + 16*(code4 gt 0.55)
let trim_done = done gt 0.55
print balance_pct cathodic_error_pct anodic_error_pct phase_error_pct cathodic_recovery_pct anodic_recovery_pct recovery_pct trim_code trim_done
wrdata pulse.txt i(vmeas) v(elec) v(xch.t) v(comp_clk) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
.endc
.end
