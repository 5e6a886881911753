.subckt simtrode_logic RST_N CODE0 CODE1 CODE2 CODE3 CODE4 CATH_REQ ANOD_REQ SHORT_REQ
+ TRIM_START ANY_CODE COMP_OUT THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9
+ THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20
+ THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 FEED_EN
+ BOOST SW_CATH SW_ANOD SW_SHORT TEST_CONN TEST_RST COMP_CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
+ TRIM_HALF TRIM_DONE TRIM_CODE0 TRIM_CODE1 TRIM_CODE2 TRIM_CODE3 TRIM_CODE4 CODE_OK OFF_CODE
+ VDD VSS

* The 1 MHz clock runs in the event-driven domain: a NAND ring of 500 ns gates, started by a
* step at 1 ns, rises first at 0.5006 us and then every 1 us. An analog clock source cost about
* 27 time points an edge even where the logic's outputs held still. A triangle source puts an
* analog breakpoint 0.6 ns before each clock event, so that the solver stops there first and no
* step that it may still reject spans a clock event, which d_cosim could not undo in Icarus
* ("time reversal").
Vclock_start clock_start VSS pwl(0 0 1n {vdd})
Abridge_clock_start [ %vd(clock_start VSS) ] [ d_clock_start ] logic_in
Aclock_ring [ d_clock_start d_clk_n ] d_clk_n clock_ring
.model clock_ring d_nand rise_delay=500n fall_delay=500n
Aclock d_clk_n d_clk clock_out
.model clock_out d_inverter rise_delay=1p fall_delay=1p
Vclock_edges clock_edges VSS pwl(0 0 0.5u 1 1u 0) r=0
Rclock_edges clock_edges VSS 1meg

* input pin and wire loads
Cload_rst_n RST_N VSS 5f
Cload_code0 CODE0 VSS 5f
Cload_code1 CODE1 VSS 5f
Cload_code2 CODE2 VSS 5f
Cload_code3 CODE3 VSS 5f
Cload_code4 CODE4 VSS 5f
Cload_cath_req CATH_REQ VSS 5f
Cload_anod_req ANOD_REQ VSS 5f
Cload_short_req SHORT_REQ VSS 5f
Cload_trim_start TRIM_START VSS 5f
Cload_any_code ANY_CODE VSS 5f
Cload_comp_out COMP_OUT VSS 5f

