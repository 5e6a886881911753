.subckt comparator INP INN CLK CLKB OUT VDD VSTIM VSS

* strongarm
* 335 uA/um fully on (hv_nmos tt L 0.45u), so the tail is never what limits the input pair
Xtail tail CLK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
* 4 um2 a side against mismatch; 5.2/V of gm/ID at a VGS of 1.0 V, 7.5 uA/um (hv_nmos tt L 1u)
* two fingers each, drawn ABBA about the tail
Xinput_p drain_p INP tail VSS sg13_hv_nmos w=4u l=1u ng=2
Xinput_n drain_n INN tail VSS sg13_hv_nmos w=4u l=1u ng=2
* half the input's gate area, whose CLK edge opposes the kick of the input's falling drain
Xdummy_p CLK INP CLK VSS sg13_hv_nmos w=2u l=1u ng=2
Xdummy_n CLK INN CLK VSS sg13_hv_nmos w=2u l=1u ng=2
* 48 uA/um at 1.2 V (hv_nmos tt L 0.45u), regenerating faster than the inputs integrate
Xcross_np arm_p arm_n drain_p VSS sg13_hv_nmos w=2u l=0.45u ng=2
Xcross_nn arm_n arm_p drain_n VSS sg13_hv_nmos w=2u l=0.45u ng=2
* 12 uA/um at 1.2 V (hv_pmos tt L 0.45u), a quarter of the nmos pair's, so the pull-down wins early
Xcross_pp arm_p arm_n VSTIM VSTIM sg13_hv_pmos w=2u l=0.4u ng=2
Xcross_pn arm_n arm_p VSTIM VSTIM sg13_hv_pmos w=2u l=0.4u ng=2
* 98 uA/um fully on (hv_pmos tt L 0.45u), about 100 uA, which precharges the arms in a few ns
Xreset_ap arm_p CLK VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=2
Xreset_an arm_n CLK VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=2
* the same for the drains, kept small for the capacitance that they add there
Xreset_dp drain_p CLK VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=2
Xreset_dn drain_n CLK VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=2

* arm buffers
* 48 uA/um at 1.2 V (hv_nmos tt L 0.45u) against 12 uA/um (hv_pmos tt L 0.45u) at 0.3u, so the
* buffers switch at a low arm voltage and set fires only once the arm has fallen far
Xbuffer_pn set_p arm_p VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
Xbuffer_pp set_p arm_p VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.4u ng=1
Xbuffer_nn set_n arm_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
Xbuffer_np set_n arm_n VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.4u ng=1

* sr latch
* stacked pmos at 98 uA/um fully on (hv_pmos tt L 0.45u), about 50 uA through the two in series
Xhold_pp1 stack_p set_n VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xhold_pp2 hold_p hold_n stack_p VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
* 335 uA/um fully on (hv_nmos tt L 0.45u), so 0.5u outruns the stacked pmos by three times
Xhold_pn1 hold_p set_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
Xhold_pn2 hold_p hold_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
Xhold_np1 stack_n set_p VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xhold_np2 hold_n hold_p stack_n VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xhold_nn1 hold_n set_p VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* a little stronger than its twin, so the latch has one power-up state instead of a balanced one
Xhold_nn2 hold_n hold_p VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1

* down-shifter
* 299 uA/um at 3.0 V (hv_nmos slow L 0.45u), 90 uA at 0.3u against the 23 uA of a 0.3u lv pmos
* at 1.08 V (lv_pmos slow L 0.13u), which flips the vdd latch with a wide margin
Xshift_p core_n hold_p VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
Xshift_n core_p hold_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
* minimum width, 116 uA/um at 1.2 V (lv_pmos tt L 0.13u), since only the pull-down must win
Xload_p core_p core_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Xload_n core_n core_p VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
* minimum width, 314 uA/um at 1.2 V (lv_nmos tt L 0.13u), holding a node that no shifter pulls
Xkeep_p core_p core_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* a little stronger than its twin, for the same reason
Xkeep_n core_n core_p VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1

* output
* 314 and 116 uA/um at 1.2 V (lv_nmos and lv_pmos tt L 0.13u), 232 uA down and 130 uA up into
* the next stage's buffer
Xout_n OUT core_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xout_p OUT core_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

.ends comparator
