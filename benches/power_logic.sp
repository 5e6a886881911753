simtrode logic at rest: the flow's synthesised gate netlist on the kit's cell netlists
* The logic starts in its rest state after the hold-off from .ic lines, which the power bench
* writes on each flip-flop's slave latch, because simulating the 64 hold-off clocks would take
* about 35 CPU minutes (the first 10 clocks, with the clock gate open, took 332 CPU seconds).
.param vdd=1.2 shorting=0
* The node shunts are 300 Gohm, not the project's 1 Tohm, since with 1 Tohm the operating point
* under the .ic lines failed gmin stepping and a state took twice as long (8 CPU minutes). They
* add about 0.01 uW to the logic's figure at tt.
.option rshunt=3e11
.include $ROOT/build/gates/simtrode_ctrl.spice

* the logic's own supply, so that its current is read apart from the channel's
Vlogic vlogic 0 {vdd}

* the 1 MHz clock through a kit buffer on the logic's supply, so that charging the clock pin
* is counted; reset released and every request low but short_req
Vclk clk_source 0 pulse(0 {vdd} 0.5u 5n 5n 495n 1u)
XCLK clk clk_source vlogic 0 sg13g2_buf_2
Vrst rst_n 0 {vdd}
Vshort short_req 0 {shorting*vdd}
Vlow low 0 0

XLOGIC clk rst_n low low low low low low low short_req low low low
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25
+ t26 t27 t28 t29 t30 feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk
+ trim0 trim1 trim2 trim3 trim4 trim_half trim_done trim_code0 trim_code1 trim_code2 trim_code3
+ trim_code4 code_ok off_code vlogic 0 simtrode_ctrl

.control
save i(vlogic) v(vlogic) v(xlogic.ready) v(xlogic.gated_clk) v(sw_short)
* two clock periods after the first 0.2 us, with four clock edges
tran 100n 2.2u
let logic_power = -v(vlogic)*i(vlogic)
meas tran logic_rest avg logic_power from=0.2u to=2.2u
meas tran ready_low min v(xlogic.ready) from=0 to=2.2u
meas tran gated_clk_high max v(xlogic.gated_clk) from=0 to=2.2u
meas tran short_low min v(sw_short) from=0 to=2.2u
meas tran short_high max v(sw_short) from=0 to=2.2u
let logic_uw = logic_rest*1e6
print logic_uw ready_low gated_clk_high short_low short_high
.endc
.end
