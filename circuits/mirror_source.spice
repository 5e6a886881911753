.subckt mirror_source PRG S VCP OUT_ENB TEST_ENB TRIM0 TRIM0B TRIM1 TRIM1B TRIM2 TRIM2B TRIM3 TRIM3B TRIM4 TRIM4B HALF HALFB VSTIM VSS

* rail switches, the output ones open except in the anodic phase and the search
* one 0.4u finger for every unit device, so every group sees the same drop; a shared switch
* degenerated the whole array and shrank each trim step from 0.8% to 0.69%
XS1 ps1 VSS VSTIM VSTIM sg13_hv_pmos w=10u l=0.45u ng=25
* one switch for both uses, hv_pmos L 0.45u at 3 V of gate drive, about 17 mV at 310 uA
XS10 ps10 off VSTIM VSTIM sg13_hv_pmos w=87.2u l=0.45u ng=218
XST0 pt0 off VSTIM VSTIM sg13_hv_pmos w=0.8u l=0.45u ng=2
XST1 pt1 off VSTIM VSTIM sg13_hv_pmos w=1.6u l=0.45u ng=4
XST2 pt2 off VSTIM VSTIM sg13_hv_pmos w=3.2u l=0.45u ng=8
XST3 pt3 off VSTIM VSTIM sg13_hv_pmos w=6.4u l=0.45u ng=16
XST4 pt4 off VSTIM VSTIM sg13_hv_pmos w=12.8u l=0.45u ng=32
XSTH pth off VSTIM VSTIM sg13_hv_pmos w=0.4u l=0.45u ng=1

* output enable, anodic or test, both inputs low-active
XNDP1 nd OUT_ENB VSTIM VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XNDP2 nd TEST_ENB VSTIM VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XNDN1 nd OUT_ENB ndm VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XNDN2 ndm TEST_ENB VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1
XOFP off nd VSTIM VSTIM sg13_hv_pmos w=6u l=0.45u ng=2
XOFN off nd VSS VSS sg13_hv_nmos w=3u l=0.45u ng=1

* pr1 input, 25 units
* unit 1u/2u at 1.24 uA, gm/ID 7.6, Vdsat 0.23 (lv_pmos tt L 2u); 50 um2 for PR1
XPR1B p1i PRG ps1 VSTIM sg13_lv_pmos w=25u l=2u ng=25
* 8x the unit's W/L at L 1u, 0.31 uA/um at code 31; a short top keeps the pr gate small for low-code settling
XPR1T PRG PRG p1i VSTIM sg13_lv_pmos w=100u l=1u ng=25

* pr10 fixed part, 218 units
XPRB pbi PRG ps10 VSTIM sg13_lv_pmos w=218u l=2u ng=218
XPRT pd PRG pbi VSTIM sg13_lv_pmos w=872u l=1u ng=218

* trim units, 2 4 8 16 32 units and the 1-unit half step
* a 0.8% step is two units of 1.24 uA
XT0B t0i g0 pt0 VSTIM sg13_lv_pmos w=2u l=2u ng=2
XT0T pd g0 t0i VSTIM sg13_lv_pmos w=8u l=1u ng=2
XT1B t1i g1 pt1 VSTIM sg13_lv_pmos w=4u l=2u ng=4
XT1T pd g1 t1i VSTIM sg13_lv_pmos w=16u l=1u ng=4
XT2B t2i g2 pt2 VSTIM sg13_lv_pmos w=8u l=2u ng=8
XT2T pd g2 t2i VSTIM sg13_lv_pmos w=32u l=1u ng=8
XT3B t3i g3 pt3 VSTIM sg13_lv_pmos w=16u l=2u ng=16
XT3T pd g3 t3i VSTIM sg13_lv_pmos w=64u l=1u ng=16
* the fifth group widens the range to about 12% either way, for the code-1 mismatch
XT4B t4i g4 pt4 VSTIM sg13_lv_pmos w=32u l=2u ng=32
XT4T pd g4 t4i VSTIM sg13_lv_pmos w=128u l=1u ng=32
* half step, one unit, off only during the search
XTHB thi gh pth VSTIM sg13_lv_pmos w=1u l=2u ng=1
XTHT pd gh thi VSTIM sg13_lv_pmos w=4u l=1u ng=1

* trim gate switches, to pr gate when set, to the rail when clear
* gate switches carry no dc current, minimum width at L 0.45u
XG0ON g0 TRIM0B PRG VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG0OFF g0 TRIM0 VSTIM VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG1ON g1 TRIM1B PRG VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG1OFF g1 TRIM1 VSTIM VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG2ON g2 TRIM2B PRG VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG2OFF g2 TRIM2 VSTIM VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG3ON g3 TRIM3B PRG VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG3OFF g3 TRIM3 VSTIM VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG4ON g4 TRIM4B PRG VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XG4OFF g4 TRIM4 VSTIM VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XGHON gh HALFB PRG VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1
XGHOFF gh HALF VSTIM VSTIM sg13_hv_pmos w=0.6u l=0.45u ng=1

* inner node of each off trim unit held at the rail, since leakage alone leaves it 1.5 V down
XK0 t0i TRIM0 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XK1 t1i TRIM1 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XK2 t2i TRIM2 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XK3 t3i TRIM3 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XK4 t4i TRIM4 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XKH thi HALF VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
* and its rail node, which otherwise hangs between two off devices whenever the output is off
XKR0 pt0 TRIM0 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XKR1 pt1 TRIM1 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XKR2 pt2 TRIM2 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XKR3 pt3 TRIM3 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XKR4 pt4 TRIM4 VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1
XKRH pth HALF VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.45u ng=1

* output cascode
* 1.03 uA/um at 310 uA, Vdsat 0.16 at slow (hv_pmos table at L 0.45u, drawn at 0.5u)
XC10 S VCP pd VSTIM sg13_hv_pmos w=300u l=0.5u ng=60

* pr gate clamp, two diodes from the rail
* two diodes, off below 0.8 V of gate drive on PR1, conduct before 1.3 V
XCL1 cl cl VSTIM VSTIM sg13_lv_pmos w=0.5u l=1u ng=1
XCL2 PRG PRG cl VSTIM sg13_lv_pmos w=0.5u l=1u ng=1

* dummies
XD1 VSTIM VSTIM VSTIM VSTIM sg13_lv_pmos w=4u l=2u ng=4
XD2 VSTIM VSTIM VSTIM VSTIM sg13_lv_pmos w=4u l=2u ng=4
.ends
