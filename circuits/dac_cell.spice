.subckt dac_cell OUT EN VBP VBPC VDD VSS

* unit source and cascode
XMSRC src VBP VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMCAS cas VBPC src VDD sg13_lv_pmos w=1u l=0.5u ng=1
XMSW OUT ENB cas VDD sg13_lv_pmos w=1u l=0.13u ng=1

* enable inverter
XMINP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMINN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
