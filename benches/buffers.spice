.subckt ctrl_buffers D_THERM0 D_THERM1 D_THERM2 D_THERM3 D_THERM4 D_THERM5 D_THERM6 D_THERM7 D_THERM8 D_THERM9 D_THERM10 D_THERM11 D_THERM12 D_THERM13 D_THERM14 D_THERM15 D_THERM16 D_THERM17 D_THERM18 D_THERM19 D_THERM20 D_THERM21 D_THERM22 D_THERM23 D_THERM24 D_THERM25 D_THERM26 D_THERM27 D_THERM28 D_THERM29 D_THERM30 D_FEED_EN D_BOOST D_SW_CATH D_SW_ANOD D_SW_SHORT D_TEST_CONN D_TEST_RST D_COMP_CLK D_TRIM0 D_TRIM1 D_TRIM2 D_TRIM3 D_TRIM4 D_TRIM_HALF
+ THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 FEED_EN BOOST SW_CATH SW_ANOD SW_SHORT TEST_CONN TEST_RST COMP_CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF VDD VSS
XB_THERM0 THERM0 D_THERM0 VDD VSS sg13g2_buf_2
XB_THERM1 THERM1 D_THERM1 VDD VSS sg13g2_buf_2
XB_THERM2 THERM2 D_THERM2 VDD VSS sg13g2_buf_2
XB_THERM3 THERM3 D_THERM3 VDD VSS sg13g2_buf_2
XB_THERM4 THERM4 D_THERM4 VDD VSS sg13g2_buf_2
XB_THERM5 THERM5 D_THERM5 VDD VSS sg13g2_buf_2
XB_THERM6 THERM6 D_THERM6 VDD VSS sg13g2_buf_2
XB_THERM7 THERM7 D_THERM7 VDD VSS sg13g2_buf_2
XB_THERM8 THERM8 D_THERM8 VDD VSS sg13g2_buf_2
XB_THERM9 THERM9 D_THERM9 VDD VSS sg13g2_buf_2
XB_THERM10 THERM10 D_THERM10 VDD VSS sg13g2_buf_2
XB_THERM11 THERM11 D_THERM11 VDD VSS sg13g2_buf_2
XB_THERM12 THERM12 D_THERM12 VDD VSS sg13g2_buf_2
XB_THERM13 THERM13 D_THERM13 VDD VSS sg13g2_buf_2
XB_THERM14 THERM14 D_THERM14 VDD VSS sg13g2_buf_2
XB_THERM15 THERM15 D_THERM15 VDD VSS sg13g2_buf_2
XB_THERM16 THERM16 D_THERM16 VDD VSS sg13g2_buf_2
XB_THERM17 THERM17 D_THERM17 VDD VSS sg13g2_buf_2
XB_THERM18 THERM18 D_THERM18 VDD VSS sg13g2_buf_2
XB_THERM19 THERM19 D_THERM19 VDD VSS sg13g2_buf_2
XB_THERM20 THERM20 D_THERM20 VDD VSS sg13g2_buf_2
XB_THERM21 THERM21 D_THERM21 VDD VSS sg13g2_buf_2
XB_THERM22 THERM22 D_THERM22 VDD VSS sg13g2_buf_2
XB_THERM23 THERM23 D_THERM23 VDD VSS sg13g2_buf_2
XB_THERM24 THERM24 D_THERM24 VDD VSS sg13g2_buf_2
XB_THERM25 THERM25 D_THERM25 VDD VSS sg13g2_buf_2
XB_THERM26 THERM26 D_THERM26 VDD VSS sg13g2_buf_2
XB_THERM27 THERM27 D_THERM27 VDD VSS sg13g2_buf_2
XB_THERM28 THERM28 D_THERM28 VDD VSS sg13g2_buf_2
XB_THERM29 THERM29 D_THERM29 VDD VSS sg13g2_buf_2
XB_THERM30 THERM30 D_THERM30 VDD VSS sg13g2_buf_2
XB_FEED_EN FEED_EN D_FEED_EN VDD VSS sg13g2_buf_2
XB_BOOST BOOST D_BOOST VDD VSS sg13g2_buf_2
XB_SW_CATH SW_CATH D_SW_CATH VDD VSS sg13g2_buf_2
XB_SW_ANOD SW_ANOD D_SW_ANOD VDD VSS sg13g2_buf_2
XB_SW_SHORT SW_SHORT D_SW_SHORT VDD VSS sg13g2_buf_2
XB_TEST_CONN TEST_CONN D_TEST_CONN VDD VSS sg13g2_buf_2
XB_TEST_RST TEST_RST D_TEST_RST VDD VSS sg13g2_buf_2
XB_COMP_CLK COMP_CLK D_COMP_CLK VDD VSS sg13g2_buf_2
XB_TRIM0 TRIM0 D_TRIM0 VDD VSS sg13g2_buf_2
XB_TRIM1 TRIM1 D_TRIM1 VDD VSS sg13g2_buf_2
XB_TRIM2 TRIM2 D_TRIM2 VDD VSS sg13g2_buf_2
XB_TRIM3 TRIM3 D_TRIM3 VDD VSS sg13g2_buf_2
XB_TRIM4 TRIM4 D_TRIM4 VDD VSS sg13g2_buf_2
XB_TRIM_HALF TRIM_HALF D_TRIM_HALF VDD VSS sg13g2_buf_2
.ends
