simtrode electrode switch on-resistance over the electrode swing
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/buffers.spice
.include $ROOT/benches/rig.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
Vmid vmid 0 {vstim/2}
Iref iref 0 1u
Riref iref 0 1g

* electrode load, precharged to set the electrode level
.param cath=1 anod=0 short=0 base=0 offset=0.91
Vmeas elec e1 0
Rser e1 e2 1k
Cdl e2 vmid 100n
Rpar e2 vmid 10meg
.ic v(e2)={base*vstim + offset}

* dac and feed 1 us ahead of the switch
.param tr=5n
Vcode dcode 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd*(1-short)})
Vfeed dfeed 0 pwl(0 0 0.5u 0 {0.5u+tr} {vdd*anod})
Vcath dcath 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd*cath})
Vanod danod 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd*anod})
Vshort dshort 0 pwl(0 0 1.5u 0 {1.5u+tr} {vdd*short})
Vlow dlow 0 0
Vhigh dhigh 0 {vdd}

XRIG dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dfeed dcath danod dshort dlow dlow dlow dlow dlow dlow dhigh dhigh vdd vstim vmid iref elec comp_out bench_channel

* the operating point otherwise leaves the comparator's latches balanced, drawing 90 uA
.ic v(xrig.xch.xcomp.hold_p)=0 v(xrig.xch.xcomp.hold_n)={vstim} v(xrig.xch.xcomp.core_p)=0 v(xrig.xch.xcomp.core_n)={vdd}

.control
save i(vmeas) v(elec) v(vmid) v(xrig.xch.k) v(xrig.xch.s)

* cath switch, electrode low
alterparam cath=1
alterparam anod=0
alterparam short=0
alterparam base=0
alterparam offset=0.91
reset
tran 5n 3u
let drop = v(elec)-v(xrig.xch.k)
meas tran drop_cath_low avg drop from=2.5u to=3u
meas tran current_cath_low avg i(vmeas) from=2.5u to=3u
meas tran elec_cath_low avg v(elec) from=2.5u to=3u
let ron_cath_low = abs(drop_cath_low/current_cath_low)
set ron_cath_low = $&ron_cath_low

* cath switch, electrode mid
alterparam base=0.5
alterparam offset=0.31
reset
tran 5n 3u
let drop = v(elec)-v(xrig.xch.k)
meas tran drop_cath_mid avg drop from=2.5u to=3u
meas tran current_cath_mid avg i(vmeas) from=2.5u to=3u
meas tran elec_cath_mid avg v(elec) from=2.5u to=3u
let ron_cath_mid = abs(drop_cath_mid/current_cath_mid)
set ron_cath_mid = $&ron_cath_mid

* cath switch, electrode high
alterparam base=1
alterparam offset=-0.39
reset
tran 5n 3u
let drop = v(elec)-v(xrig.xch.k)
meas tran drop_cath_high avg drop from=2.5u to=3u
meas tran current_cath_high avg i(vmeas) from=2.5u to=3u
meas tran elec_cath_high avg v(elec) from=2.5u to=3u
let ron_cath_high = abs(drop_cath_high/current_cath_high)
set ron_cath_high = $&ron_cath_high

* anod switch, electrode low
alterparam cath=0
alterparam anod=1
alterparam base=0
alterparam offset=0.29
reset
tran 5n 3u
let drop = v(xrig.xch.s)-v(elec)
meas tran drop_anod_low avg drop from=2.5u to=3u
meas tran current_anod_low avg i(vmeas) from=2.5u to=3u
meas tran elec_anod_low avg v(elec) from=2.5u to=3u
let ron_anod_low = abs(drop_anod_low/current_anod_low)
set ron_anod_low = $&ron_anod_low

* anod switch, electrode mid
alterparam base=0.5
alterparam offset=-0.31
reset
tran 5n 3u
let drop = v(xrig.xch.s)-v(elec)
meas tran drop_anod_mid avg drop from=2.5u to=3u
meas tran current_anod_mid avg i(vmeas) from=2.5u to=3u
meas tran elec_anod_mid avg v(elec) from=2.5u to=3u
let ron_anod_mid = abs(drop_anod_mid/current_anod_mid)
set ron_anod_mid = $&ron_anod_mid

* anod switch, electrode high
alterparam base=1
alterparam offset=-1.01
reset
tran 5n 3u
let drop = v(xrig.xch.s)-v(elec)
meas tran drop_anod_high avg drop from=2.5u to=3u
meas tran current_anod_high avg i(vmeas) from=2.5u to=3u
meas tran elec_anod_high avg v(elec) from=2.5u to=3u
let ron_anod_high = abs(drop_anod_high/current_anod_high)
set ron_anod_high = $&ron_anod_high

* short switch, electrode below
alterparam anod=0
alterparam short=1
alterparam base=0.5
alterparam offset=-0.5
reset
tran 5n 3u
let drop = v(elec)-v(vmid)
meas tran drop_short_below avg drop from=2.5u to=3u
meas tran current_short_below avg i(vmeas) from=2.5u to=3u
meas tran elec_short_below avg v(elec) from=2.5u to=3u
let ron_short_below = abs(drop_short_below/current_short_below)
set ron_short_below = $&ron_short_below

* short switch, electrode above
alterparam offset=0.5
reset
tran 5n 3u
let drop = v(elec)-v(vmid)
meas tran drop_short_above avg drop from=2.5u to=3u
meas tran current_short_above avg i(vmeas) from=2.5u to=3u
meas tran elec_short_above avg v(elec) from=2.5u to=3u
let ron_short_above = abs(drop_short_above/current_short_above)
set ron_short_above = $&ron_short_above

compose electrode_switches values $ron_cath_low $ron_cath_mid $ron_cath_high $ron_anod_low $ron_anod_mid $ron_anod_high
compose short_switch values $ron_short_below $ron_short_above
let ron_drive_ohm = vecmax(electrode_switches)
let ron_short_ohm = vecmax(short_switch)
compose worst_switch values $&ron_drive_ohm $&ron_short_ohm
let ron_ohm = vecmax(worst_switch)
print ron_drive_ohm ron_short_ohm ron_ohm
.endc
.end
