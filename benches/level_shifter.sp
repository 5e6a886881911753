level_shifter block bench: delay, pull-down margin, LV stress, static current and VSTIM-first power-up
* DUT xls is driven by an sg13g2_buf_2 from a bench pulse source (1 ns edges, 1 kohm) and loaded by
* a real tg (OUT on its NMOS gate, OUTB on its PMOS gate, 1 kohm from each channel terminal to
* mid-rail) plus 20 fF of wire on each output.
* Timeline (tramp = 10 us): VSTIM ramps 0 to {vstim} from 1 us to 1 us + tramp with VDD at 0 (IN at 0);
* 1 us before tvdd = tramp + 20 us OUT and OUTB are read (powerup_out_v, powerup_outb_v); VDD ramps
* up in 1 us from tvdd; the margin instances switch at tvdd + 5 us; IN rises at tin = tvdd + 10 us
* and falls 5 us later; the run ends at tin + 10 us.
* Delays run from IN (the DUT's input pin) crossing {vdd}/2 to OUT or OUTB crossing {vstim}/2:
* rise_ns (OUT rising), fall_ns (OUT falling), outb_fall_ns, outb_rise_ns; delay_ns is the worst of the four.
* Pull-down margin: two more instances have OUT and OUTB forced by sources, the node under test at
* {vstim}/2 and the other at 0 (its opposing PMOS fully on). The source current with the pull-down
* off is the PMOS current; the change when the pull-down turns on is the NMOS current.
* pd_margin_rise (IN high pulls OUTB down against the PMOS of OUTB), pd_margin_fall (INB pulls OUT
* down against the PMOS of OUT), pd_margin the smaller.
* lv_stress_v: the largest voltage between any two terminals of the DUT's LV devices (its inverter:
* IN, INB, VDD, VSS) over the whole run, edges included; lv_steady_v: the same over the settled
* windows only (VSTIM up with VDD at 0, then each input state once VDD is up).
* istat_high_na and istat_low_na: mean VSTIM current of the DUT and its tg in each held state.
.param vdd=1.2 vstim=3.3
.param tramp=10u
.param tvdd={tramp+20u}
.param tin={tvdd+10u}
.param tm={tvdd+5u}
.param tend={tin+10u}

* supplies: the DUT and its load have their own VSTIM source for the static current
vst vstim 0 pwl(0 0 1u 0 {1u+tramp} {vstim})
vstd vstim_d 0 pwl(0 0 1u 0 {1u+tramp} {vstim})
vdd vdd 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd})
vmid mid 0 pwl(0 0 1u 0 {1u+tramp} {vstim/2})

* input: pulse source through 1 kohm into a kit buffer
va a_s 0 pwl(0 0 {tin} 0 {tin+1n} {vdd} {tin+5u} {vdd} {tin+5u+1n} 0)
ra a_s a 1k
xbuf in a vdd 0 sg13g2_buf_2

xls in out outb vdd vstim_d 0 level_shifter
cwo out 0 20f
cwob outb 0 20f
xload ch1 ch2 out outb vstim_d 0 tg
rch1 ch1 mid 1k
rch2 ch2 mid 1k

* pull-down margin, rising edge: OUT forced 0, OUTB forced at VSTIM/2, IN low then high at tm
vina ina_s 0 pwl(0 0 {tm} 0 {tm+1n} {vdd})
rina ina_s ina 1k
vfoa foa 0 0
vfoba foba 0 pwl(0 0 1u 0 {1u+tramp} {vstim/2})
xma ina foa foba vdd vstim 0 level_shifter
* pull-down margin, falling edge: OUTB forced 0, OUT forced at VSTIM/2, IN high then low at tm
vinb inb_s 0 pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd} {tm} {vdd} {tm+1n} 0)
rinb inb_s inb 1k
vfob fob 0 pwl(0 0 1u 0 {1u+tramp} {vstim/2})
vfobb fobb 0 0
xmb inb fob fobb vdd vstim 0 level_shifter

.tran 1n {tend} 0 20n
.option method=gear reltol=1e-4

.meas tran powerup_out_v find v(out) at={tvdd-1u}
.meas tran powerup_outb_v find v(outb) at={tvdd-1u}

.meas tran rise_s trig v(in) val={vdd/2} rise=1 td={tin-1u} targ v(out) val={vstim/2} rise=1 td={tin-1u}
.meas tran fall_s trig v(in) val={vdd/2} fall=1 td={tin-1u} targ v(out) val={vstim/2} fall=1 td={tin-1u}
.meas tran outb_fall_s trig v(in) val={vdd/2} rise=1 td={tin-1u} targ v(outb) val={vstim/2} fall=1 td={tin-1u}
.meas tran outb_rise_s trig v(in) val={vdd/2} fall=1 td={tin-1u} targ v(outb) val={vstim/2} rise=1 td={tin-1u}
.meas tran rise_ns param='rise_s*1e9'
.meas tran fall_ns param='fall_s*1e9'
.meas tran outb_fall_ns param='outb_fall_s*1e9'
.meas tran outb_rise_ns param='outb_rise_s*1e9'
.meas tran delay_ns param='max(max(rise_ns, fall_ns), max(outb_fall_ns, outb_rise_ns))'

.meas tran ia_off find i(vfoba) at={tm-1u}
.meas tran ia_on find i(vfoba) at={tm+4u}
.meas tran ib_off find i(vfob) at={tm-1u}
.meas tran ib_on find i(vfob) at={tm+4u}
.meas tran pd_margin_rise param='abs(ia_on - ia_off)/abs(ia_off)'
.meas tran pd_margin_fall param='abs(ib_on - ib_off)/abs(ib_off)'
.meas tran pd_margin param='min(pd_margin_rise, pd_margin_fall)'

.meas tran lv_stress_v max par('max(max(max(abs(v(in)),abs(v(xls.inb))),max(abs(v(vdd)-v(in)),abs(v(vdd)-v(xls.inb)))),max(abs(v(in)-v(xls.inb)),abs(v(vdd))))') from=0 to={tend}
.meas tran lv_up max par('max(max(max(abs(v(in)),abs(v(xls.inb))),max(abs(v(vdd)-v(in)),abs(v(vdd)-v(xls.inb)))),max(abs(v(in)-v(xls.inb)),abs(v(vdd))))') from={3u+tramp} to={tvdd-0.1u}
.meas tran lv_low max par('max(max(max(abs(v(in)),abs(v(xls.inb))),max(abs(v(vdd)-v(in)),abs(v(vdd)-v(xls.inb)))),max(abs(v(in)-v(xls.inb)),abs(v(vdd))))') from={tvdd+2u} to={tin-0.1u}
.meas tran lv_high max par('max(max(max(abs(v(in)),abs(v(xls.inb))),max(abs(v(vdd)-v(in)),abs(v(vdd)-v(xls.inb)))),max(abs(v(in)-v(xls.inb)),abs(v(vdd))))') from={tin+1u} to={tin+4.9u}
.meas tran lv_low2 max par('max(max(max(abs(v(in)),abs(v(xls.inb))),max(abs(v(vdd)-v(in)),abs(v(vdd)-v(xls.inb)))),max(abs(v(in)-v(xls.inb)),abs(v(vdd))))') from={tin+6u} to={tend}
.meas tran lv_steady_v param='max(max(lv_up, lv_low), max(lv_high, lv_low2))'

.meas tran istat_high_na avg par('abs(i(vstd))*1e9') from={tin+3u} to={tin+4.9u}
.meas tran istat_low_na avg par('abs(i(vstd))*1e9') from={tin+8u} to={tin+9.9u}
.end
