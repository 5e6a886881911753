* tg: transmission gate of the electrode switches (cathodic, anodic, shorting, test_conn x2, test_rst)
* EN and ENB swing 0 to VSTIM from a level_shifter. Each switch carries up to 310 uA.
* Sized by benches/tg.sp (310 uA either way, B swept 0.6 V to VSTIM-0.7 V at a 3.0 V rail):
* worst Ron 172 ohm at ss 0 C (target 180, limit 250), 141 ohm tt 27 C, 136 ohm ff 70 C.
* The hump sits at B = 1.8 V, where the body-affected NMOS is nearly off and the PMOS, with
* its n-well at VSTIM, carries most of the current; so Ron is set by the PMOS width, and the
* NMOS only has to hold the low end (90 ohm at 0.6 V). Smaller widths failed the target:
* NMOS 20u with PMOS 64u gave 183 ohm, NMOS 16u gave 194 ohm (ss 0 C 3.0 V).
* Gate load (benches/tg.sp, charge of a full swing over VSTIM): 22 to 26 fF on EN, 60 to 70 fF on ENB.
.subckt tg A B EN ENB VSTIM VSS
* NMOS 20u/0.45u (4 fingers of 5u): 90 ohm alone at B = 0.6 V, ss 0 C 3.0 V; minimum HV NMOS length
XMN A EN B VSS sg13_hv_nmos w=20u l=0.45u ng=4
* PMOS 68u/0.4u (8 fingers of 8.5u): 172 ohm worst (B = 1.8 V) with the NMOS at ss 0 C 3.0 V; minimum HV PMOS length
XMP A ENB B VSTIM sg13_hv_pmos w=68u l=0.4u ng=8
.ends tg
