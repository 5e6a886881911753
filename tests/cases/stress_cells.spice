.subckt pair SUPPLY RAIL OUT GND
XLOW OUT inner GND GND sg13_lv_nmos w=1u l=0.13u ng=1
XUP inner inner RAIL RAIL sg13_lv_pmos w=2u
+ l=0.13u ng=1
XLEAF OUT RAIL leaf
.ends
.subckt leaf A B
* only HV here, which the stress check leaves out
XHV A B A 0 sg13_hv_pmos w=1u l=1u ng=1
.ends
