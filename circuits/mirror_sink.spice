.subckt mirror_sink DIN K FEED VCN FEED_EN OUT_EN TEST_EN VDD VSS

* n1 input, self-cascoded diode
XN1B n1i DIN n1s VSS sg13_lv_nmos w=10u l=2.2u ng=2
XN1T DIN DIN n1i VSS sg13_lv_nmos w=80u l=2u ng=16
XS1 n1s VDD VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* n10 sink output, conducting only while the cathodic or test switches are closed
XN10B n10i DIN n10s VSS sg13_lv_nmos w=100u l=2.2u ng=20
XN10T d10 DIN n10i VSS sg13_lv_nmos w=800u l=2u ng=160
XS10 n10s OUT_EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20
XS10T n10s TEST_EN VSS VSS sg13_lv_nmos w=40u l=0.13u ng=20
XC10 K VCN d10 VSS sg13_hv_nmos w=400u l=1u ng=80

* n2 source feed, gated at its source
XN2B n2i DIN n2s VSS sg13_lv_nmos w=10u l=2.2u ng=2
XN2T d2 DIN n2i VSS sg13_lv_nmos w=80u l=2u ng=16
XS2 n2s FEED_EN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XC2 FEED VCN d2 VSS sg13_hv_nmos w=40u l=1u ng=8

* dummies
XDB1 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2.2u ng=2
XDB2 VSS VSS VSS VSS sg13_lv_nmos w=10u l=2.2u ng=2

* wire load
CWD DIN VSS 50f
CWK K VSS 100f
CWF FEED VSS 50f
.ends
