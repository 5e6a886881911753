.subckt dac OUT EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 EN8 EN9 EN10 EN11 EN12 EN13 EN14 EN15
+ EN16 EN17 EN18 EN19 EN20 EN21 EN22 EN23 EN24 EN25 EN26 EN27 EN28 EN29 EN30 VBP VBPC VDD VSS
XU0 OUT EN0 VBP VBPC VDD VSS dac_cell
XU1 OUT EN1 VBP VBPC VDD VSS dac_cell
XU2 OUT EN2 VBP VBPC VDD VSS dac_cell
XU3 OUT EN3 VBP VBPC VDD VSS dac_cell
XU4 OUT EN4 VBP VBPC VDD VSS dac_cell
XU5 OUT EN5 VBP VBPC VDD VSS dac_cell
XU6 OUT EN6 VBP VBPC VDD VSS dac_cell
XU7 OUT EN7 VBP VBPC VDD VSS dac_cell
XU8 OUT EN8 VBP VBPC VDD VSS dac_cell
XU9 OUT EN9 VBP VBPC VDD VSS dac_cell
XU10 OUT EN10 VBP VBPC VDD VSS dac_cell
XU11 OUT EN11 VBP VBPC VDD VSS dac_cell
XU12 OUT EN12 VBP VBPC VDD VSS dac_cell
XU13 OUT EN13 VBP VBPC VDD VSS dac_cell
XU14 OUT EN14 VBP VBPC VDD VSS dac_cell
XU15 OUT EN15 VBP VBPC VDD VSS dac_cell
XU16 OUT EN16 VBP VBPC VDD VSS dac_cell
XU17 OUT EN17 VBP VBPC VDD VSS dac_cell
XU18 OUT EN18 VBP VBPC VDD VSS dac_cell
XU19 OUT EN19 VBP VBPC VDD VSS dac_cell
XU20 OUT EN20 VBP VBPC VDD VSS dac_cell
XU21 OUT EN21 VBP VBPC VDD VSS dac_cell
XU22 OUT EN22 VBP VBPC VDD VSS dac_cell
XU23 OUT EN23 VBP VBPC VDD VSS dac_cell
XU24 OUT EN24 VBP VBPC VDD VSS dac_cell
XU25 OUT EN25 VBP VBPC VDD VSS dac_cell
XU26 OUT EN26 VBP VBPC VDD VSS dac_cell
XU27 OUT EN27 VBP VBPC VDD VSS dac_cell
XU28 OUT EN28 VBP VBPC VDD VSS dac_cell
XU29 OUT EN29 VBP VBPC VDD VSS dac_cell
XU30 OUT EN30 VBP VBPC VDD VSS dac_cell
.ends

.subckt dac_cell OUT EN VBP VBPC VDD VSS

* unit source and cascode
* 4 um2, gm/ID 6.0 at 1 uA/um (lv_pmos tt L 4u), 0.7% sigma from 2.2 mV um; small gate for a small turn-on kick
XMSRC src VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* gm/ID 14.3, Vdsat 0.15 (lv_pmos tt L 0.5u)
XMCAS cas VBPC src VDD sg13_lv_pmos w=1u l=0.5u ng=1
* switch, minimum length; 1 uA is 3% of the 31 uA/um it carries at |VGS| 0.75 V and |VDS| 0.3 V
* (lv_pmos tt L 0.13u), so it sits deep in triode and drops a few mV
XMSW OUT ENB cas VDD sg13_lv_pmos w=1u l=0.13u ng=1

* enable inverter
* minimum sizes; 115 and 314 uA/um at full drive (lv tt L 0.13u) give 35 and 47 uA, near-equal edges
XMINP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
