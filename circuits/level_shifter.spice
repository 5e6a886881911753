* level_shifter: VDD-domain logic IN to OUT (0 to VSTIM, follows IN) and OUTB (its complement)
*
* Latch up-shifter: cross-coupled sg13_hv PMOS to VSTIM, sg13_hv NMOS pull-downs driven straight
* from the VDD domain (IN, and INB from an LV inverter inside). No static path in either state.
* Why HV NMOS pull-downs and not LV NMOS under HV cascodes: a cascode with its gate at VDD sees the
* same Vgs of about VDD as a direct HV pull-down, so the LV device adds a series drop without adding
* drive; and with direct HV pull-downs no LV device touches a node that swings to VSTIM, so LV
* stress stays at VDD by construction (the LV inverter lives between VDD and VSS), at power-up too.
*
* Open at power-up: XMK holds OUT low whenever OUTB is high, and XMP2 (pulling OUTB) is twice as
* strong as XMP1 (pulling OUT), so a VSTIM ramp with VDD at 0 leaves OUT at 0 and OUTB at VSTIM
* (ramps of 100 ns to 1 ms, every corner, 3.0 and 3.6 V; benches/level_shifter.sp). With VDD
* first, IN = 0 gives INB = VDD and XMNB holds OUT low.
*
* benches/level_shifter.sp, loaded by one tg and 20 fF on each output: pull-down margin 2.22 at
* ss 1.08 V 0 C with a 3.6 V rail (3.09 at 3.0 V); worst delay of OUT and OUTB on both edges
* 3.6 ns (limit 50 ns); LV stress 1.08 V steady at slow, 1.32 V (= VDD) steady and 1.34 V on edges at fast.
.subckt level_shifter IN OUT OUTB VDD VSTIM VSS
* LV inverter for INB, drives the 4.5u gate of XMNB (about 10 fF): 210 uA/um at VGS 1.08 V, ss 0 C, L 0.13u table
XMI1 INB IN VSS VSS sg13_lv_nmos w=1u l=0.13u
* PMOS twice the NMOS width: 77 uA/um against 210 uA/um at |VGS| 1.08 V, ss 0 C, L 0.13u table
XMI2 INB IN VDD VDD sg13_lv_pmos w=2u l=0.13u
* pulls OUTB down when IN is high: 215 uA at VGS 1.08 V, VDS 1.8 V, ss 0 C = 2.22x XMP2 at a 3.6 V rail (23 uA/um at VGS 1.08 V, L 0.45u, ss table)
XMNA OUTB IN VSS VSS sg13_hv_nmos w=9u l=0.45u
* pulls OUT down when IN is low: 120 uA = 2.30x XMP1 at VGS 1.08 V, VDS 1.8 V, ss 0 C, 3.6 V rail
XMNB OUT INB VSS VSS sg13_hv_nmos w=4.5u l=0.45u
* power-up keeper: weak (L 2u, minimum width), on only while OUTB is high, where OUT is low anyway
XMK OUT OUTB VSS VSS sg13_hv_nmos w=0.3u l=2u
* pull-up of OUT (tg NMOS gate, about 25 fF): 52 uA at VSG 3.6 V, VSD 1.8 V, ss 0 C; OUT rises in 3.3 ns at ss
XMP1 OUT OUTB VSTIM VSTIM sg13_hv_pmos w=0.5u l=1u
* pull-up of OUTB (tg PMOS gate, about 65 fF): 97 uA at VSG 3.6 V, VSD 1.8 V, ss 0 C, twice XMP1 for the power-up state
XMP2 OUTB OUT VSTIM VSTIM sg13_hv_pmos w=1u l=1u
.ends level_shifter
