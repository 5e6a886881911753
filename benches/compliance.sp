simtrode compliance at code 31, load capacitor precharged
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/buffers.spice
.include $ROOT/benches/rig.spice
.include $ROOT/benches/reference.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
Vmid vmid 0 {vstim/2}
* reference through a bench mirror, which cannot pull the pin below ground
Iref 0 iref_in 1u
XREF iref iref_in 0 bench_reference

* electrode load, precharged so that the electrode sits at the wanted level while driven
.param sink=1 base=0.5 offset=0.31
Vmeas elec e1 0
Rser e1 e2 1k
Cdl e2 vmid 100n
Rpar e2 vmid 10meg
.ic v(e2)={base*vstim + offset}

* dac and feed 1 us ahead of the switch
.param tr=5n
Vcode dcode 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd})
Vfeed dfeed 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd*(1-sink)})
Vcath dcath 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd*sink})
Vanod danod 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd*(1-sink)})
Vlow dlow 0 0
* one comparator strobe before the channel starts, which sets its latches out of the balanced
* state that the operating point finds; clamping them with .ic left some operating points unsolved
Vcclk dcclk 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 0.3u {vdd} {0.3u+tr} 0)
Vhigh dhigh 0 {vdd}

XRIG dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dfeed dcode dcath danod dlow dlow dlow dcclk dlow dlow dlow dlow dhigh dhigh vdd vstim vmid iref elec comp_out bench_channel


.control
save i(vmeas) v(elec)

* sink at mid-rail, at 0.6 V, and over the pulse swing
alterparam sink=1
alterparam base=0.5
alterparam offset=0.31
reset
tran 5n 4u
meas tran isnk_mid avg i(vmeas) from=3.5u to=4u
set isnk_mid_value = $&isnk_mid
alterparam base=0
alterparam offset=0.91
reset
tran 5n 4u
meas tran isnk_low avg i(vmeas) from=3.5u to=4u
set isnk_low_value = $&isnk_low
meas tran elec_sink_low avg v(elec) from=3.5u to=4u
set elec_sink_low_value = $&elec_sink_low
alterparam base=0.5
alterparam offset=-0.31
reset
tran 5n 4u
meas tran isnk_swing_low avg i(vmeas) from=3.5u to=4u
set isnk_swing_low_value = $&isnk_swing_low
alterparam offset=0.62
reset
tran 5n 4u
meas tran isnk_swing_high avg i(vmeas) from=3.5u to=4u
set isnk_swing_high_value = $&isnk_swing_high

* source at mid-rail, at rail minus 0.7 V, and over the pulse swing
alterparam sink=0
alterparam base=0.5
alterparam offset=-0.31
reset
tran 5n 4u
meas tran isrc_mid avg i(vmeas) from=3.5u to=4u
set isrc_mid_value = $&isrc_mid
alterparam base=1
alterparam offset=-1.01
reset
tran 5n 4u
meas tran isrc_high avg i(vmeas) from=3.5u to=4u
set isrc_high_value = $&isrc_high
meas tran elec_source_high avg v(elec) from=3.5u to=4u
set elec_source_high_value = $&elec_source_high
alterparam base=0.5
alterparam offset=-0.93
reset
tran 5n 4u
meas tran isrc_swing_low avg i(vmeas) from=3.5u to=4u
set isrc_swing_low_value = $&isrc_swing_low
alterparam offset=0
reset
tran 5n 4u
meas tran isrc_swing_high avg i(vmeas) from=3.5u to=4u
set isrc_swing_high_value = $&isrc_swing_high

let sink_error_pct = ($isnk_low_value/$isnk_mid_value - 1)*100
let source_error_pct = ($isrc_high_value/$isrc_mid_value - 1)*100
let rout_sink_mohm = 0.93/abs($isnk_swing_high_value - $isnk_swing_low_value)/1e6
let rout_source_mohm = 0.93/abs($isrc_swing_high_value - $isrc_swing_low_value)/1e6
print sink_error_pct source_error_pct rout_sink_mohm rout_source_mohm
.endc
.end
