`timescale 1ns/1ps

module simtrode_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  code,
    input  logic        cath_req,
    input  logic        anod_req,
    input  logic        short_req,
    input  logic        trim_start,
    input  logic        any_code,
    input  logic        comp_out,
    output logic [30:0] therm,
    output logic        feed_en,
    output logic        boost,
    output logic        sw_cath,
    output logic        sw_anod,
    output logic        sw_short,
    output logic        test_conn,
    output logic        test_rst,
    output logic        comp_clk,
    output logic [4:0]  trim,
    output logic        trim_half,
    output logic        trim_done,
    output logic [4:0]  trim_code,
    output logic        code_ok,
    output logic        off_code
);

  typedef enum logic [1:0] {
    NONE     = 2'd0,
    CATHODIC = 2'd1,
    ANODIC   = 2'd2,
    SHORTING = 2'd3
  } phase_t;

  localparam int RESET_CLOCKS = 2;
  localparam int READ_CLOCKS  = 2;
  localparam int TRIM_BITS    = 5;

  localparam logic [4:0] TRIM_RESET = 5'b10000;

  // codes 1 and 2 arm the DAC and the feed three clocks before the switch closes,
  // since the pr gate at 1 uA settles in about 0.3 us per e-fold
  localparam int LATE_SWITCH_CODE = 2;

  // VCN and VCP settle to within 5 mV 42 us after the supplies at ss, 1.08 V, 0 C with a
  // 3.0 V rail (2 mV at 46 us), so 64 clocks at 1 MHz leave half as much again
  localparam int HOLDOFF_CLOCKS = 64;

  function automatic logic [30:0] thermometer(input logic [4:0] value);
    for (int i = 0; i < 31; i++)
      thermometer[i] = i < value;
  endfunction

  function automatic logic drives(input phase_t phase);
    return phase == CATHODIC || phase == ANODIC;
  endfunction

  // T must move about 0.1 V for 0.1% of the current, so the integration takes at least
  // 50 us times 10 uA over the current: 2 clocks at code 31 and 50 at code 1
  function automatic logic [5:0] integrate_clocks(input logic [4:0] value);
    if (value >= 25)
      return 6'd2;
    else if (value >= 17)
      return 6'd3;
    else if (value >= 13)
      return 6'd4;
    else if (value >= 10)
      return 6'd5;
    else if (value >= 5)
      return 6'(15 - value);
    else if (value == 4)
      return 6'd13;
    else if (value == 3)
      return 6'd17;
    else if (value == 2)
      return 6'd25;
    else
      return 6'd50;
  endfunction

  // A drive request seen high while the bias is still rising or a search runs, or at a code
  // other than the searched one unless any_code is high, is refused until it falls. Every
  // later drive request is then refused too, until a shorting request closes sw_short outside
  // a search with no refused request still high, so that a pulse is delivered whole or not at
  // all and never leaves one phase on the electrode alone.
  logic cath_sample, anod_sample, short_sample;
  logic cath_refused, anod_refused, pulse_refused;
  logic cath_refused_next, anod_refused_next, pulse_refused_next;
  logic start_sample, start_last;
  logic ready, searching, start_search;
  logic refusing, short_closes;
  logic searched, code_refused;
  logic [4:0] searched_code, pulse_code;
  logic code_held;
  logic [4:0] code_latched;

  // a pulse keeps the code it was armed with, whatever the pins do in its gap
  assign pulse_code   = code_held ? code_latched : code;
  assign code_ok      = searched && code == searched_code;
  assign code_refused = !any_code && !(searched && pulse_code == searched_code);
  assign off_code     = code_held && !(searched && code_latched == searched_code);

  assign refusing = !ready || searching || start_search || pulse_refused || code_refused;

  assign cath_refused_next  = cath_req && (cath_refused || refusing);
  assign anod_refused_next  = anod_req && (anod_refused || refusing);
  assign pulse_refused_next = cath_refused_next || anod_refused_next
                           || (pulse_refused && !short_closes);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cath_sample  <= 1'b0;
      anod_sample  <= 1'b0;
      short_sample <= 1'b0;
      cath_refused <= 1'b0;
      anod_refused <= 1'b0;
      start_sample <= 1'b0;
      start_last   <= 1'b0;
    end else begin
      cath_sample  <= cath_req;
      anod_sample  <= anod_req;
      short_sample <= short_req;
      cath_refused <= cath_refused_next;
      anod_refused <= anod_refused_next;
      start_sample <= trim_start;
      start_last   <= start_sample;
    end
  end

  // two requests at once are taken as none, so every switch opens
  phase_t requested;

  always_comb begin
    case ({cath_sample && !cath_refused, anod_sample && !anod_refused, short_sample})
      3'b100:  requested = CATHODIC;
      3'b010:  requested = ANODIC;
      3'b001:  requested = SHORTING;
      default: requested = NONE;
    endcase
  end

  // At the low codes the switches follow the request two clocks later than at the others,
  // both edges alike, while the DAC and the feed arm from the undelayed request.
  // The feed waits for a cathodic phase to open, since it would kick VCN under the sink.
  phase_t requested_ahead [2];
  phase_t due;
  logic   late_switch, arming;

  assign late_switch = pulse_code != 0 && pulse_code <= 5'(LATE_SWITCH_CODE);

  always_comb
    if (late_switch)
      due = requested_ahead[1];
    else
      due = requested;

  assign arming   = late_switch && (drives(requested) || drives(requested_ahead[0])
                                 || drives(requested_ahead[1]));

  // phase sequencing
  phase_t closed, armed, next_closed, next_armed, requested_delayed;
  logic   dac_on, driven;

  always_comb begin
    if (sw_cath)
      closed = CATHODIC;
    else if (sw_anod)
      closed = ANODIC;
    else if (sw_short)
      closed = SHORTING;
    else
      closed = NONE;
  end

  logic short_yields;

  assign short_yields = drives(due);
  assign short_closes = !searching && !start_search && closed == NONE && next_closed == SHORTING;

  // Both switch edges follow the request two stages late, so a phase is as long as its
  // request. With no gap between two requests the later phase loses its first clock to
  // the all-off clock, except after shorting, which gives way at once to a drive request.
  always_comb begin
    next_closed = closed;
    next_armed  = armed;
    if (closed != NONE && (closed != requested_delayed
                           || (closed == SHORTING && short_yields))) begin
      next_closed = NONE;
      next_armed  = due;
    end else if (closed == NONE) begin
      if (armed != NONE && !(armed == SHORTING && short_yields)) begin
        next_closed = armed;
        next_armed  = NONE;
      end else begin
        next_armed = due;
      end
    end
  end

  logic dac_next, feed_next;

  assign dac_next  = drives(next_closed) || drives(next_armed)
                  || (drives(closed) && next_closed == NONE) || arming;
  assign feed_next = next_closed == ANODIC || next_armed == ANODIC
                  || (closed == ANODIC && next_closed == NONE)
                  || (late_switch && next_closed != CATHODIC
                      && (requested == ANODIC || requested_ahead[0] == ANODIC
                          || requested_ahead[1] == ANODIC));

  // trim_start is taken on its rising edge only after a shorting phase or reset with no drive
  // phase since, with no drive request pending and with a code other than 0 on the pins, so a
  // search never overlaps a pulse. A rising edge in the hold-off waits for its end, since drive
  // requests are refused until then.
  logic start_edge, start_waiting;

  assign start_edge   = start_sample && !start_last;
  assign start_search = (start_edge || start_waiting) && ready && !driven && !dac_on
                     && code != 0 && !drives(requested) && !drives(armed)
                     && !drives(requested_ahead[0]) && !drives(requested_ahead[1]);

  // The gated clock runs only while a register is due to change, and stops in every steady
  // state, a held shorting phase included. A phase change runs it until the switches follow
  // the delayed request, and a drive phase or the DAC keeps it running.
  logic clock_enable, gated_clk;

  assign clock_enable = !ready || start_waiting || start_edge || start_search || searching
                     || requested != requested_ahead[0] || requested_ahead[0] != requested_ahead[1]
                     || due != requested_delayed || closed != requested_delayed
                     || armed != NONE || drives(closed) || dac_on
                     || pulse_refused_next != pulse_refused;

  // hold-off after reset while VCN and VCP rise
  logic [$clog2(HOLDOFF_CLOCKS)-1:0] holdoff_count;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      holdoff_count <= '0;
      ready         <= 1'b0;
      start_waiting <= 1'b0;
    end else if (!ready) begin
      holdoff_count <= holdoff_count + 1'b1;
      ready         <= holdoff_count == $bits(holdoff_count)'(HOLDOFF_CLOCKS - 1);
      start_waiting <= start_waiting || start_edge;
    end else begin
      start_waiting <= 1'b0;
    end
  end

  sg13g2_slgcp_1 clock_gate (
      .GCLK (gated_clk),
      .GATE (clock_enable),
      .CLK  (clk),
      .SCE  (1'b0)
  );

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      requested_ahead[0] <= NONE;
      requested_ahead[1] <= NONE;
      requested_delayed  <= NONE;
      pulse_refused      <= 1'b0;
    end else begin
      requested_ahead[0] <= requested;
      requested_ahead[1] <= requested_ahead[0];
      requested_delayed  <= due;
      pulse_refused      <= pulse_refused_next;
    end
  end

  // The VCN chain runs at its full current from the clock a drive request is sampled until
  // the DAC turns off, and through a search, since its boost edge takes about 3 us to settle.
  assign boost = dac_on || drives(requested);

  // search sequencing, five decisions at the code on the pins
  logic [2:0] bit_index;
  logic [5:0] step, integration;
  logic       decision_step;

  assign integration   = integrate_clocks(searched_code);
  assign decision_step = searching && step == 6'(RESET_CLOCKS + READ_CLOCKS - 1) + integration;

  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      therm         <= '0;
      feed_en       <= 1'b0;
      sw_cath       <= 1'b0;
      sw_anod       <= 1'b0;
      sw_short      <= 1'b0;
      test_conn     <= 1'b0;
      test_rst      <= 1'b0;
      comp_clk      <= 1'b0;
      trim          <= TRIM_RESET;
      trim_half     <= 1'b1;
      trim_done     <= 1'b0;
      trim_code     <= TRIM_RESET;
      searched      <= 1'b0;
      searched_code <= '0;
      armed         <= NONE;
      dac_on        <= 1'b0;
      code_held     <= 1'b0;
      code_latched  <= '0;
      driven        <= 1'b0;
      searching     <= 1'b0;
      bit_index     <= '0;
      step          <= '0;
    end else if (start_search) begin
      therm         <= thermometer(code);
      feed_en       <= 1'b1;
      dac_on        <= 1'b1;
      sw_cath       <= 1'b0;
      sw_anod       <= 1'b0;
      sw_short      <= 1'b1;
      armed         <= NONE;
      code_held     <= 1'b0;
      test_conn     <= 1'b1;
      test_rst      <= 1'b1;
      comp_clk      <= 1'b0;
      trim          <= TRIM_RESET;
      trim_half     <= 1'b0;
      trim_done     <= 1'b0;
      searched      <= 1'b0;
      searched_code <= code;
      searching     <= 1'b1;
      bit_index     <= 3'(TRIM_BITS - 1);
      step          <= '0;
    end else if (decision_step) begin
      // a high comp_out means T rose, so the source was the stronger side
      if (comp_out)
        trim[bit_index] <= 1'b0;

      if (bit_index != 0) begin
        trim[bit_index - 1] <= 1'b1;
        bit_index           <= bit_index - 1'b1;
        step                <= '0;
        test_rst            <= 1'b1;
      end else begin
        therm     <= '0;
        feed_en   <= 1'b0;
        dac_on    <= 1'b0;
        test_conn <= 1'b0;
        test_rst  <= 1'b0;
        trim_half <= 1'b1;
        trim_done <= 1'b1;
        trim_code <= {trim[4:1], trim[0] && !comp_out};
        searched  <= 1'b1;
        searching <= 1'b0;
      end
    end else if (searching) begin
      step     <= step + 1'b1;
      test_rst <= step + 1 < RESET_CLOCKS;
      comp_clk <= step + 1 == RESET_CLOCKS + integration;
    end else begin
      sw_cath  <= next_closed == CATHODIC;
      sw_anod  <= next_closed == ANODIC;
      sw_short <= next_closed == SHORTING;
      armed    <= next_armed;
      dac_on   <= dac_next;
      feed_en  <= feed_next;

      // every trim_start edge clears trim_done, so that a refused start shows
      if (start_edge)
        trim_done <= 1'b0;

      // code latch
      if (!dac_next)
        therm <= '0;
      else if (code_held)
        therm <= thermometer(code_latched);
      else
        therm <= thermometer(code);

      // a drive phase since the last shorting phase bars a search
      if (next_closed == SHORTING)
        driven <= 1'b0;
      else if (drives(next_closed))
        driven <= 1'b1;

      if (next_closed == SHORTING) begin
        code_held <= 1'b0;
      end else if (dac_next && !code_held) begin
        code_held    <= 1'b1;
        code_latched <= code;
      end
    end
  end

endmodule
