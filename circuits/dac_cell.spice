.subckt dac_cell OUT EN VBP VBPC VDD VSS

* unit source and cascode
* 4 um2, gm/ID 6.0 at 1 uA/um (lv_pmos tt L 4u), 0.7% sigma from 2.2 mV um; small gate for a small turn-on kick
XMSRC src VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* gm/ID 14.3, Vdsat 0.15 (lv_pmos tt L 0.5u)
XMCAS cas VBPC src VDD sg13_lv_pmos w=1u l=0.5u ng=1
* switch, minimum length
XMSW OUT ENB cas VDD sg13_lv_pmos w=1u l=0.13u ng=1

* enable inverter
XMINP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
