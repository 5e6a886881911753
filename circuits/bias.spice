.subckt bias IREF VBPC VCN VCP DIN PRG FEED_EN VDD VSTIM VSS

* reference, same unit as the dac cell
* same unit as the dac cell, 1 uA/um, gm/ID 6.0, Vdsat 0.27 (lv_pmos tt L 4u)
XMREF ra IREF VDD VDD sg13_lv_pmos w=1u l=4u ng=1
* 1 uA/um, gm/ID 14.3 (lv_pmos tt L 0.5u)
XMREFC IREF VBPC ra VDD sg13_lv_pmos w=1u l=0.5u ng=1
* nmos copy
* W/L one quarter of the reference's for 0.25 uA
XMCP nb IREF VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1
XMNREF nb nb VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* dac cascode gate
* 0.08 uA/um holds VBPC near VDD - 0.8 V, so the unit sits 0.3 V under VDD
XMBPC VBPC VBPC VDD VDD sg13_lv_pmos w=0.3u l=12u ng=1
XMBPCN VBPC nb VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
* 1 pF holds VBPC within 60 mV (75 mV at fast) when all 31 cells switch, where it fell 0.55 V
* below its rest level without it; 2 and 3 pF gave the cathodic edge more charge (settling bench)
XCBPC VBPC VDD cap_cmim w=25.8u l=25.8u

* rail reference
* 0.5 uA/um, 0.25 uA branch from the rail
XMHREF hp hp VSTIM VSTIM sg13_hv_pmos w=0.5u l=2u ng=1
* gate at VDD keeps the lv sink under VDD - 0.5 V
XMHPROT hp VDD hs VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMHSNK hs nb VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1

* vcn, hv diode over lv diode
* 1 uA, four times the other chains, so VCN recovers from the cascode's channel charge within a few us
XMCNP VCN hp VSTIM VSTIM sg13_hv_pmos w=2u l=2u ng=1
* 0.83 uA/um like the sink cascode at 310 uA (hv_nmos tt L 1u)
XMCNH VCN VCN cnl VSS sg13_hv_nmos w=1.2u l=1u ng=1
* lv diode adds about 0.45 V so d10 sits near 0.4 V
XMCNL cnl cnl VSS VSS sg13_lv_nmos w=1.2u l=4u ng=1
* 5 pF holds VCN against the cascode's gate-drain kick
XCCN VCN VSS cap_cmim w=57.7u l=57.7u

* vcp, lv and hv diodes under the rail
XMCPL cpl cpl VSTIM VSTIM sg13_lv_pmos w=0.5u l=2u ng=1
* VCP about 1.4 V under the rail, which leaves 0.65 V over the source pair
XMCPH VCP VCP cpl VSTIM sg13_hv_pmos w=2u l=1u ng=1
XMCPPROT VCP VDD cps VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
XMCPSNK cps nb VSS VSS sg13_lv_nmos w=0.5u l=4u ng=1
XCCP VCP VSTIM cap_cmim w=57.7u l=57.7u

* keep-alive into n1
* W/L one fortieth of the reference's for about 100 nA
XMKAN DIN IREF VDD VDD sg13_lv_pmos w=0.25u l=10u ng=1

* keep-alive out of pr1, off while the feed runs
XMKAH PRG FEB kah VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* about 100 nA out of the pr gate
XMKAL kah nb VSS VSS sg13_lv_nmos w=0.2u l=4u ng=1
XMFBP FEB FEED_EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMFBN FEB FEED_EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends
