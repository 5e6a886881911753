.subckt bench_reference OUT IN VSS

* the diode sits at 0.575 V, near the IREF pin at tt, so the copy is within 0.1% there
* (0.35 V: -2.2%, 0.75 V: +1.0%); an ideal source on the pin left the operating point unsolved
XMIN IN IN VSS VSS sg13_lv_nmos w=1.5u l=40u ng=1
XMOUT OUT IN VSS VSS sg13_lv_nmos w=1.5u l=40u ng=1

* pad and wiring of the IREF pin
CPIN OUT VSS 2p
.ends
