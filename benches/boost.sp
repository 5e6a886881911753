simtrode vcn chain boost in a code-31 cathodic phase, boosted one clock ahead and held on
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/mirror_sink.spice
.include $ROOT/benches/reference.spice

* supplies
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
Vlow low 0 0

* control, 1 kohm sources with 5 ns edges into kit buffers, on the clock's rising edges at x.5 us;
* the ahead copy boosts once alone for its settling, then one clock before the switch closes
* until one clock after it opens
.param tr=5n
Vboost boost_source 0 pwl(0 0 10.5u 0 {10.5u+tr} {vdd} 40.5u {vdd} {40.5u+tr} 0
+ 99.5u 0 {99.5u+tr} {vdd} 201.5u {vdd} {201.5u+tr} 0)
Rboost boost_source boost_in 1k
XBBOOST boost boost_in vdd 0 sg13g2_buf_2
Vcath cath_source 0 pwl(0 0 100.5u 0 {100.5u+tr} {vdd} 200.5u {vdd} {200.5u+tr} 0)
Rcath cath_source cath_in 1k
XBCATH out_en cath_in vdd 0 sg13g2_buf_2
Vfeed_en feed_en 0 0

* ahead copy, boost from one clock before the switch closes
Vrail_ahead vstim vstim_ahead 0
Vcore_ahead vdd vdd_ahead 0
Iref_ahead 0 iref_in_ahead 1u
XREF_AHEAD iref_ahead iref_in_ahead 0 bench_reference
XBIAS_AHEAD iref_ahead vbpc_ahead vcn_ahead vcp_ahead din_ahead feed_level feed_en boost vdd_ahead vstim_ahead 0 bias
Iin_ahead vdd din_ahead 31u
Vk_ahead k_level 0 {vstim/2}
Vsink_ahead k_level k_ahead 0
Vfeed_ahead feed_level 0 {vstim-0.8}
XSINK_AHEAD din_ahead k_ahead feed_level vcn_ahead feed_en out_en low vdd 0 mirror_sink

* held copy, boost on throughout
Iref_held 0 iref_in_held 1u
XREF_HELD iref_held iref_in_held 0 bench_reference
XBIAS_HELD iref_held vbpc_held vcn_held vcp_held din_held feed_level feed_en vdd vdd vstim 0 bias
Iin_held vdd din_held 31u
Vsink_held k_level k_held 0
XSINK_HELD din_held k_held feed_level vcn_held feed_en out_en low vdd 0 mirror_sink

.control
save v(vcn_ahead) v(vcp_ahead) v(vcn_held) i(vrail_ahead) i(vcore_ahead) i(vsink_ahead) i(vsink_held) v(boost) v(out_en)
tran 100n 230u

meas tran vcn_rest_v avg v(vcn_ahead) from=8u to=10u
meas tran vcp_rest_v avg v(vcp_ahead) from=8u to=10u
meas tran rail_rest_ua avg i(vrail_ahead) from=5u to=10u
meas tran vdd_rest_ua avg i(vcore_ahead) from=5u to=10u
meas tran vcn_boost_v avg v(vcn_ahead) from=38u to=40u
meas tran vcp_boost_v avg v(vcp_ahead) from=38u to=40u
meas tran rail_boost_ua avg i(vrail_ahead) from=35u to=40u
meas tran vcn_back_v avg v(vcn_ahead) from=97u to=99u
meas tran vcn_close_v find v(vcn_ahead) at=100.45u
let rail_rest_ua = rail_rest_ua*1e6
let vdd_rest_ua = vdd_rest_ua*1e6
let rail_boost_ua = rail_boost_ua*1e6
let vcn_step_mv = (vcn_boost_v - vcn_rest_v)*1000
let vcn_close_mv = (vcn_close_v - vcn_boost_v)*1000

* the last time after the boost edge that VCN is more than 0.5 mV from its boosted level
let outside = (abs(v(vcn_ahead) - vcn_boost_v) gt 0.5m) * (time gt 10.5u) * (time lt 40u)
let boost_settle_us = (vecmax(outside*time) - 10.5u)*1e6
let boost_settle_us = boost_settle_us gt 0 ? boost_settle_us : 0

meas tran phase_ahead avg i(vsink_ahead) from=100.5u to=200.5u
meas tran settled_ahead avg i(vsink_ahead) from=190.5u to=200.5u
meas tran phase_held avg i(vsink_held) from=100.5u to=200.5u
meas tran settled_held avg i(vsink_held) from=190.5u to=200.5u
let recovery_pct = (phase_ahead/settled_ahead - 1)*100
let recovery_held_pct = (phase_held/settled_held - 1)*100
let sink_ua = settled_ahead*1e6

print vcn_rest_v vcn_boost_v vcn_back_v vcn_step_mv vcp_rest_v vcp_boost_v rail_rest_ua vdd_rest_ua rail_boost_ua boost_settle_us vcn_close_mv recovery_pct recovery_held_pct sink_ua
.endc
.end
