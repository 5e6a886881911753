.subckt comparator INP INN CLK CLKB OUT VDD VSTIM VSS

* strongarm
Xtail tail CLK VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
Xinput_p drain_p INP tail VSS sg13_hv_nmos w=4u l=1u ng=1
Xinput_n drain_n INN tail VSS sg13_hv_nmos w=4u l=1u ng=1
Xdummy_p CLK INP CLK VSS sg13_hv_nmos w=2u l=1u ng=1
Xdummy_n CLK INN CLK VSS sg13_hv_nmos w=2u l=1u ng=1
Xcross_np arm_p arm_n drain_p VSS sg13_hv_nmos w=2u l=0.45u ng=1
Xcross_nn arm_n arm_p drain_n VSS sg13_hv_nmos w=2u l=0.45u ng=1
Xcross_pp arm_p arm_n VSTIM VSTIM sg13_hv_pmos w=2u l=0.4u ng=1
Xcross_pn arm_n arm_p VSTIM VSTIM sg13_hv_pmos w=2u l=0.4u ng=1
Xreset_ap arm_p CLK VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xreset_an arm_n CLK VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xreset_dp drain_p CLK VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xreset_dn drain_n CLK VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=1

* arm buffers
Xbuffer_pn set_p arm_p VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
Xbuffer_pp set_p arm_p VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.4u ng=1
Xbuffer_nn set_n arm_n VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
Xbuffer_np set_n arm_n VSTIM VSTIM sg13_hv_pmos w=0.3u l=0.4u ng=1

* sr latch
Xhold_pp1 stack_p set_n VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xhold_pp2 hold_p hold_n stack_p VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xhold_pn1 hold_p set_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
Xhold_pn2 hold_p hold_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
Xhold_np1 stack_n set_p VSTIM VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xhold_np2 hold_n hold_p stack_n VSTIM sg13_hv_pmos w=1u l=0.4u ng=1
Xhold_nn1 hold_n set_p VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1
* a little stronger than its twin, so the latch has one power-up state instead of a balanced one
Xhold_nn2 hold_n hold_p VSS VSS sg13_hv_nmos w=0.6u l=0.45u ng=1

* down-shifter
Xshift_p core_n hold_p VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
Xshift_n core_p hold_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1
Xload_p core_p core_n VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Xload_n core_n core_p VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
Xkeep_p core_p core_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* a little stronger than its twin, for the same reason
Xkeep_n core_n core_p VSS VSS sg13_lv_nmos w=0.36u l=0.13u ng=1

* output
Xout_n OUT core_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
Xout_p OUT core_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1

.ends comparator
