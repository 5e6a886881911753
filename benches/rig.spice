.subckt bench_channel D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ DFEED DBOOST DCATH DANOD DSHORT DCONN DRST DCCLK DTR0 DTR1 DTR2 DTR3 DTR4 DHALF VDD VSTIM VMID IREF ELEC COMP_OUT

* 1 kohm source impedance of each drive, as the logic benches have
RD0 D0 d0_in 1k
RD1 D1 d1_in 1k
RD2 D2 d2_in 1k
RD3 D3 d3_in 1k
RD4 D4 d4_in 1k
RD5 D5 d5_in 1k
RD6 D6 d6_in 1k
RD7 D7 d7_in 1k
RD8 D8 d8_in 1k
RD9 D9 d9_in 1k
RD10 D10 d10_in 1k
RD11 D11 d11_in 1k
RD12 D12 d12_in 1k
RD13 D13 d13_in 1k
RD14 D14 d14_in 1k
RD15 D15 d15_in 1k
RD16 D16 d16_in 1k
RD17 D17 d17_in 1k
RD18 D18 d18_in 1k
RD19 D19 d19_in 1k
RD20 D20 d20_in 1k
RD21 D21 d21_in 1k
RD22 D22 d22_in 1k
RD23 D23 d23_in 1k
RD24 D24 d24_in 1k
RD25 D25 d25_in 1k
RD26 D26 d26_in 1k
RD27 D27 d27_in 1k
RD28 D28 d28_in 1k
RD29 D29 d29_in 1k
RD30 D30 d30_in 1k
RDFEED DFEED dfeed_in 1k
RDBOOST DBOOST dboost_in 1k
RDCATH DCATH dcath_in 1k
RDANOD DANOD danod_in 1k
RDSHORT DSHORT dshort_in 1k
RDCONN DCONN dconn_in 1k
RDRST DRST drst_in 1k
RDCCLK DCCLK dcclk_in 1k
RDTR0 DTR0 dtr0_in 1k
RDTR1 DTR1 dtr1_in 1k
RDTR2 DTR2 dtr2_in 1k
RDTR3 DTR3 dtr3_in 1k
RDTR4 DTR4 dtr4_in 1k
RDHALF DHALF dhalf_in 1k

* kit buffers between the drive and the channel
XBUF d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in
+ d16_in d17_in d18_in d19_in d20_in d21_in d22_in d23_in d24_in d25_in d26_in d27_in d28_in d29_in d30_in dfeed_in
+ dboost_in dcath_in danod_in dshort_in dconn_in drst_in dcclk_in dtr0_in dtr1_in dtr2_in dtr3_in dtr4_in dhalf_in
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4 trim_half VDD 0 ctrl_buffers

XCH VDD 0 VSTIM VMID IREF ELEC t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en boost sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim4 trim_half COMP_OUT channel

* comparator output load
XCOMPBUF comp_buffered COMP_OUT VDD 0 sg13g2_buf_2
.ends
