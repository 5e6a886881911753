simtrode source mirror alone at code 31
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/mirror_source.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/core_bias.spice

* 31 uA out of the pr gate, reset code with the half step
Iprg prg 0 31u
Vs s_level 0 {vstim/2}
Vsource s s_level 0
Vlow low 0 0
Vhigh high 0 {vstim}
XSOURCE prg s vcp low high low high low high low high low high high low high low vstim 0 mirror_source

.control
op
let source_ratio_pct = (abs(i(vsource))/31u/10/1.004 - 1)*100
print source_ratio_pct
.endc
.end
