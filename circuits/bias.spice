.subckt bias IREF VBPC VCN VCP DIN PRG FEED_EN VDD VSTIM VSS

* reference, same unit as the dac cell
XMREF ra IREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMREFC IREF VBPC ra VDD sg13_lv_pmos w=1u l=0.5u ng=1
* nmos copy
XMCP nb IREF VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1
XMNREF nb nb VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* dac cascode gate
XMBPC VBPC VBPC VDD VDD sg13_lv_pmos w=0.3u l=12u ng=1
XMBPCN VBPC nb VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* rail reference
XMHREF hp hp VSTIM VSTIM sg13_hv_pmos w=0.5u l=2u ng=1
XMHPROT hp VDD hs VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMHSNK hs nb VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* vcn, hv diode over lv diode
XMCNP VCN hp VSTIM VSTIM sg13_hv_pmos w=0.5u l=2u ng=1
XMCNH VCN VCN cnl VSS sg13_hv_nmos w=0.3u l=1u ng=1
XMCNL cnl cnl VSS VSS sg13_lv_nmos w=0.3u l=4u ng=1
XCCN VCN VSS cap_cmim w=57.7u l=57.7u

* vcp, lv and hv diodes under the rail
XMCPL cpl cpl VSTIM VSTIM sg13_lv_pmos w=0.5u l=2u ng=1
XMCPH VCP VCP cpl VSTIM sg13_hv_pmos w=2u l=1u ng=1
XMCPPROT VCP VDD cps VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMCPSNK cps nb VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XCCP VCP VSTIM cap_cmim w=57.7u l=57.7u

* keep-alive into n1
XMKAN DIN IREF VDD VDD sg13_lv_pmos w=0.25u l=10u ng=1

* keep-alive out of pr1, off while the feed runs
XMKAH PRG FEB kah VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMKAL kah nb VSS VSS sg13_lv_nmos w=0.2u l=4u ng=1
XMFBP FEB FEED_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMFBN FEB FEED_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
