`timescale 1ns/1ps

// the outputs leave as two vectors because ngspice's ivlng passes at most 32 bits a port
module simtrode_cosim (
    input  logic [12:0] din,
    output logic [30:0] dout_therm,
    output logic [21:0] dout_control
);

  logic       clk, rst_n, cath_req, anod_req, short_req, trim_start, any_code, comp_out;
  logic [4:0] code;
  logic       feed_en, boost, sw_cath, sw_anod, sw_short, test_conn, test_rst, comp_clk;
  logic       trim_half, trim_done, code_ok, off_code;
  logic [4:0] trim, trim_code;

  assign {clk, rst_n, code, cath_req, anod_req, short_req, trim_start, any_code, comp_out} = din;

  assign dout_control = {feed_en, boost, sw_cath, sw_anod, sw_short, test_conn, test_rst,
                         comp_clk, trim, trim_half, trim_done, trim_code, code_ok, off_code};

  simtrode_ctrl ctrl (
      .clk        (clk),
      .rst_n      (rst_n),
      .code       (code),
      .cath_req   (cath_req),
      .anod_req   (anod_req),
      .short_req  (short_req),
      .trim_start (trim_start),
      .any_code   (any_code),
      .comp_out   (comp_out),
      .therm      (dout_therm),
      .feed_en    (feed_en),
      .boost      (boost),
      .sw_cath    (sw_cath),
      .sw_anod    (sw_anod),
      .sw_short   (sw_short),
      .test_conn  (test_conn),
      .test_rst   (test_rst),
      .comp_clk   (comp_clk),
      .trim       (trim),
      .trim_half  (trim_half),
      .trim_done  (trim_done),
      .trim_code  (trim_code),
      .code_ok    (code_ok),
      .off_code   (off_code)
  );

endmodule
