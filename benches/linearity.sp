simtrode linearity staircase, sink then source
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

* staircase, one dac cell more every 1.5 us, sink from 2 us and source from 54 us
.param tr=5n step=1.5u first=2u period=52u
.func td(i) {first + (i+1)*step}
.func pw(i) {(31-i)*step - tr}
V0 d0 0 pulse(0 {vdd} {td(0)} {tr} {tr} {pw(0)} {period})
V1 d1 0 pulse(0 {vdd} {td(1)} {tr} {tr} {pw(1)} {period})
V2 d2 0 pulse(0 {vdd} {td(2)} {tr} {tr} {pw(2)} {period})
V3 d3 0 pulse(0 {vdd} {td(3)} {tr} {tr} {pw(3)} {period})
V4 d4 0 pulse(0 {vdd} {td(4)} {tr} {tr} {pw(4)} {period})
V5 d5 0 pulse(0 {vdd} {td(5)} {tr} {tr} {pw(5)} {period})
V6 d6 0 pulse(0 {vdd} {td(6)} {tr} {tr} {pw(6)} {period})
V7 d7 0 pulse(0 {vdd} {td(7)} {tr} {tr} {pw(7)} {period})
V8 d8 0 pulse(0 {vdd} {td(8)} {tr} {tr} {pw(8)} {period})
V9 d9 0 pulse(0 {vdd} {td(9)} {tr} {tr} {pw(9)} {period})
V10 d10 0 pulse(0 {vdd} {td(10)} {tr} {tr} {pw(10)} {period})
V11 d11 0 pulse(0 {vdd} {td(11)} {tr} {tr} {pw(11)} {period})
V12 d12 0 pulse(0 {vdd} {td(12)} {tr} {tr} {pw(12)} {period})
V13 d13 0 pulse(0 {vdd} {td(13)} {tr} {tr} {pw(13)} {period})
V14 d14 0 pulse(0 {vdd} {td(14)} {tr} {tr} {pw(14)} {period})
V15 d15 0 pulse(0 {vdd} {td(15)} {tr} {tr} {pw(15)} {period})
V16 d16 0 pulse(0 {vdd} {td(16)} {tr} {tr} {pw(16)} {period})
V17 d17 0 pulse(0 {vdd} {td(17)} {tr} {tr} {pw(17)} {period})
V18 d18 0 pulse(0 {vdd} {td(18)} {tr} {tr} {pw(18)} {period})
V19 d19 0 pulse(0 {vdd} {td(19)} {tr} {tr} {pw(19)} {period})
V20 d20 0 pulse(0 {vdd} {td(20)} {tr} {tr} {pw(20)} {period})
V21 d21 0 pulse(0 {vdd} {td(21)} {tr} {tr} {pw(21)} {period})
V22 d22 0 pulse(0 {vdd} {td(22)} {tr} {tr} {pw(22)} {period})
V23 d23 0 pulse(0 {vdd} {td(23)} {tr} {tr} {pw(23)} {period})
V24 d24 0 pulse(0 {vdd} {td(24)} {tr} {tr} {pw(24)} {period})
V25 d25 0 pulse(0 {vdd} {td(25)} {tr} {tr} {pw(25)} {period})
V26 d26 0 pulse(0 {vdd} {td(26)} {tr} {tr} {pw(26)} {period})
V27 d27 0 pulse(0 {vdd} {td(27)} {tr} {tr} {pw(27)} {period})
V28 d28 0 pulse(0 {vdd} {td(28)} {tr} {tr} {pw(28)} {period})
V29 d29 0 pulse(0 {vdd} {td(29)} {tr} {tr} {pw(29)} {period})
V30 d30 0 pulse(0 {vdd} {td(30)} {tr} {tr} {pw(30)} {period})

* phase controls, cathodic switch 1 to 50.5 us, feed from 51 us, anodic switch from 52 us
Vcath dcath 0 pwl(0 0 1u 0 {1u+tr} {vdd} 50.5u {vdd} {50.5u+tr} 0)
Vfeed dfeed 0 pwl(0 0 51u 0 {51u+tr} {vdd})
Vanod danod 0 pwl(0 0 52u 0 {52u+tr} {vdd})
Vlow dlow 0 0
* one comparator strobe before the channel starts, which sets its latches out of the balanced
* state that the operating point finds; clamping them with .ic left some operating points unsolved
Vcclk dcclk 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 0.3u {vdd} {0.3u+tr} 0)
Vhigh dhigh 0 {vdd}

* channel behind kit buffers
XRIG d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ dfeed dhigh dcath danod dlow dlow dlow dcclk dlow dlow dlow dlow dhigh dhigh vdd vstim vmid iref elec comp_out bench_channel


.control
save i(vmeas)
tran 100n 102u
let k = 0
while k < 32
  let sink_from = 3.0u + k*1.5u
  let sink_to = 3.5u + k*1.5u
  let source_from = 55.0u + k*1.5u
  let source_to = 55.5u + k*1.5u
  meas tran isnk$&k avg i(vmeas) from=$&sink_from to=$&sink_to
  meas tran isrc$&k avg i(vmeas) from=$&source_from to=$&source_to
  let k = k + 1
end
.endc
.end
