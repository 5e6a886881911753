.subckt bench_channel D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ DFEED DCATH DANOD DSHORT DCONN DRST DCCLK DTR0 DTR1 DTR2 DTR3 DHALF VDD VSTIM VMID IREF ELEC COMP_OUT

* kit buffers between the drive and the channel
XBUF D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 D16 D17 D18 D19 D20 D21 D22 D23 D24 D25 D26 D27 D28 D29 D30
+ DFEED DCATH DANOD DSHORT DCONN DRST DCCLK DTR0 DTR1 DTR2 DTR3 DHALF
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim_half VDD 0 ctrl_buffers

XCH VDD 0 VSTIM VMID IREF ELEC t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30
+ feed_en sw_cath sw_anod sw_short test_conn test_rst comp_clk trim0 trim1 trim2 trim3 trim_half COMP_OUT channel

* comparator output load
XCOMPBUF comp_buffered COMP_OUT VDD 0 sg13g2_buf_2
.ends
