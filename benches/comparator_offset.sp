comparator trip point from a fine staircase of differential inputs

.param vdd=1.2 vstim=3.3
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/circuits/comparator.spice

* supplies
Vvdd vdd 0 {vdd}
Vvdd_load vdd_load 0 {vdd}
Vvstim vstim 0 {vstim}

* strobe as in the comparator bench, one every 0.5 us
Vclk clk_source 0 pulse(0 {vstim} 0.3u 5n 5n 195n 0.5u)
Vclkb clkb_source 0 pulse({vstim} 0 0.3u 5n 5n 195n 0.5u)
Rclk clk_source clk 1k
Rclkb clkb_source clkb 1k

* both inputs through 1 kohm about mid-rail, INP stepped while CLK is low
Vmid mid_source 0 {vstim/2}
Rmid mid_source inn 1k
* 41 steps of 0.1 mV from -2 mV
Bstep step_source 0 v={vstim/2} + 1e-4*(min(40, floor(max(time - 0.1e-6, 0)/0.5e-6)) - 20)
Rstep step_source inp 1k

Xdut inp inn clk clkb out vdd vstim 0 comparator

* next stage
Xload buffered out vdd_load 0 sg13g2_buf_2
Cout out 0 10f

.control
option method=gear reltol=1e-4
save v(out) v(vdd)
let stop = 0.1u + 0.5u*41
tran 0.5n $&stop 0 10n

* read every decision just before its strobe ends
let supply = v(vdd)[0]
let zeros = 0
let ones = 0
let k = 0
while k < 41
  let tread = 0.49u + k*0.5u
  meas tran out_k find v(out) at=$&tread
  if out_k > supply/2
    let ones = ones + 1
  else
    let zeros = zeros + 1
  end
  let k = k + 1
end

* the trip point, midway between the last low and the first high decision when they are ordered
let offset = -2 + 0.1*(zeros - 0.5)
echo "decisions_low = $&zeros"
echo "offset_mv = $&offset"
.endc
.end
