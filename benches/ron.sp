simtrode electrode switch on-resistance over the electrode swing
* Each switch in place in the channel, with its phase's drive held: the electrode is a
* voltage source swept from 0.6 V to {vstim}-0.7 V in 50 mV steps (DC) for the cathodic
* switch (sink at code 31) and the anodic switch (source at code 31, feed on); the shorting
* switch has the electrode 80 mV either side of VMID. Each point's on-resistance is the drop
* across the switch over the current through it. Prints ron_drive_ohm, ron_short_ohm and
* ron_ohm, the worst of every point.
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

* electrode held by a source
Vmeas elec e1 0
Velec e1 0 0.6

* phase drive, held
.param cath=1 anod=0 short=0
Vcode dcode 0 {vdd*(1-short)}
Vfeed dfeed 0 {vdd*anod}
Vcath dcath 0 {vdd*cath}
Vanod danod 0 {vdd*anod}
Vshort dshort 0 {vdd*short}
Vlow dlow 0 0
Vhigh dhigh 0 {vdd}

XRIG dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dfeed dcode dcath danod dshort dlow dlow dlow dlow dlow dlow dlow dhigh dhigh vdd vstim vmid iref elec comp_out bench_channel

.control
save i(vmeas) v(elec) v(vmid) v(xrig.xch.k) v(xrig.xch.s) v(vstim)

* cathodic switch over the swing
op
let top = v(vstim) - 0.7
set top = $&top
dc velec 0.6 $top 0.05
let ron_cath = abs((v(elec) - v(xrig.xch.k))/i(vmeas))
let current_cath = abs(i(vmeas))
let ron_cath_ohm = vecmax(ron_cath)
let current_cath_min_ua = vecmin(current_cath)*1e6
print ron_cath_ohm current_cath_min_ua
set ron_cath_ohm = $&ron_cath_ohm

* anodic switch over the swing
alterparam cath=0
alterparam anod=1
reset
dc velec 0.6 $top 0.05
let ron_anod = abs((v(xrig.xch.s) - v(elec))/i(vmeas))
let current_anod = abs(i(vmeas))
let ron_anod_ohm = vecmax(ron_anod)
let current_anod_min_ua = vecmin(current_anod)*1e6
print ron_anod_ohm current_anod_min_ua
set ron_anod_ohm = $&ron_anod_ohm

* shorting switch, electrode 80 mV either side of VMID
alterparam anod=0
alterparam short=1
reset
let mid = v(vmid)[0]
let low = mid - 0.08
let high = mid + 0.08
let step = 0.16
set low = $&low
set high = $&high
set step = $&step
dc velec $low $high $step
let ron_short = abs((v(elec) - v(vmid))/i(vmeas))
let ron_short_ohm = vecmax(ron_short)
set ron_short_ohm = $&ron_short_ohm

compose drive values $ron_cath_ohm $ron_anod_ohm
let ron_drive_ohm = vecmax(drive)
compose worst values $&ron_drive_ohm $ron_short_ohm
let ron_ohm = vecmax(worst)
print ron_drive_ohm ron_short_ohm ron_ohm
.endc
.end
