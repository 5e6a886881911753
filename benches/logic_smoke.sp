simtrode logic smoke run through d_cosim

.param vdd=1.2 vstim=3.3
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/buffers.spice
.include $ROOT/benches/logic_io.spice

Vvdd vdd 0 {vdd}

* clock and inputs, 1 kohm sources with 5 ns edges
Vclk clk_source 0 pulse(0 {vdd} 1u 5n 5n 495n 1u)
Rclk clk_source clk 1k
Vrst rst_source 0 pwl(0 0 2.3u 0 2.305u {vdd})
Rrst rst_source rst_n 1k

* code 20 for the pulse, then 7 written in the gap
Vcode0 code0_source 0 pwl(0 0 50.3u 0 50.305u {vdd})
Rcode0 code0_source code0 1k
Vcode1 code1_source 0 pwl(0 0 50.3u 0 50.305u {vdd})
Rcode1 code1_source code1 1k
Vcode2 code2_source 0 {vdd}
Rcode2 code2_source code2 1k
Vcode3 code3_source 0 0
Rcode3 code3_source code3 1k
Vcode4 code4_source 0 pwl(0 {vdd} 50.3u {vdd} 50.305u 0)
Rcode4 code4_source code4 1k

* search from shorting, then cathodic, gap, anodic and shorting
Vtrim trim_source 0 pwl(0 0 5.3u 0 5.305u {vdd} 8.3u {vdd} 8.305u 0)
Rtrim trim_source trim_start 1k
Vshort short_source 0 pwl(0 0 3.3u 0 3.305u {vdd} 35.3u {vdd} 35.305u 0 65.3u 0 65.305u {vdd} 75.3u {vdd} 75.305u 0)
Rshort short_source short_req 1k
Vcath cath_source 0 pwl(0 0 35.3u 0 35.305u {vdd} 45.3u {vdd} 45.305u 0)
Rcath cath_source cath_req 1k
Vanod anod_source 0 pwl(0 0 55.3u 0 55.305u {vdd} 65.3u {vdd} 65.305u 0)
Ranod anod_source anod_req 1k

* decisions read at 13, 19, 25 and 31 us are 1, 0, 1, 0, so the search ends at 0101
Vcomp comp_source 0 pulse(0 {vdd} 10u 10n 10n 5.99u 12u)
Rcomp comp_source comp_out 1k

Xlogic clk rst_n code0 code1 code2 code3 code4 cath_req anod_req short_req trim_start comp_out
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12
+ therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23
+ therm24 therm25 therm26 therm27 therm28 therm29 therm30 feed_en sw_cath sw_anod sw_short
+ test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim_half trim_done trim_code0 trim_code1
+ trim_code2 trim_code3 vdd 0 simtrode_logic

* next-stage input loads
Cload_therm0 therm0 0 5f
Cload_therm1 therm1 0 5f
Cload_therm2 therm2 0 5f
Cload_therm3 therm3 0 5f
Cload_therm4 therm4 0 5f
Cload_therm5 therm5 0 5f
Cload_therm6 therm6 0 5f
Cload_therm7 therm7 0 5f
Cload_therm8 therm8 0 5f
Cload_therm9 therm9 0 5f
Cload_therm10 therm10 0 5f
Cload_therm11 therm11 0 5f
Cload_therm12 therm12 0 5f
Cload_therm13 therm13 0 5f
Cload_therm14 therm14 0 5f
Cload_therm15 therm15 0 5f
Cload_therm16 therm16 0 5f
Cload_therm17 therm17 0 5f
Cload_therm18 therm18 0 5f
Cload_therm19 therm19 0 5f
Cload_therm20 therm20 0 5f
Cload_therm21 therm21 0 5f
Cload_therm22 therm22 0 5f
Cload_therm23 therm23 0 5f
Cload_therm24 therm24 0 5f
Cload_therm25 therm25 0 5f
Cload_therm26 therm26 0 5f
Cload_therm27 therm27 0 5f
Cload_therm28 therm28 0 5f
Cload_therm29 therm29 0 5f
Cload_therm30 therm30 0 5f
Cload_feed_en feed_en 0 5f
Cload_sw_cath sw_cath 0 5f
Cload_sw_anod sw_anod 0 5f
Cload_sw_short sw_short 0 5f
Cload_test_conn test_conn 0 5f
Cload_test_rst test_rst 0 5f
Cload_comp_clk comp_clk 0 5f
Cload_trim0 trim0 0 5f
Cload_trim1 trim1 0 5f
Cload_trim2 trim2 0 5f
Cload_trim3 trim3 0 5f
Cload_trim_half trim_half 0 5f
Cload_trim_done trim_done 0 5f
Cload_trim_code0 trim_code0 0 5f
Cload_trim_code1 trim_code1 0 5f
Cload_trim_code2 trim_code2 0 5f
Cload_trim_code3 trim_code3 0 5f

