simtrode balance at codes 10, 5, 2 and 1, each after a trim search at its own code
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

* Four blocks after the logic's 64-clock hold-off, one a code: the code written at the block's
* start (68.2, 140.2, 237.2 and 409.2 us), trim_start 3 us later, then a pulse of two 8 us
* phases 6 us plus the search after the block's start, the search taking 5 (4 + ceil(50/code))
* clocks (45, 70, 145 and 270). Shorting is asked for outside the phases.
Vrst rst_source 0 pwl(0 0 2.2u 0 2.205u {vdd})
Rrst rst_source rst_n 1k
Vshort short_source 0 pwl(0 0 65.2u 0 65.205u {vdd} 119.2u {vdd} 119.205u 0 137.2u 0 137.205u {vdd}
+ 216.2u {vdd} 216.205u 0 234.2u 0 234.205u {vdd} 388.2u {vdd} 388.205u 0 406.2u 0 406.205u {vdd}
+ 685.2u {vdd} 685.205u 0 703.2u 0 703.205u {vdd})
Rshort short_source short_req 1k
Vtrim trim_source 0 pwl(0 0 71.2u 0 71.205u {vdd} 73.2u {vdd} 73.205u 0 143.2u 0 143.205u {vdd}
+ 145.2u {vdd} 145.205u 0 240.2u 0 240.205u {vdd} 242.2u {vdd} 242.205u 0 412.2u 0 412.205u {vdd}
+ 414.2u {vdd} 414.205u 0)
Rtrim trim_source trim_start 1k
* pulses only at the searched code
Vany_code any_code 0 0
Vcath cath_source 0 pwl(0 0 119.2u 0 119.205u {vdd} 127.2u {vdd} 127.205u 0 216.2u 0 216.205u {vdd}
+ 224.2u {vdd} 224.205u 0 388.2u 0 388.205u {vdd} 396.2u {vdd} 396.205u 0 685.2u 0 685.205u {vdd}
+ 693.2u {vdd} 693.205u 0)
Rcath cath_source cath_req 1k
Vanod anod_source 0 pwl(0 0 129.2u 0 129.205u {vdd} 137.2u {vdd} 137.205u 0 226.2u 0 226.205u {vdd}
+ 234.2u {vdd} 234.205u 0 398.2u 0 398.205u {vdd} 406.2u {vdd} 406.205u 0 695.2u 0 695.205u {vdd}
+ 703.2u {vdd} 703.205u 0)
Ranod anod_source anod_req 1k

* codes 10 (01010), 5 (00101), 2 (00010) and 1 (00001)
Vcode0 code0_source 0 pwl(0 0 140.2u 0 140.205u {vdd} 237.2u {vdd} 237.205u 0 409.2u 0 409.205u {vdd})
Rcode0 code0_source code0 1k
Vcode1 code1_source 0 pwl(0 {vdd} 140.2u {vdd} 140.205u 0 237.2u 0 237.205u {vdd} 409.2u {vdd} 409.205u 0)
Rcode1 code1_source code1 1k
Vcode2 code2_source 0 pwl(0 0 140.2u 0 140.205u {vdd} 237.2u {vdd} 237.205u 0)
Rcode2 code2_source code2 1k
Vcode3 code3_source 0 pwl(0 {vdd} 140.2u {vdd} 140.205u 0)
Rcode3 code3_source code3 1k
Vcode4 code4_source 0 0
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
save i(vmeas) v(sw_cath) v(sw_anod) v(trim_done) v(off_code)
save v(trim_code0) v(trim_code1) v(trim_code2) v(trim_code3) v(trim_code4)
* ngspice lowers trtol from 7 to 1 in a circuit with XSPICE devices; the time steps here are
* chosen as in the benches without the logic
set xtrtol=7
tran 200n 708u

* each reading is the last 3 us before its switch opens, and each search must have run
let balance = vector(4)
let trim_codes = vector(4)
let searched = vector(4)
let flagged = vector(4)
let k = 0
while k < 4
  let edge = k + 1
  meas tran cath_open when v(sw_cath)=0.6 fall=$&edge
  meas tran anod_open when v(sw_anod)=0.6 fall=$&edge
  let to = cath_open - 0.3u
  let from = to - 3u
  meas tran sink avg i(vmeas) from=$&from to=$&to
  let to = anod_open - 0.3u
  let from = to - 3u
  meas tran source avg i(vmeas) from=$&from to=$&to
  meas tran done find v(trim_done) at=$&to
  meas tran off find v(off_code) at=$&to
  let balance[k] = (abs(source)/abs(sink) - 1)*100
  let searched[k] = done gt 0.6
  let flagged[k] = off gt 0.6
  let trim_codes[k] = 0
  let bit = 0
  let weight = 1
  while bit < 5
    meas tran level find v(trim_code$&bit) at=$&to
    let trim_codes[k] = trim_codes[k] + (level gt 0.6)*weight
    let bit = bit + 1
    let weight = 2*weight
  end
  let k = k + 1
end
let balance_10_pct = balance[0]
let balance_5_pct = balance[1]
let balance_2_pct = balance[2]
let balance_1_pct = balance[3]
let trim_10 = trim_codes[0]
let trim_5 = trim_codes[1]
let trim_2 = trim_codes[2]
let trim_1 = trim_codes[3]
let largest = vecmax(abs(balance))
let positive = vecmax(balance) ge largest
let balance_working_pct = positive*largest - (1 - positive)*largest
let searches_missed = 4 - 4*mean(searched)
let off_code_pulses = 4*mean(flagged)
print balance_10_pct balance_5_pct balance_2_pct balance_1_pct balance_working_pct
print trim_10 trim_5 trim_2 trim_1 searches_missed off_code_pulses
.endc
.end
