simtrode settling at code 31, four phase edges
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

* electrode load
Vmeas elec e1 0
Rser e1 e2 1k
Cdl e2 vmid 100n
Rpar e2 vmid 10meg

* the logic's order, dac and feed one clock around each 5 us phase
.param tr=5n
Vcode dcode 0 pwl(0 0 1u 0 {1u+tr} {vdd} 8u {vdd} {8u+tr} 0 10u 0 {10u+tr} {vdd} 17u {vdd} {17u+tr} 0)
Vfeed dfeed 0 pwl(0 0 10u 0 {10u+tr} {vdd} 17u {vdd} {17u+tr} 0)
Vcath dcath 0 pwl(0 0 2u 0 {2u+tr} {vdd} 7u {vdd} {7u+tr} 0)
Vanod danod 0 pwl(0 0 11u 0 {11u+tr} {vdd} 16u {vdd} {16u+tr} 0)
Vlow dlow 0 0
* one comparator strobe before the channel starts, which sets its latches out of the balanced
* state that the operating point finds; clamping them with .ic left some operating points unsolved
Vcclk dcclk 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 0.3u {vdd} {0.3u+tr} 0)
Vhigh dhigh 0 {vdd}

XRIG dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dfeed dcath danod dlow dlow dlow dcclk dlow dlow dlow dhigh dhigh vdd vstim vmid iref elec comp_out bench_channel


.control
save i(vmeas) v(dcath) v(danod)
tran 2n 18u
linearize
wrdata settling.txt i(vmeas) v(dcath) v(danod)
.endc
.end
