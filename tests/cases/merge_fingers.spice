* merge_fingers known-answer case: X0, X1 and X2 merge into one instance of 3 fingers
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=0.3p pd=2u as=0.5p ps=3u w=2u l=1u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=0.5p pd=3u
+ as=0.3p ps=2u w=2u l=1u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=0.25p pd=1.5u as=0.15p ps=1u w=1u l=1u pre_layout=0
X4 A G B VSS sg13_hv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X5 A G VSS VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=1u pre_layout=0
X6 A G B VSS sg13_lv_nmos ad=0.5p pd=3u as=0.3p ps=2u w=2u l=2u pre_layout=0
XR0 A B rppd w=0.5u l=2u
C0 A B 1e-15
C1 G VSS 2.5e-16
.ends pair
