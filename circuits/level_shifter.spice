.subckt level_shifter IN OUT OUTB VDD VSTIM VSS
* LV inverter for INB into the 4.5u gate of XMNB (about 10 fF): 210 uA/um at VGS 1.08 V, ss 0 C, L 0.13u
XMI1 INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u
* twice the NMOS width, 77 uA/um against 210 uA/um at |VGS| 1.08 V, ss 0 C, L 0.13u
XMI2 INB IN VDD VDD sg13_lv_pmos w=2u l=0.13u
* HV pull-down driven straight from the VDD domain, so no LV device meets a node that swings to
* VSTIM; pulls OUTB down with 215 uA at VGS 1.08 V, VDS 1.8 V, ss 0 C, 2.22 times XMP2 at a 3.6 V rail
XMNA OUTB IN VSS VSS sg13_hv_nmos w=9u l=0.45u
* pulls OUT down with 120 uA, 2.30 times XMP1 at VGS 1.08 V, VDS 1.8 V, ss 0 C, 3.6 V rail
XMNB OUT INB VSS VSS sg13_hv_nmos w=4.5u l=0.45u
* power-up keeper, weak (minimum width, L 2u): holds OUT low while OUTB is high, so a rail that
* rises with VDD at zero leaves the switch open
XMK OUT OUTB VSS VSS sg13_hv_nmos w=0.3u l=2u
* pull-up of OUT (tg NMOS gate, about 25 fF): 52 uA at VSG 3.6 V, VSD 1.8 V, ss 0 C, rises in 3.3 ns
XMP1 OUT OUTB VSTIM VSTIM sg13_hv_pmos w=0.5u l=1u
* pull-up of OUTB (tg PMOS gate, about 65 fF), twice XMP1 so that OUTB wins at power-up
XMP2 OUTB OUT VSTIM VSTIM sg13_hv_pmos w=1u l=1u
.ends level_shifter