* thresholds at mid-supply, with no band where an edge would read as x
Abridge_in [ %vd(RST_N VSS) %vd(CODE4 VSS) %vd(CODE3 VSS) %vd(CODE2 VSS)
+ %vd(CODE1 VSS) %vd(CODE0 VSS) %vd(CATH_REQ VSS) %vd(ANOD_REQ VSS) %vd(SHORT_REQ VSS)
+ %vd(TRIM_START VSS) %vd(ANY_CODE VSS) %vd(COMP_OUT VSS) ]
+ [ d_rst_n d_code4 d_code3 d_code2 d_code1 d_code0 d_cath_req d_anod_req d_short_req
+ d_trim_start d_any_code d_comp_out ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=0.1n fall_delay=0.1n

* d_cosim takes each port of simtrode_cosim MSB first, so the lists read
*   din           clk rst_n code[4:0] cath_req anod_req short_req trim_start any_code comp_out
*   dout_therm    therm[30:0]
*   dout_control  feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim[4:0]
*                 trim_half trim_done trim_code[4:0] code_ok off_code
* the sign-off tool replaces $ROOT in sim_args with the project root, so a hand run needs a
* copy with the path written in.
Acosim [ d_clk d_rst_n d_code4 d_code3 d_code2 d_code1 d_code0 d_cath_req d_anod_req d_short_req
+ d_trim_start d_any_code d_comp_out ]
+ [ d_therm30 d_therm29 d_therm28 d_therm27 d_therm26 d_therm25 d_therm24 d_therm23 d_therm22
+ d_therm21 d_therm20 d_therm19 d_therm18 d_therm17 d_therm16 d_therm15 d_therm14 d_therm13
+ d_therm12 d_therm11 d_therm10 d_therm9 d_therm8 d_therm7 d_therm6 d_therm5 d_therm4 d_therm3
+ d_therm2 d_therm1 d_therm0 d_feed_en d_boost d_sw_cath d_sw_anod d_sw_short d_test_conn
+ d_test_rst d_comp_clk d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_half d_trim_done
+ d_trim_code4 d_trim_code3 d_trim_code2 d_trim_code1 d_trim_code0 d_code_ok d_off_code ] simtrode_rtl
.model simtrode_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/simtrode_cosim.vvp"]
+ delay=0.3n

Abridge_out [ d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5 d_therm6 d_therm7 d_therm8
+ d_therm9 d_therm10 d_therm11 d_therm12 d_therm13 d_therm14 d_therm15 d_therm16 d_therm17
+ d_therm18 d_therm19 d_therm20 d_therm21 d_therm22 d_therm23 d_therm24 d_therm25 d_therm26
+ d_therm27 d_therm28 d_therm29 d_therm30 d_feed_en d_boost d_sw_cath d_sw_anod d_sw_short
+ d_test_conn d_test_rst d_comp_clk d_trim0 d_trim1 d_trim2 d_trim3 d_trim4 d_trim_half ]
+ [ therm0_drive therm1_drive therm2_drive therm3_drive therm4_drive therm5_drive therm6_drive
+ therm7_drive therm8_drive therm9_drive therm10_drive therm11_drive therm12_drive therm13_drive
+ therm14_drive therm15_drive therm16_drive therm17_drive therm18_drive therm19_drive
+ therm20_drive therm21_drive therm22_drive therm23_drive therm24_drive therm25_drive
+ therm26_drive therm27_drive therm28_drive therm29_drive therm30_drive feed_en_drive
+ boost_drive sw_cath_drive sw_anod_drive sw_short_drive test_conn_drive test_rst_drive
+ comp_clk_drive trim0_drive trim1_drive trim2_drive trim3_drive trim4_drive trim_half_drive ]
+ logic_out
Abridge_status [ d_trim_done d_trim_code0 d_trim_code1 d_trim_code2 d_trim_code3 d_trim_code4
+ d_code_ok d_off_code ]
+ [ TRIM_DONE TRIM_CODE0 TRIM_CODE1 TRIM_CODE2 TRIM_CODE3 TRIM_CODE4 CODE_OK OFF_CODE ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=1n t_fall=1n

* 1 kohm between each bridge output and its kit buffer
Rtherm0 therm0_drive therm0_in 1k
Rtherm1 therm1_drive therm1_in 1k
Rtherm2 therm2_drive therm2_in 1k
Rtherm3 therm3_drive therm3_in 1k
Rtherm4 therm4_drive therm4_in 1k
Rtherm5 therm5_drive therm5_in 1k
Rtherm6 therm6_drive therm6_in 1k
Rtherm7 therm7_drive therm7_in 1k
Rtherm8 therm8_drive therm8_in 1k
Rtherm9 therm9_drive therm9_in 1k
Rtherm10 therm10_drive therm10_in 1k
Rtherm11 therm11_drive therm11_in 1k
Rtherm12 therm12_drive therm12_in 1k
Rtherm13 therm13_drive therm13_in 1k
Rtherm14 therm14_drive therm14_in 1k
Rtherm15 therm15_drive therm15_in 1k
Rtherm16 therm16_drive therm16_in 1k
Rtherm17 therm17_drive therm17_in 1k
Rtherm18 therm18_drive therm18_in 1k
Rtherm19 therm19_drive therm19_in 1k
Rtherm20 therm20_drive therm20_in 1k
Rtherm21 therm21_drive therm21_in 1k
Rtherm22 therm22_drive therm22_in 1k
Rtherm23 therm23_drive therm23_in 1k
Rtherm24 therm24_drive therm24_in 1k
Rtherm25 therm25_drive therm25_in 1k
Rtherm26 therm26_drive therm26_in 1k
Rtherm27 therm27_drive therm27_in 1k
Rtherm28 therm28_drive therm28_in 1k
Rtherm29 therm29_drive therm29_in 1k
Rtherm30 therm30_drive therm30_in 1k
Rfeed_en feed_en_drive feed_en_in 1k
Rboost boost_drive boost_in 1k
Rsw_cath sw_cath_drive sw_cath_in 1k
Rsw_anod sw_anod_drive sw_anod_in 1k
Rsw_short sw_short_drive sw_short_in 1k
Rtest_conn test_conn_drive test_conn_in 1k
Rtest_rst test_rst_drive test_rst_in 1k
Rcomp_clk comp_clk_drive comp_clk_in 1k
Rtrim0 trim0_drive trim0_in 1k
Rtrim1 trim1_drive trim1_in 1k
Rtrim2 trim2_drive trim2_in 1k
Rtrim3 trim3_drive trim3_in 1k
Rtrim4 trim4_drive trim4_in 1k
Rtrim_half trim_half_drive trim_half_in 1k

* kit buffers on every analog-facing output
XBUF therm0_in therm1_in therm2_in therm3_in therm4_in therm5_in therm6_in
+ therm7_in therm8_in therm9_in therm10_in therm11_in therm12_in therm13_in
+ therm14_in therm15_in therm16_in therm17_in therm18_in therm19_in
+ therm20_in therm21_in therm22_in therm23_in therm24_in therm25_in
+ therm26_in therm27_in therm28_in therm29_in therm30_in feed_en_in boost_in
+ sw_cath_in sw_anod_in sw_short_in test_conn_in test_rst_in comp_clk_in
+ trim0_in trim1_in trim2_in trim3_in trim4_in trim_half_in
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12
+ THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24
+ THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 FEED_EN BOOST SW_CATH SW_ANOD SW_SHORT
+ TEST_CONN TEST_RST COMP_CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF VDD VSS ctrl_buffers
.ends
