simtrode settling at one code, four phase edges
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

* the logic's order around each 5 us phase: dac, feed and boost one clock ahead, or three at
* codes 1 and 2, and one clock after
.param code=31 tr=5n
.param ahead={code <= 2 ? 3u : 1u}
Vcode dcode 0 pwl(0 0 {4u-ahead} 0 {4u-ahead+tr} {vdd} 10u {vdd} {10u+tr} 0 {13u-ahead} 0
+ {13u-ahead+tr} {vdd} 19u {vdd} {19u+tr} 0)
Vfeed dfeed 0 pwl(0 0 {13u-ahead} 0 {13u-ahead+tr} {vdd} 19u {vdd} {19u+tr} 0)
Vcath dcath 0 pwl(0 0 4u 0 {4u+tr} {vdd} 9u {vdd} {9u+tr} 0)
Vanod danod 0 pwl(0 0 13u 0 {13u+tr} {vdd} 18u {vdd} {18u+tr} 0)
Vlow dlow 0 0
* one comparator strobe before the channel starts, which sets its latches out of the balanced
* state that the operating point finds; clamping them with .ic left some operating points unsolved
Vcclk dcclk 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 0.3u {vdd} {0.3u+tr} 0)
Vhigh dhigh 0 {vdd}

* the code's cells follow the dac enable
E0 d0 0 dcode 0 {code > 0}
E1 d1 0 dcode 0 {code > 1}
E2 d2 0 dcode 0 {code > 2}
E3 d3 0 dcode 0 {code > 3}
E4 d4 0 dcode 0 {code > 4}
E5 d5 0 dcode 0 {code > 5}
E6 d6 0 dcode 0 {code > 6}
E7 d7 0 dcode 0 {code > 7}
E8 d8 0 dcode 0 {code > 8}
E9 d9 0 dcode 0 {code > 9}
E10 d10 0 dcode 0 {code > 10}
E11 d11 0 dcode 0 {code > 11}
E12 d12 0 dcode 0 {code > 12}
E13 d13 0 dcode 0 {code > 13}
E14 d14 0 dcode 0 {code > 14}
E15 d15 0 dcode 0 {code > 15}
E16 d16 0 dcode 0 {code > 16}
E17 d17 0 dcode 0 {code > 17}
E18 d18 0 dcode 0 {code > 18}
E19 d19 0 dcode 0 {code > 19}
E20 d20 0 dcode 0 {code > 20}
E21 d21 0 dcode 0 {code > 21}
E22 d22 0 dcode 0 {code > 22}
E23 d23 0 dcode 0 {code > 23}
E24 d24 0 dcode 0 {code > 24}
E25 d25 0 dcode 0 {code > 25}
E26 d26 0 dcode 0 {code > 26}
E27 d27 0 dcode 0 {code > 27}
E28 d28 0 dcode 0 {code > 28}
E29 d29 0 dcode 0 {code > 29}
E30 d30 0 dcode 0 {code > 30}

XRIG d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27
+ d28 d29 d30
+ dfeed dcode dcath danod dlow dlow dlow dcclk dlow dlow dlow dlow dhigh dhigh vdd vstim vmid iref elec comp_out bench_channel


.control
save i(vmeas) v(dcath) v(danod)
tran 2n 20u
linearize
wrdata settling.txt i(vmeas) v(dcath) v(danod)
.endc
.end
