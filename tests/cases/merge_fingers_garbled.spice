* a Magic netlist cut off in the middle of a line
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=1u pre_layout=0
X2 A G B sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2.u l=
