simtrode sink and source mirrors alone at code 31
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/mirror_sink.spice
.include $ROOT/circuits/mirror_source.spice
.include $ROOT/benches/reference.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
* reference through a bench mirror, which cannot pull the pin below ground
Iref 0 iref_in 1u
XREF iref iref_in 0 bench_reference
Vfeed_en feed_en 0 {vdd}
XBIAS iref vbpc vcn vcp din prg feed_en vdd vdd vstim 0 bias

* sink mirror, 31 uA in, both outputs held at their working levels
Iin vdd din 31u
Vk k_level 0 {vstim/2}
Vsink k_level k 0
Vfeed feed_level 0 {vstim-0.8}
Vfed feed_level feed 0
Vout_en out_en 0 {vdd}
Vtest_en test_en 0 0
XSINK din k feed vcn feed_en out_en test_en vdd 0 mirror_sink

* source mirror, 31 uA out of the pr gate, reset code with the half step
Iprg prg 0 31u
Vs s_level 0 {vstim/2}
Vsource s s_level 0
Vlow low 0 0
Vhigh high 0 {vstim}
XSOURCE prg s vcp low high low high low high low high low high high low high low vstim 0 mirror_source

.control
op
let sink_ratio_pct = (abs(i(vsink))/abs(i(vfed))/10 - 1)*100
let source_ratio_pct = (abs(i(vsource))/31u/10/1.004 - 1)*100
print sink_ratio_pct source_ratio_pct
.endc
.end
