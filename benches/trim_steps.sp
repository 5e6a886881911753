simtrode trim steps of the source array at code 31
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/mirror_source.spice
.include $ROOT/benches/reference.spice

* supplies and reference
Vdd vdd 0 {vdd}
Vstim vstim 0 {vstim}
* reference through a bench mirror, which cannot pull the pin below ground
Iref 0 iref_in 1u
XREF iref iref_in 0 bench_reference

* bias for VCP, with the feed on so the pr gate keep-alive is off
Vdin din 0 0.3
Vfeed feed_en 0 {vdd}
XBIAS iref vbpc vcn vcp din prg_bias feed_en vdd vdd vstim 0 bias
Vprg_bias prg_bias prg 0

* code-31 feed out of the pr gate, output held at mid-rail
Ifeed prg 0 31u
Vout s_out 0 {vstim/2}
Vmeas s s_out 0

* anodic switch closed, test switch open, trim levels set per code
Vanodb anodb 0 0
Vconnb connb 0 {vstim}
Vtr0 tr0 0 0
Vtr0b tr0b 0 {vstim}
Vtr1 tr1 0 0
Vtr1b tr1b 0 {vstim}
Vtr2 tr2 0 0
Vtr2b tr2b 0 {vstim}
Vtr3 tr3 0 0
Vtr3b tr3b 0 {vstim}
Vtr4 tr4 0 0
Vtr4b tr4b 0 {vstim}
Vhalf half 0 {vstim}
Vhalfb halfb 0 0

XSOURCE prg s vcp anodb connb tr0 tr0b tr1 tr1b tr2 tr2b tr3 tr3b tr4 tr4b half halfb vstim 0 mirror_source

.control
let current = vector(32)
let step_pct = vector(31)
let code = 0
let k = 0
op
let rail_level = v(vstim)
set rail = "$&rail_level"
while code < 32
  let bits = code
  let b0 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b1 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b2 = bits - 2*floor(bits/2)
  let bits = floor(bits/2)
  let b3 = bits - 2*floor(bits/2)
  let b4 = floor(bits/2)
  let level = b0*$rail
  alter vtr0 dc = $&level
  let level = (1 - b0)*$rail
  alter vtr0b dc = $&level
  let level = b1*$rail
  alter vtr1 dc = $&level
  let level = (1 - b1)*$rail
  alter vtr1b dc = $&level
  let level = b2*$rail
  alter vtr2 dc = $&level
  let level = (1 - b2)*$rail
  alter vtr2b dc = $&level
  let level = b3*$rail
  alter vtr3 dc = $&level
  let level = (1 - b3)*$rail
  alter vtr3b dc = $&level
  let level = b4*$rail
  alter vtr4 dc = $&level
  let level = (1 - b4)*$rail
  alter vtr4b dc = $&level
  op
  let current[code] = abs(i(vmeas))
  let code = code + 1
end

* each step against the reset code's current, and its worst departure from 0.8%
let reference = current[16]
while k < 31
  let step_pct[k] = (current[k+1] - current[k])/reference*100
  let value = step_pct[k]
  echo "trim_step$&k = $&value"
  let k = k + 1
end
let error = step_pct - 0.8
let largest = vecmax(abs(error))
let positive = vecmax(error) ge largest
let step_error_pct = positive*largest - (1 - positive)*largest
let ratio_reset = current[16]/31u/10
print step_error_pct ratio_reset
.endc
.end
