.subckt channel VDD VSS VSTIM VMID IREF ELEC THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30
+ FEED_EN BOOST SW_CATH SW_ANOD SW_SHORT TEST_CONN TEST_RST COMP_CLK TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM_HALF COMP_OUT

* bias and dac
XBIAS IREF VBPC VCN VCP DIN PRG FEED_EN BOOST VDD VSTIM VSS bias
XDAC DIN THERM0 THERM1 THERM2 THERM3 THERM4 THERM5 THERM6 THERM7 THERM8 THERM9 THERM10 THERM11 THERM12 THERM13 THERM14 THERM15 THERM16 THERM17 THERM18 THERM19 THERM20 THERM21 THERM22 THERM23 THERM24 THERM25 THERM26 THERM27 THERM28 THERM29 THERM30 IREF VBPC VDD VSS dac

* output mirrors
XSINK DIN K PRG VCN FEED_EN SW_CATH TEST_CONN VDD VSS mirror_sink
XSOURCE PRG S VCP ANODB CONNB TR0 TR0B TR1 TR1B TR2 TR2B TR3 TR3B TR4 TR4B HALF HALFB VSTIM VSS mirror_source

* level shifters
XLS_CATH SW_CATH CATH CATHB VDD VSTIM VSS level_shifter
XLS_ANOD SW_ANOD ANOD ANODB VDD VSTIM VSS level_shifter
XLS_SHORT SW_SHORT SHORT SHORTB VDD VSTIM VSS level_shifter
XLS_CONN TEST_CONN CONN CONNB VDD VSTIM VSS level_shifter
XLS_RST TEST_RST RST RSTB VDD VSTIM VSS level_shifter
XLS_CCLK COMP_CLK CCLK CCLKB VDD VSTIM VSS level_shifter
XLS_TR0 TRIM0 TR0 TR0B VDD VSTIM VSS level_shifter
XLS_TR1 TRIM1 TR1 TR1B VDD VSTIM VSS level_shifter
XLS_TR2 TRIM2 TR2 TR2B VDD VSTIM VSS level_shifter
XLS_TR3 TRIM3 TR3 TR3B VDD VSTIM VSS level_shifter
XLS_TR4 TRIM4 TR4 TR4B VDD VSTIM VSS level_shifter
XLS_HALF TRIM_HALF HALF HALFB VDD VSTIM VSS level_shifter

* electrode and test switches
XSW_CATH K ELEC CATH CATHB VSTIM VSS tg
XSW_ANOD S ELEC ANOD ANODB VSTIM VSS tg
XSW_SHORT VMID ELEC SHORT SHORTB VSTIM VSS tg
XSW_CONNK K T CONN CONNB VSTIM VSS tg
XSW_CONNS S T CONN CONNB VSTIM VSS tg
XSW_RST T VMID RST RSTB VSTIM VSS tg

* test node, 5 pF
XCT T VMID cap_cmim w=57.7u l=57.7u
XCOMP T VMID CCLK CCLKB COMP_OUT VDD VSTIM VSS comparator

* wire load
CWE ELEC VSS 200f
CWT T VSS 100f
CWK K VSS 250f
CWS S VSS 250f
CWD DIN VSS 50f
CWG PRG VSTIM 150f
.ends
