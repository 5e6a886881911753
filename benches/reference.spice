.subckt bench_reference OUT IN VSS

* 80 um2 each, so a sample moves the reference by about 1% at most
XMIN IN IN VSS VSS sg13_lv_nmos w=4u l=20u ng=1
XMOUT OUT IN VSS VSS sg13_lv_nmos w=4u l=20u ng=1
.ends
