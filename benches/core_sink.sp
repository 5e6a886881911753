simtrode sink mirror alone at code 31
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/mirror_sink.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/core_bias.spice

* 31 uA in, both outputs held at their working levels
Iin vdd din 31u
Vk k_level 0 {vstim/2}
Vsink k_level k 0
Vfeed feed_level 0 {vstim-0.8}
Vfed feed_level feed 0
Vout_en out_en 0 {vdd}
Vtest_en test_en 0 0
XSINK din k feed vcn feed_en out_en test_en vdd 0 mirror_sink

.control
op
let sink_ratio_pct = (abs(i(vsink))/abs(i(vfed))/10 - 1)*100
print sink_ratio_pct
.endc
.end
