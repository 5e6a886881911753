simtrode dac array alone, thermometer code swept into a held OUT
.param vdd=1.2 vstim=3.3
.include $ROOT/circuits/bias.spice
.include $ROOT/benches/reference.spice
.include $ROOT/benches/core_bias.spice

* the sink's input diode at 16 uA, for the level at which OUT is held
Idin vdd din 16u
XN1T din din n1i 0 sg13_lv_nmos w=80u l=2u ng=16
XN1B n1i din n1s 0 sg13_lv_nmos w=10u l=2.2u ng=2
XS1 n1s vdd 0 0 sg13_lv_nmos w=8u l=0.13u ng=4

* array on bench sources, set from the bias after the operating point
Vvbp dac_vbp 0 0
Vvbpc dac_vbpc 0 0
Vout out 0 0
Vcode code 0 0
Ben0 en0 0 v = v(code) > 0.5 ? {vdd} : 0
Ben1 en1 0 v = v(code) > 1.5 ? {vdd} : 0
Ben2 en2 0 v = v(code) > 2.5 ? {vdd} : 0
Ben3 en3 0 v = v(code) > 3.5 ? {vdd} : 0
Ben4 en4 0 v = v(code) > 4.5 ? {vdd} : 0
Ben5 en5 0 v = v(code) > 5.5 ? {vdd} : 0
Ben6 en6 0 v = v(code) > 6.5 ? {vdd} : 0
Ben7 en7 0 v = v(code) > 7.5 ? {vdd} : 0
Ben8 en8 0 v = v(code) > 8.5 ? {vdd} : 0
Ben9 en9 0 v = v(code) > 9.5 ? {vdd} : 0
Ben10 en10 0 v = v(code) > 10.5 ? {vdd} : 0
Ben11 en11 0 v = v(code) > 11.5 ? {vdd} : 0
Ben12 en12 0 v = v(code) > 12.5 ? {vdd} : 0
Ben13 en13 0 v = v(code) > 13.5 ? {vdd} : 0
Ben14 en14 0 v = v(code) > 14.5 ? {vdd} : 0
Ben15 en15 0 v = v(code) > 15.5 ? {vdd} : 0
Ben16 en16 0 v = v(code) > 16.5 ? {vdd} : 0
Ben17 en17 0 v = v(code) > 17.5 ? {vdd} : 0
Ben18 en18 0 v = v(code) > 18.5 ? {vdd} : 0
Ben19 en19 0 v = v(code) > 19.5 ? {vdd} : 0
Ben20 en20 0 v = v(code) > 20.5 ? {vdd} : 0
Ben21 en21 0 v = v(code) > 21.5 ? {vdd} : 0
Ben22 en22 0 v = v(code) > 22.5 ? {vdd} : 0
Ben23 en23 0 v = v(code) > 23.5 ? {vdd} : 0
Ben24 en24 0 v = v(code) > 24.5 ? {vdd} : 0
Ben25 en25 0 v = v(code) > 25.5 ? {vdd} : 0
Ben26 en26 0 v = v(code) > 26.5 ? {vdd} : 0
Ben27 en27 0 v = v(code) > 27.5 ? {vdd} : 0
Ben28 en28 0 v = v(code) > 28.5 ? {vdd} : 0
Ben29 en29 0 v = v(code) > 29.5 ? {vdd} : 0
Ben30 en30 0 v = v(code) > 30.5 ? {vdd} : 0
XDAC out en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
+ en16 en17 en18 en19 en20 en21 en22 en23 en24 en25 en26 en27 en28 en29 en30 dac_vbp dac_vbpc vdd 0 dac

.control
save i(vout) v(iref) v(vbpc) v(din)
op
let vbp_v = v(iref)
let vbpc_v = v(vbpc)
let out_v = v(din)
set vbp_level = "$&vbp_v"
set vbpc_level = "$&vbpc_v"
set out_level = "$&out_v"
print vbp_v
print vbpc_v
print out_v
alter vvbp dc = $vbp_level
alter vvbpc dc = $vbpc_level
alter vout dc = $out_level
dc vcode 0 31 1

* end-point fit: the LSB is the mean unit, DNL each unit against it, INL each code against the line
let iout = i(vout)
let lsb = (iout[31] - iout[0]) / 31
let dnl_lsb = 0
let inl_lsb = 0
let k = 1
while k < 32
  let step = (iout[k] - iout[k-1]) / lsb - 1
  let level = (iout[k] - iout[0]) / lsb - k
  if abs(step) > dnl_lsb
    let dnl_lsb = abs(step)
  end
  if abs(level) > inl_lsb
    let inl_lsb = abs(level)
  end
  let k = k + 1
end
let unit_pct = dnl_lsb * 100
let lsb_ua = lsb * 1e6
print lsb_ua
print dnl_lsb
print inl_lsb
print unit_pct
.endc
.end
