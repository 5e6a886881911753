.subckt mirror_sink DIN K FEED VCN FEED_EN OUT_EN TEST_EN VDD VSS

* n1 input, self-cascoded diode
* 22 um2 for a 0.83 mV offset; 3.1 uA/um at code 31, gm/ID 9.5, Vdsat 0.20 (lv_nmos tt L 2u)
XN1B n1i DIN n1s VSS sg13_lv_nmos w=10u l=2.2u ng=2
* 8.8x the bottom's W/L, 0.39 uA/um at code 31, gm/ID 19.6 (lv_nmos tt L 2u)
XN1T DIN DIN n1i VSS sg13_lv_nmos w=80u l=2u ng=16
* replica of the output switch, 314 uA/um at 1.2 V (lv_nmos tt L 0.13u), about 2 mV at 31 uA
XS1 n1s VDD VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4

* n10 sink output, conducting only while the cathodic or test switches are closed
XN10B n10i DIN n10s VSS sg13_lv_nmos w=100u l=2.2u ng=20
XN10T d10 DIN n10i VSS sg13_lv_nmos w=800u l=2u ng=160
* one switch for both uses, since two would differ in drop by their mismatch
XS10 n10s on VSS VSS sg13_lv_nmos w=80u l=0.13u ng=40
* 0.52 uA/um at 310 uA, Vdsat near 0.14 (hv_nmos tt L 1u and 2u); L 1.5u keeps Rout over 3 Mohm at fast
XC10 K VCN d10 VSS sg13_hv_nmos w=600u l=1.5u ng=120

* n2 source feed, gated at its source
XN2B n2i DIN n2s VSS sg13_lv_nmos w=10u l=2.2u ng=2
XN2T d2 DIN n2i VSS sg13_lv_nmos w=80u l=2u ng=16
XS2 n2s FEED_EN VSS VSS sg13_lv_nmos w=8u l=0.13u ng=4
* one tenth of the sink cascode, same density, so d2 tracks d10
XC2 FEED VCN d2 VSS sg13_hv_nmos w=60u l=1.5u ng=12

* output enable, cathodic or test
XNRP1 nr1 OUT_EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNRP2 off TEST_EN nr1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XNRN1 off OUT_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XNRN2 off TEST_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XENP on off VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XENN on off VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

* dummies
XDB1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2.2u ng=2
XDB2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2.2u ng=2
.ends
