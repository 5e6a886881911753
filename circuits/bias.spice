.subckt bias IREF VBPC VCN VCP DIN PRG FEED_EN BOOST VDD VSTIM VSS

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
* 0.125 uA at rest, 0.5 uA boosted; 0.25 and 1 uA/um, gm/ID 9.4 and 5.1 (hv_pmos tt L 2u)
XMHREF hp hp VSTIM VSTIM sg13_hv_pmos w=0.5u l=2u ng=1
* gate at VDD keeps the lv sink under VDD - 0.5 V
XMHPROT hp VDD hs VSS sg13_hv_nmos w=0.5u l=0.5u ng=1
* twice the copy's L for half its current (0.126 uA at tt in simulation)
XMHSNK hs nb VSS VSS sg13_lv_nmos w=0.5u l=12u ng=1

* boost leg, three more sink fingers
* The switch sits in the source, where its gate sees the whole of VDD, and drops well under
* 1 mV. No level shifter is needed, since the protection device keeps hs under VDD - 0.5 V.
XMHBST hs nb hbs VSS sg13_lv_nmos w=1.5u l=12u ng=3
XMHSW hbs BOOST VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
* hs is pushed up only through the weak sinks, so the boost leg's channel charge, moved as the
* switch pulls hbs down, lifted it to 1.86 V at fast (start-up bench); 200 fF holds that to tens of mV
XCHS hs VSS cap_cmim w=11.5u l=11.5u

* vcn, hv diode over lv diode
* two fingers of the rail reference, 0.25 uA at rest and 1 uA boosted
XMCNP VCN hp VSTIM VSTIM sg13_hv_pmos w=1u l=2u ng=2
* 0.83 uA/um like the sink cascode at 310 uA, gm/ID 12.6 (hv_nmos tt L 1u)
XMCNH VCN VCN cnl VSS sg13_hv_nmos w=0.3u l=1u ng=1
* W/L near a quarter of the 1.2u/4u diode that ran the whole 1 uA; L 21u rather than 16u
* because the long device sits about 20 mV lower at equal W/L
* The stack at 0.25 uA has VCN within 1 mV of the 1 uA stack's level at tt, but it moves more
* with temperature and VDD (16 mV higher at slow, 19 mV lower at fast).
XMCNL cnl cnl VSS VSS sg13_lv_nmos w=1.2u l=21u ng=1
* 5 pF holds VCN against the cascode's gate-drain kick
XCCN VCN VSS cap_cmim w=57.7u l=57.7u

* boosted vcn legs
* Three more fingers of each diode at the same current density, so a boost lowers VCN's
* impedance and leaves its level within 3 mV. Off, the legs float below VCN and pull no current.
XMCNHB VCN VCN cnlb VSS sg13_hv_nmos w=0.9u l=1u ng=3
XMCNLB cnlb cnlb cnsb VSS sg13_lv_nmos w=3.6u l=21u ng=3
XMCNSW cnsb BOOST VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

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
