simtrode channel power at rest and at code 31
* Run by the power bench (simtrode/power_bench.py), which adds the logic's power in each rest
* state from its gate netlist (benches/power_logic.sp) to the rest figures printed here.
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

* idle to 30 us, then a cathodic and an anodic phase at code 31 in the logic's order, and
* shorting from 55 us to the end
.param tr=5n
Vcode dcode 0 pwl(0 0 30u 0 {30u+tr} {vdd} 42u {vdd} {42u+tr} 0 43u 0 {43u+tr} {vdd} 55u {vdd} {55u+tr} 0)
Vfeed dfeed 0 pwl(0 0 43u 0 {43u+tr} {vdd} 55u {vdd} {55u+tr} 0)
Vcath dcath 0 pwl(0 0 31u 0 {31u+tr} {vdd} 41u {vdd} {41u+tr} 0)
Vanod danod 0 pwl(0 0 44u 0 {44u+tr} {vdd} 54u {vdd} {54u+tr} 0)
Vshort dshort 0 pwl(0 0 55u 0 {55u+tr} {vdd})
Vlow dlow 0 0
* one comparator strobe before the channel starts, which sets its latches out of the balanced
* state that the operating point finds; clamping them with .ic left some operating points unsolved
Vcclk dcclk 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 0.3u {vdd} {0.3u+tr} 0)
Vhigh dhigh 0 {vdd}

XRIG dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dfeed dcode dcath danod dshort dlow dlow dcclk dlow dlow dlow dlow dhigh dhigh vdd vstim vmid iref elec comp_out bench_channel


.control
save i(vdd) i(vstim) i(vmeas) v(vdd) v(vstim)
tran 20n 70u
let core_power = -v(vdd)*i(vdd)
let rail_power = -v(vstim)*i(vstim)
let delivered = v(vstim)*i(vmeas)
meas tran core_idle avg core_power from=20u to=30u
meas tran rail_idle avg rail_power from=20u to=30u
meas tran core_short avg core_power from=60u to=70u
meas tran rail_short avg rail_power from=60u to=70u
meas tran core_cath avg core_power from=36u to=41u
meas tran rail_cath avg rail_power from=36u to=41u
meas tran core_anod avg core_power from=49u to=54u
meas tran rail_anod avg rail_power from=49u to=54u
meas tran delivered_anod avg delivered from=49u to=54u
let idle_uw = (core_idle + rail_idle)*1e6
let idle_core_uw = core_idle*1e6
let idle_rail_uw = rail_idle*1e6
let short_uw = (core_short + rail_short)*1e6
let short_core_uw = core_short*1e6
let short_rail_uw = rail_short*1e6
let overhead_cath_uw = (core_cath + rail_cath)*1e6
let overhead_anod_uw = (core_anod + rail_anod - delivered_anod)*1e6
compose overheads values $&overhead_cath_uw $&overhead_anod_uw
let overhead_uw = vecmax(overheads)
print idle_uw idle_core_uw idle_rail_uw short_uw short_core_uw short_rail_uw overhead_cath_uw overhead_anod_uw overhead_uw
.endc
.end
