comparator strobes near balance and at the rails

.param vdd=1.2 vstim=3.3
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/comparator.spice

* supplies
Vvdd vdd 0 {vdd}
Vvdd_load vdd_load 0 {vdd}
Vvstim vstim 0 {vstim}
Vvstim_bench vstim_bench 0 {vstim}
* mid-rail from the system through 1 kohm, the weakest VMID the datasheet allows
Vmid mid_source 0 {vstim/2}
Rmid mid_source inn 1k

* strobe from the level shifter
Vclk clk_source 0 pulse(0 {vstim} 0.5u 5n 5n 395n 1u)
Vclkb clkb_source 0 pulse({vstim} 0 0.5u 5n 5n 395n 1u)
Rclk clk_source clk 1k
Rclkb clkb_source clkb 1k

* test node levels
* The gate to each level opens 100 ns before the strobe and closes 100 ns after CLK falls,
* so INP is left on its 5 pF alone while the comparator runs, as the trim search leaves T.
* The capacitor returns to VMID as in the channel, so a kick on VMID moves T with it.
Vlevel level_source 0 pwl(0 0 1u 0 1.005u {vstim/2+0.002} 2u {vstim/2+0.002} 2.005u {vstim/2-0.002}
+ 3u {vstim/2-0.002} 3.005u {vstim/2+0.05} 4u {vstim/2+0.05} 4.005u {vstim/2-0.05}
+ 5u {vstim/2-0.05} 5.005u {vstim} 6u {vstim} 6.005u 0)
Rlevel level_source level 1k
Vsample sample_source 0 pulse({vstim} 0 0.39u 5n 5n 600n 1u)
Vsampleb sampleb_source 0 pulse(0 {vstim} 0.39u 5n 5n 600n 1u)
Rsample sample_source sample 1k
Rsampleb sampleb_source sampleb 1k
Xgate_n inp sample level 0 sg13_hv_nmos w=2u l=0.45u
Xgate_p inp sampleb level vstim_bench sg13_hv_pmos w=2u l=0.4u
Xtest inp inn cap_cmim w=57.7u l=57.7u

Xdut inp inn clk clkb out vdd vstim 0 comparator

* Both latches start holding a 1, since a symmetric latch otherwise solves to its
* metastable point and the operating point can fail at 0 C.
.nodeset v(xdut.hold_p)={vstim} v(xdut.hold_n)=0 v(xdut.core_p)=0 v(xdut.core_n)={vdd}

* next stage
Xload buffered out vdd_load 0 sg13g2_buf_2
Cout out 0 10f

.control
option method=gear reltol=1e-4
save v(inp) v(inn) v(clk) v(out) v(vdd) v(vstim) v(xdut.core_p) v(xdut.core_n) i(vvstim) i(vvdd)
tran 0.2n 7.5u

* decisions, delay and kickback per strobe
let expected = vector(7)
compose expected values 0 1 0 1 0 1 0
let near = vector(7)
compose near values 0 1 1 1 1 0 0
let supply = v(vdd)[0]
let rail = v(vstim)[0]
let clock_level = rail/2
let high_level = 0.9*supply
let low_level = 0.1*supply
let errors = 0
let delay = 0
let kick_near = 0
let kick_rail = 0
let k = 0
while k < 7
  let t0 = k*1u
  let tedge = t0 + 0.5u
  let tlate = t0 + 0.995u
  let tdecide = t0 + 0.7u
  let thold = t0 + 1.49u
  let tstrobe = t0 + 1u
  meas tran clock_mid when v(clk)=$&clock_level rise=1 from=$&tedge
  meas tran out_decide find v(out) at=$&tdecide
  meas tran out_hold find v(out) at=$&thold
  if (out_decide > supply/2) ne expected[k]
    let errors = errors + 1
  end
  if (out_hold > supply/2) ne expected[k]
    let errors = errors + 1
  end
  if expected[k] = 1
    meas tran out_settled when v(out)=$&high_level rise=last from=$&tedge to=$&tstrobe
  else
    meas tran out_settled when v(out)=$&low_level fall=last from=$&tedge to=$&tstrobe
  end
  let delay = max(delay, out_settled - clock_mid)
  meas tran inp_before find v(inp) at=$&tedge
  meas tran inp_high max v(inp) from=$&tedge to=$&tlate
  meas tran inp_low min v(inp) from=$&tedge to=$&tlate
  let kick = max(inp_high - inp_before, inp_before - inp_low)
  if near[k] = 1
    let kick_near = max(kick_near, kick)
  else
    let kick_rail = max(kick_rail, kick)
  end
  let k = k + 1
end

* low-voltage stress and idle draw
let lv_high = max(max(vecmax(v(vdd)), vecmax(v(out))), max(vecmax(v(xdut.core_p)), vecmax(v(xdut.core_n))))
let lv_low = min(min(vecmin(v(out)), 0), min(vecmin(v(xdut.core_p)), vecmin(v(xdut.core_n))))
let lv_stress = lv_high - lv_low
meas tran idle_vstim avg i(vvstim) from=6.1u to=6.45u
meas tran idle_vdd avg i(vvdd) from=6.1u to=6.45u
let idle = -(idle_vstim*rail + idle_vdd*supply)*1e9
let delay_ns = delay*1e9
let kick_near_mv = kick_near*1e3
let kick_rail_mv = kick_rail*1e3

echo "comp_errors = $&errors"
echo "comp_delay_ns = $&delay_ns"
echo "kickback_mv = $&kick_near_mv"
echo "kickback_rail_mv = $&kick_rail_mv"
echo "lv_stress_v = $&lv_stress"
echo "idle_nw = $&idle"
.endc
.end
