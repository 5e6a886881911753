simtrode start-up in either supply order, reference missing, rail stepped during a search, core lost in a phase, held phases
.param vdd=1.2 vstim=3.3
* Latches that power up with the rail stopped the default step control at slow on "timestep
* too small" 3.4 us into the ramp; the step control that ngspice uses with XSPICE devices
* takes them
.option trtol=1
.include $ROOT/circuits/dac.spice
.include $ROOT/circuits/channel.spice
.include $ROOT/benches/buffers.spice
.include $ROOT/benches/rig.spice
.include $ROOT/benches/reference.spice

* supplies, each scenario sets its own order
.param rail={vstim} rail_on=1u core_on=30u core_off=1 iref_on=50u search=0 drive=0 step=0 tr=5n
.param phase_end=1 steady_from=90u steady_to=100u
Vdd vdd 0 pwl(0 0 {core_on} 0 {core_on+1u} {vdd} {core_off} {vdd} {core_off+1u} 0)
Vstim vstim 0 pwl(0 0 {rail_on} 0 {rail_on+10u} {rail} 70u {rail} 71u {rail+step*(3.6-rail)})
Vmid vmid 0 pwl(0 0 {rail_on} 0 {rail_on+10u} {rail/2} 70u {rail/2} 71u {(rail+step*(3.6-rail))/2})
* reference through a bench mirror, which cannot pull the pin below ground
Iref 0 iref_in pwl(0 0 {iref_on} 0 {iref_on+1u} 1u)
XREF iref iref_in 0 bench_reference

* electrode load, charged 0.3 V away from mid-rail before the supplies rise so that a switch
* stuck on draws current; an .ic on the load stalled the rail ramp at slow
Vmeas elec e1 0
Rser e1 e2 1k
Cdl e2 vmid 100n
Rpar e2 vmid 10meg
Icharge vmid e2 pwl(0 0 10n 60m 0.5u 60m 0.51u 0)

* no request, or the search state from 60 us with test_rst and comp_clk running
Vsearch dsearch 0 pwl(0 0 60u 0 {60u+tr} {vdd*search})

* or a code-31 cathodic (drive 1) or anodic (drive 2) phase from 60 us, in the logic's order
Vcode dcode 0 pwl(0 0 60u 0 {60u+tr} {vdd*max(search, min(drive, 1))} {phase_end+1u} {vdd*max(search, min(drive, 1))}
+ {phase_end+1u+tr} {vdd*search})
Vfeed dfeed 0 pwl(0 0 60u 0 {60u+tr} {vdd*max(search, drive - 1)} {phase_end+1u} {vdd*max(search, drive - 1)}
+ {phase_end+1u+tr} {vdd*search})
Vcath dcath 0 pwl(0 0 61u 0 {61u+tr} {vdd*(drive == 1)} {phase_end} {vdd*(drive == 1)} {phase_end+tr} 0)
Vanod danod 0 pwl(0 0 61u 0 {61u+tr} {vdd*(drive == 2)} {phase_end} {vdd*(drive == 2)} {phase_end+tr} 0)
Vrst drst 0 pulse(0 {vdd*search} 60u {tr} {tr} 2u 6u 5)
Vcclk dcclk 0 pulse(0 {vdd*search} 64u {tr} {tr} 1u 6u 4)
Vlow dlow 0 0

* trim bits stepping through the search, so the trim units' inner nodes are kicked; every
* search signal stops by 86 us, so the steady reading from 90 us is not taken on an edge
Vtr0 dtr0 0 pulse(0 {vdd*search} 61u {tr} {tr} 3u 6u 4)
Vtr1 dtr1 0 pulse(0 {vdd*search} 61u {tr} {tr} 6u 12u 2)
Vtr2 dtr2 0 pulse(0 {vdd*search} 61u {tr} {tr} 12u 24u 1)

* marks the window of the steady LV-stress reading, connected to nothing
Vsteady steady 0 pwl(0 0 {steady_from} 0 {steady_from+1n} 1 {steady_to-1n} 1 {steady_to} 0)

XRIG dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode dcode
+ dfeed dcode dcath danod dsearch dsearch drst dcclk dtr0 dtr1 dtr2 dsearch dsearch dlow vdd vstim vmid iref elec comp_out bench_channel

.control
save all
set filetype=binary
compose rail_on_list values 1u 30u 1u 1u 1u 1u 1u 1u
compose core_on_list values 30u 1u 5u 5u 5u 5u 5u 5u
compose iref_on_list values 50u 50u 1 10u 10u 10u 10u 10u
compose search_list values 0 0 0 1 0 0 0 0
compose drive_list values 0 0 0 0 1 2 1 2
* the core supply falls at 70 us in the middle of either phase, leaving the level shifters
* undriven
compose core_off_list values 1 1 1 1 70u 70u 1 1
* the last two phases are held with both supplies up and end at 95 us, so both edges of the
* phase fall in the record and the steady reading lies inside the phase
compose phase_end_list values 1 1 1 1 1 1 95u 95u
compose steady_from_list values 90u 90u 90u 90u 90u 90u 84u 84u
compose steady_to_list values 100u 100u 100u 100u 100u 100u 94u 94u
* a rail of 0 keeps the corner's own, and the search case steps its rail to 3.6 V at 70 us
compose rail_list values 0 0 0 3.0 3.0 3.0 3.6 3.6
let electrode = vector(8)
let k = 0
while k < 8
  let value = rail_on_list[k]
  alterparam rail_on = $&value
  let value = core_on_list[k]
  alterparam core_on = $&value
  let value = core_off_list[k]
  alterparam core_off = $&value
  let value = iref_on_list[k]
  alterparam iref_on = $&value
  let value = drive_list[k]
  alterparam drive = $&value
  let value = phase_end_list[k]
  alterparam phase_end = $&value
  let value = steady_from_list[k]
  alterparam steady_from = $&value
  let window_from = value
  let value = steady_to_list[k]
  alterparam steady_to = $&value
  let window_to = value
  let value = rail_list[k]
  if value gt 0
    alterparam rail = $&value
  end
  let value = search_list[k]
  alterparam search = $&value
  alterparam step = $&value
  reset
  tran 20n 100u 0 200n
  meas tran electrode_current avg i(vmeas) from=$&window_from to=$&window_to
  let electrode[k] = abs(electrode_current)*1e6
  write stress$&k
  let k = k + 1
end
* cases 6 and 7 give their phase current, which no figure below takes
print electrode
let both_orders = vector(2)
let both_orders[0] = electrode[0]
let both_orders[1] = electrode[1]
let electrode_ua = vecmax(both_orders)
let core_lost = vector(2)
let core_lost[0] = electrode[4]
let core_lost[1] = electrode[5]
let core_lost_ua = vecmax(core_lost)
print electrode_ua core_lost_ua
.endc
.end
