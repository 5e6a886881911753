`timescale 1ns/1ps

module simtrode_ctrl_reset_tb;

  localparam time PERIOD = 1000;
  localparam int  ROUNDS = 16;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  code;
  logic        cath_req, anod_req, short_req, trim_start, any_code, comp_out;
  logic [30:0] therm;
  logic        feed_en, boost, sw_cath, sw_anod, sw_short, test_conn, test_rst, comp_clk;
  logic [4:0]  trim, trim_code;
  logic        trim_half, trim_done, code_ok, off_code;

  always #(PERIOD / 2) clk = ~clk;

  simtrode_ctrl dut (.*);

  int seed = 20261;
  int unknown_outputs = 0;

  task automatic randomize_inputs();
    {code, cath_req, anod_req, short_req, trim_start, any_code, comp_out} = 11'($random(seed));
  endtask

  task automatic count_unknowns(input string when);
    logic [52:0] outputs;
    int          count = 0;

    outputs = {therm, feed_en, boost, sw_cath, sw_anod, sw_short, test_conn, test_rst, comp_clk,
               trim, trim_half, trim_done, trim_code, code_ok, off_code};
    for (int i = 0; i < 53; i++)
      if ($isunknown(outputs[i]))
        count++;
    if (count != 0)
      $display("%0d unknown output bits %s at %0t", count, when, $time);
    unknown_outputs += count;
  endtask

  initial begin
    $timeformat(-6, 1, " us", 0);
    randomize_inputs();

    for (int round = 0; round < ROUNDS; round++) begin
      repeat (2) begin
        @(posedge clk);
        #(PERIOD / 5);
        randomize_inputs();
      end
      count_unknowns("during reset");

      rst_n = 1'b1;
      @(posedge clk);
      #(PERIOD / 5);
      count_unknowns("after reset");

      // random activity, then reset at a random point in the cycle
      repeat (2 + ($random(seed) & 63)) begin
        @(posedge clk);
        #(PERIOD / 5);
        randomize_inputs();
      end
      #(($random(seed) & 511) + 10);
      rst_n = 1'b0;
    end

    $display("rounds = %0d", ROUNDS);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
