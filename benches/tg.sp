tg block bench: on-resistance at 310 uA either way over the electrode swing, and gate capacitance
* Two tg instances carry 310 uA from bench current sources, one into B (sink direction) and one out
* of B (source direction), while a voltage source ramps B from 0.6 V to {vstim}-0.7 V in 10 us
* (quasi-static: a few nA into the node capacitance against 310 uA). EN and ENB
* come from bench sources at {vstim} and 0 through 1 kohm. A third tg, its channel held at
* {vstim}/2, gives the effective gate capacitance on EN and on ENB, the charge drawn through
* 1 kohm by a full 0 to {vstim} swing of each gate (tg turning on) over {vstim}.
* Prints ron_ohm (worst of both directions over the sweep), ron_sink_ohm, ron_source_ohm,
* cgate_en_ff, cgate_enb_ff and cgate_ff (their sum). Two more tg, held off, have one terminal
* swept 1 V about mid-rail in 1 us: coff_b_ff and coff_a_ff are the charge on B and on A over 1 V.
.param vdd=1.2 vstim=3.3
.param itest=310u

vdd vdd 0 {vdd}
vst vstim 0 {vstim}
ven en_s 0 {vstim}
venb enb_s 0 0
ren en_s en 1k
renb enb_s enb 1k
vb b 0 pwl(0 0.6 10u {vstim-0.7})

xsink a1 b en enb vstim 0 tg
isink 0 a1 {itest}
xsource a2 b en enb vstim 0 tg
isource a2 0 {itest}

* gate capacitance: channel at mid-rail, the gates ramped in 100 ns to turn the tg on
vmid c 0 {vstim/2}
venc enc_s 0 pwl(0 0 1u 0 1.1u {vstim})
venbc enbc_s 0 pwl(0 {vstim} 1u {vstim} 1.1u 0)
renc enc_s enc 1k
renbc enbc_s enbc 1k
xcap c c enc enbc vstim 0 tg

* off-state terminal capacitance: one terminal swept 1 V about mid-rail in 1 us, the other held
voff_en off_en 0 0
voff_enb off_enb 0 {vstim}
vhold_a hold_a 0 {vstim/2}
vsweep_b sweep_b 0 pwl(0 {vstim/2-0.5} 1u {vstim/2-0.5} 2u {vstim/2+0.5})
xoffb hold_a sweep_b off_en off_enb vstim 0 tg
vhold_b hold_b 0 {vstim/2}
vsweep_a sweep_a 0 pwl(0 {vstim/2-0.5} 1u {vstim/2-0.5} 2u {vstim/2+0.5})
xoffa sweep_a hold_b off_en off_enb vstim 0 tg

.tran 5n 10u
.meas tran ron_sink_ohm max par('(v(a1)-v(b))/itest') from=0 to=10u
.meas tran ron_source_ohm max par('(v(b)-v(a2))/itest') from=0 to=10u
.meas tran ron_ohm param='max(ron_sink_ohm, ron_source_ohm)'
.meas tran qen integ i(venc) from=0.5u to=2u
.meas tran qenb integ i(venbc) from=0.5u to=2u
.meas tran cgate_en_ff param='abs(qen)/vstim*1e15'
.meas tran cgate_enb_ff param='abs(qenb)/vstim*1e15'
.meas tran cgate_ff param='cgate_en_ff + cgate_enb_ff'
.meas tran qb integ i(vsweep_b) from=1u to=2u
.meas tran qa integ i(vsweep_a) from=1u to=2u
.meas tran coff_b_ff param='abs(qb)*1e15'
.meas tran coff_a_ff param='abs(qa)*1e15'
.end
