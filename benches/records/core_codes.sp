simtrode sink and source mirrors alone, ratios at every code
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/mirror_sink.spice
.include $ROOT/circuits/mirror_source.spice
.include $ROOT/benches/reference.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
Iref 0 iref_in 1u
XREF iref iref_in 0 bench_reference
Vfeed_en feed_en 0 {vdd}
XBIAS iref vbpc vcn vcp din prg feed_en vdd vstim 0 bias

* sink mirror, the swept code in uA, both outputs held at their working levels
Iin vdd din_sense 31u
Vin_sense din_sense din 0
Vk k_level 0 {vstim/2}
Vsink k_level k 0
Vfeed feed_level 0 {vstim-0.8}
Vfed feed_level feed 0
Vout_en out_en 0 {vdd}
Vtest_en test_en 0 0
XSINK din k feed vcn feed_en out_en test_en vdd 0 mirror_sink

* source mirror, the same current out of the pr gate, reset code with the half step
Fprg prg 0 Vin_sense 1
Vs s_level 0 {vstim/2}
Vsource s s_level 0
Vlow low 0 0
Vhigh high 0 {vstim}
XSOURCE prg s vcp low high low high low high low high low high high low high low vstim 0 mirror_source

.control
dc Iin 31u 1u -1u
let code = abs(i(vin_sense))/1u
let sink_ratio = (abs(i(vsink))/abs(i(vfed))/10 - 1)*100
let source_ratio = (abs(i(vsource))/abs(i(vin_sense))/10/1.004 - 1)*100
print code sink_ratio source_ratio
let sink_ratio_spread_pct = vecmax(sink_ratio) - vecmin(sink_ratio)
let source_ratio_spread_pct = vecmax(source_ratio) - vecmin(source_ratio)
print sink_ratio_spread_pct source_ratio_spread_pct
.endc
.end