.tran 10n 80u

.control
save vdd therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11
save therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22
save therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 feed_en sw_cath sw_anod
save sw_short trim0 trim1 trim2 trim3 trim_half trim_done trim_code0 trim_code1 trim_code2
save trim_code3
run
let high = v(vdd)[0]/2

* searched code
meas tran done find v(trim_done) at=33u
let trim_done = done gt high
meas tran code_bit0 find v(trim_code0) at=33u
meas tran trim_bit0 find v(trim0) at=33u
meas tran code_bit1 find v(trim_code1) at=33u
meas tran trim_bit1 find v(trim1) at=33u
meas tran code_bit2 find v(trim_code2) at=33u
meas tran trim_bit2 find v(trim2) at=33u
meas tran code_bit3 find v(trim_code3) at=33u
meas tran trim_bit3 find v(trim3) at=33u
let trim_code = (code_bit0 gt high) + 2*(code_bit1 gt high) + 4*(code_bit2 gt high) + 8*(code_bit3 gt high)
let trim_output = (trim_bit0 gt high) + 2*(trim_bit1 gt high) + 4*(trim_bit2 gt high) + 8*(trim_bit3 gt high)
meas tran half_search find v(trim_half) at=20u
meas tran half_after find v(trim_half) at=33u
let trim_half_search = half_search gt high
let trim_half_after = half_after gt high

* cells on in each phase and in the gap
let cathodic_code = 0
let gap_code = 0
let anodic_code = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30
  meas tran cell_cathodic find v(therm$k) at=42u
  meas tran cell_gap find v(therm$k) at=52u
  meas tran cell_anodic find v(therm$k) at=62u
  let cathodic_code = cathodic_code + (cell_cathodic gt high)
  let gap_code = gap_code + (cell_gap gt high)
  let anodic_code = anodic_code + (cell_anodic gt high)
end
meas tran feed_cathodic find v(feed_en) at=42u
meas tran feed_anodic find v(feed_en) at=62u
let feed_en_cathodic = feed_cathodic gt high
let feed_en_anodic = feed_anodic gt high

* interlock
let closed = (v(sw_cath) gt high) + (v(sw_anod) gt high) + (v(sw_short) gt high)
let sw_overlap = vecmax(closed gt 1)
meas tran short_to_cathodic trig v(sw_short) val=$&high fall=1 targ v(sw_cath) val=$&high rise=1
meas tran anodic_to_short trig v(sw_anod) val=$&high fall=1 targ v(sw_short) val=$&high rise=2
meas tran dac_lead trig v(therm0) val=$&high rise=2 targ v(sw_cath) val=$&high rise=1
meas tran dac_hold trig v(sw_cath) val=$&high fall=1 targ v(therm0) val=$&high fall=2

echo trim_done = $&trim_done
echo trim_code = $&trim_code
echo trim_output = $&trim_output
echo trim_half_search = $&trim_half_search
echo trim_half_after = $&trim_half_after
echo cathodic_code = $&cathodic_code
echo gap_code = $&gap_code
echo anodic_code = $&anodic_code
echo feed_en_cathodic = $&feed_en_cathodic
echo feed_en_anodic = $&feed_en_anodic
echo sw_overlap = $&sw_overlap
echo short_to_cathodic = $&short_to_cathodic
echo anodic_to_short = $&anodic_to_short
echo dac_lead = $&dac_lead
echo dac_hold = $&dac_hold
.endc

.end
