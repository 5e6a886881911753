.subckt tg A B EN ENB VSTIM VSS
* NMOS 20u/0.45u (4 fingers of 5u), minimum HV NMOS length: holds the low end of the swing,
* 90 ohm alone at B = 0.6 V (ss, 0 C, 3.0 V rail); 16u gave 194 ohm worst
XMN A EN B VSS sg13_hv_nmos w=20u l=0.45u ng=4
* PMOS 68u/0.4u (8 fingers of 8.5u), minimum HV PMOS length: carries most of the current near
* B = 1.8 V, where the body-affected NMOS is nearly off, so it sets the worst on-resistance,
* 172 ohm there against 250 ohm (ss, 0 C, 3.0 V rail); 64u gave 183 ohm
XMP A ENB B VSTIM sg13_hv_pmos w=68u l=0.4u ng=8
.ends tg
