`timescale 1ns/1ps

module simtrode_ctrl_tb;

  localparam time PERIOD = 1000;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [4:0]  code = 5'd0;
  logic        cath_req = 1'b0, anod_req = 1'b0, short_req = 1'b0;
  logic        trim_start = 1'b0;
  logic        any_code = 1'b1;
  logic        comp_out = 1'b0;
  logic [30:0] therm;
  logic        feed_en, boost, sw_cath, sw_anod, sw_short, test_conn, test_rst, comp_clk;
  logic [4:0]  trim, trim_code;
  logic        trim_half, trim_done, code_ok, off_code;

  always #(PERIOD / 2) clk = ~clk;

  simtrode_ctrl dut (.*);

  int checks = 0;
  int failures = 0;

  task automatic check(input logic condition, input string what);
    checks++;
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL at %0t: %s", $time, what);
    end
  endtask

  function automatic logic [30:0] thermometer(input int value);
    for (int i = 0; i < 31; i++)
      thermometer[i] = i < value;
  endfunction

  // analog side
  real mismatch = 0.0;

  function automatic real source_ratio(input logic [4:0] setting, input logic half);
    return (1.0 + mismatch) * (1.0 + 0.008 * (real'(setting) - 15.5) - (half ? 0.0 : 0.004));
  endfunction

  always @(posedge comp_clk)
    comp_out <= #30 source_ratio(trim, trim_half) > 1.0;

  function automatic int expected_trim(input real untrimmed);
    int best = 0;
    for (int setting = 0; setting < 32; setting++)
      if ((1.0 + untrimmed) * (1.0 + 0.008 * (setting - 16)) <= 1.0)
        best = setting;
    return best;
  endfunction

  // integration of each decision, at least 50 us times 10 uA over the code's current
  function automatic int integration(input int value);
    int clocks;
    clocks = (50 + value - 1) / value;
    return clocks < 2 ? 2 : clocks;
  endfunction

  function automatic int search_clocks(input int value);
    return 5 * (4 + integration(value));
  endfunction

  // codes 1 and 2 close and open their switches two clocks later, the DAC armed three ahead
  function automatic int delay(input int value);
    return value == 1 || value == 2 ? 2 : 0;
  endfunction

  // per-clock history, sampled mid-cycle
  typedef struct packed {
    logic [30:0] therm;
    logic        feed, boost, cath, anod, shorting, conn, rst, strobe, half;
    logic [4:0]  trim;
    logic [2:0]  requests;
  } snapshot_t;

  localparam int DEPTH = 8;

  snapshot_t        history [DEPTH];
  logic [DEPTH-1:0] rst_trace, strobe_trace;
  logic [4:0]       integrated_trim;
  int               rst_high = 0, rst_low = 0, last_reset = 0;
  int               search_code = 31;
  bit               searched_known = 0;
  int               searched_code = 0;
  bit               held = 0;
  int        cycle = 0;
  int        expected_code = 0;
  int        off_run = 0;
  int        last_gap = -1;
  int        search_run = 0;
  bit        expect_idle = 0;
  int        idle_gated_edges = 0;

  // phase widths, indexed cathodic, anodic, shorting
  localparam int SHORTING_INDEX = 2;

  string     switch_names [3] = '{"sw_cath", "sw_anod", "sw_short"};
  bit        tracked [3];
  bit        pending [3];
  int        request_start [3];
  int        request_delay [3];
  int        lost_clocks [3];
  int        expected_width [3];
  int        open_due [3];
  int        close_due [3];
  int        closed_run [3];
  int        quiet_run = 0;
  int        previous_end = 0;
  bit        previous_known = 0;
  int        width_checks = 0;

  // drive requests refused during the hold-off or a search, and every drive request after
  // them up to the next shorting phase, each checked to close nothing
  int        edges_since_reset = 0;
  bit        refused [2];
  int        refused_end [2];
  int        refused_checks = 0;
  bit        pulse_refused = 0;
  bit        search_seen = 0;
  int        drive_clocks = 0;

  function automatic logic drive(input snapshot_t s);
    return s.cath || s.anod;
  endfunction

  function automatic logic any_switch(input snapshot_t s);
    return s.cath || s.anod || s.shorting;
  endfunction

  function automatic logic [2:0] switches(input snapshot_t s);
    return {s.shorting, s.anod, s.cath};
  endfunction

  always @(posedge clk)
    edges_since_reset = rst_n ? edges_since_reset + 1 : 0;

  always @(posedge dut.gated_clk)
    if (expect_idle)
      idle_gated_edges++;

  always @(negedge clk) begin
    if (rst_n) begin
      for (int i = DEPTH - 1; i > 0; i--)
        history[i] = history[i - 1];
      rst_trace     = {rst_trace[DEPTH-2:0], test_rst};
      strobe_trace  = {strobe_trace[DEPTH-2:0], comp_clk};
      history[0] = '{therm, feed_en, boost, sw_cath, sw_anod, sw_short, test_conn, test_rst,
                     comp_clk, trim_half, trim, {short_req, anod_req, cath_req}};
      if (test_rst) begin
        rst_high++;
        rst_low = 0;
      end else begin
        if (rst_low == 0) begin
          last_reset      = rst_high;
          integrated_trim = trim;
        end
        rst_high = 0;
        rst_low++;
      end
      cycle++;
      if (sw_cath || sw_anod || (therm != 0 && !test_conn))
        drive_clocks++;
      if (cycle > DEPTH)
        check_cycle();
    end else begin
      cycle = 0;
      quiet_run      = 0;
      previous_known = 0;
      pulse_refused  = 0;
      held           = 0;
      searched_known = 0;
      foreach (tracked[s]) begin
        tracked[s] = 0;
        pending[s] = 0;
      end
      foreach (refused[s]) begin
        refused[s]     = 0;
        refused_end[s] = 0;
      end
    end
  end

  // the code that a request rising now is judged by, and whether the lock lets it through
  function automatic int pulse_code();
    return held ? expected_code : code;
  endfunction

  function automatic bit code_accepted();
    return any_code || (searched_known && pulse_code() == searched_code);
  endfunction

  task automatic check_cycle();
    snapshot_t now, last, earlier, checked;
    now    = history[0];
    last   = history[1];
    earlier = history[2];

    // switch interlock
    check(int'(now.cath) + int'(now.anod) + int'(now.shorting) <= 1, "two switches on");
    if (any_switch(now) && any_switch(last))
      check({now.cath, now.anod, now.shorting} == {last.cath, last.anod, last.shorting},
            "switch change without an all-off clock");

    if (any_switch(now) && !any_switch(last)) begin
      last_gap = off_run;
      off_run = 0;
    end else if (!any_switch(now)) begin
      off_run++;
    end

    // the code a pulse holds from its arming to the next shorting phase
    if (drive(now))
      held = 1;
    if ((now.shorting && !last.shorting) || now.conn)
      held = 0;

    // enables around each switch edge, the DAC and the feed armed one clock ahead, or three
    // at codes 1 and 2, and held one clock after; the boost on with the DAC and from the
    // clock a drive request is sampled
    if (now.therm != 0)
      check(now.boost, "boost off with the DAC on");
    else if (now.boost)
      check(last.requests[1:0] != 0, "boost on with neither the DAC nor a drive request");
    if (drive(now) && !drive(last)) begin
      snapshot_t armed;
      armed = history[1 + delay(expected_code)];
      check(now.therm == thermometer(expected_code), "therm does not match the latched code");
      check(armed.therm == now.therm, "dac not enabled ahead of the switch");
      armed = history[2 + delay(expected_code)];
      check(armed.boost, "boost not on two clocks ahead of the switch");
      // the feed waits for a cathodic phase just before to open
      if (now.anod)
        for (int k = 1; k <= 1 + delay(expected_code); k++) begin
          snapshot_t state;
          state = history[k];
          if (state.cath)
            break;
          check(state.feed, "feed_en not set ahead of sw_anod");
        end
    end
    if (drive(earlier) && !drive(last)) begin
      check(last.therm == earlier.therm, "dac not held one clock after the switch opened");
      if (earlier.anod)
        check(last.feed, "feed_en not held one clock after sw_anod opened");
    end
    checked = history[3];
    if (!earlier.conn && !checked.conn && cycle > DEPTH + 3) begin
      int ahead;
      bit near_drive, near_anodic;
      snapshot_t state;

      ahead = 1 + delay(expected_code);
      near_drive = 0;
      near_anodic = 0;
      for (int k = 3 - ahead; k <= 4; k++) begin
        state = history[k];
        near_drive |= drive(state);
        near_anodic |= state.anod;
      end
      if (checked.therm != 0)
        check(near_drive, "dac on away from a drive phase");
      if (checked.feed)
        check(near_anodic, "feed_en on away from the anodic phase");
    end

    if (now.cath)
      check(!now.feed, "feed_en on in the cathodic phase");
    if (now.anod)
      check(now.feed && now.therm == thermometer(expected_code), "anodic phase without feed or code");
    if (now.shorting && !now.conn && delay(expected_code) == 0)
      check(now.therm == 0 && !now.feed, "dac on while shorting");

    // search outputs, at the code on the pins when it started
    if (now.conn && !last.conn) begin
      search_code = code;
      searched_known = 0;
    end
    if (last.conn && !now.conn) begin
      searched_known = 1;
      searched_code  = search_code;
    end
    if (now.conn) begin
      check(now.therm == thermometer(search_code) && now.feed && now.shorting && !drive(now),
            "search without the code's cells, feed and short");
      check(!now.half, "trim_half high during the search");
      check(!code_ok, "code_ok high during a search");
      search_run++;
    end else begin
      check(now.half && !now.rst && !now.strobe, "search outputs active outside the search");
      if (last.conn) begin
        check(search_run == search_clocks(search_code),
              $sformatf("search at code %0d took %0d clocks", search_code, search_run));
        search_run = 0;
      end
    end

    // strobe against test_rst
    if (now.strobe && !last.strobe) begin
      check(last_reset == 2, $sformatf("test_rst high for %0d clocks, not 2", last_reset));
      check(rst_low == integration(search_code) + 1,
            $sformatf("integration of %0d clocks at code %0d", rst_low - 1, search_code));
    end
    if (strobe_trace[2] && !strobe_trace[3]) begin
      check(!strobe_trace[1], "comp_clk longer than one clock");
      check(!rst_trace[2] && !rst_trace[1], "test_rst rose before the decision was read");
      check(rst_trace[0] || !now.conn, "next bit did not reset T after the read");
      check(integrated_trim == last.trim, "trim moved during a decision");
    end

    // the status outputs against the searched code
    check(code_ok === (searched_known && !now.conn && code == searched_code),
          "code_ok does not compare the pins with the searched code");
    if (drive(now))
      check(off_code === !(searched_known && expected_code == searched_code),
            "off_code does not flag a pulse at another code");

    if (expect_idle)
      check(dut.clock_enable === 1'b0 && !boost, "clock gate or boost on in idle");

    // the hold-off ends at the clock edge that follows the release of reset by its count
    check(dut.ready === (edges_since_reset >= dut.HOLDOFF_CLOCKS),
          $sformatf("hold-off %s after %0d clocks", dut.ready ? "over" : "still on",
                    edges_since_reset));
    if (now.conn)
      search_seen = 1;

    check_widths(now, last, earlier);
  endtask

  // A switch must stay closed for as many clocks as its request, less the all-off clock of
  // a swap with no gap, which comes out of the later phase or out of shorting. A request
  // after a gap of one clock or none is checked only when the phase before it was, because
  // a late phase can delay the next one.
  task automatic check_widths(input snapshot_t now, input snapshot_t last,
                              input snapshot_t earlier);
    logic [2:0] closed_now, closed_last, asked_now, asked_last, earlier_asked, taken_now;
    closed_now    = switches(now);
    closed_last   = switches(last);
    asked_now     = now.requests;
    asked_last    = last.requests;
    earlier_asked = earlier.requests;

    // A shorting phase ends the refusal of a pulse when its switch closes outside a search
    // with no refused request still high.
    if (now.shorting && !last.shorting && !now.conn && !refused[0] && !refused[1])
      pulse_refused = 0;

    // a refused drive request does not take over from shorting
    taken_now = asked_now;
    for (int s = 0; s < SHORTING_INDEX; s++)
      if (refused[s] || (asked_now[s] && !asked_last[s] && (now.conn || !dut.ready || pulse_refused)))
        taken_now[s] = 0;

    // request falls first, so that a swap sees the phase before it
    for (int s = 0; s < 3; s++) begin
      if (!asked_now[s] && asked_last[s]) begin
        previous_end   = cycle;
        previous_known = 0;
        if (tracked[s] && !pending[s]) begin
          logic gives_way;
          int   fall_delay;

          // A shorting phase clears the held code as it closes, so its end follows the delay
          // of the code on the pins.
          fall_delay         = delay(pulse_code());
          gives_way         = s == SHORTING_INDEX && taken_now != 0;
          expected_width[s] = cycle - request_start[s] - lost_clocks[s] - int'(gives_way)
                            + fall_delay - request_delay[s];

          // sampled at the next edge, then two stages, and two more at codes 1 and 2
          open_due[s]       = cycle + 3 + fall_delay - int'(gives_way);
          close_due[s]      = request_start[s] + 3 + request_delay[s] + lost_clocks[s];
          pending[s]        = expected_width[s] > 0;
          previous_known    = pending[s];
        end
        tracked[s] = 0;
      end
    end

    for (int s = 0; s < 3; s++) begin
      logic [2:0] others_now, others_last;
      others_now  = asked_now & ~(3'b001 << s);
      others_last = asked_last & ~(3'b001 << s);

      // A drive request first sampled during the hold-off or a search, at the edge that
      // starts a search, or while a pulse is refused, is refused until it falls, and then for
      // the two stages behind it.
      if (s != SHORTING_INDEX) begin
        if (asked_now[s] && !asked_last[s]) begin
          refused[s]     = now.conn || !dut.ready || pulse_refused || !code_accepted();
          refused_end[s] = 0;
        end
        if (asked_last[s] && !earlier_asked[s] && now.conn && !last.conn)
          refused[s] = 1;
        if (refused[s])
          pulse_refused = 1;
        if (refused[s] && !asked_now[s]) begin
          refused[s]     = 0;
          refused_end[s] = cycle + 3 + delay(pulse_code());
        end
        if (refused[s] || cycle <= refused_end[s]) begin
          check(!closed_now[s], $sformatf("%s closed for a refused request", switch_names[s]));
          refused_checks++;
          tracked[s] = 0;
          continue;
        end
      end

      // request rises
      if (asked_now[s] && !asked_last[s]) begin
        request_start[s] = cycle;
        request_delay[s]  = delay(pulse_code());
        lost_clocks[s]   = 0;
        if (others_now != 0)
          tracked[s] = 0;
        else if (s != SHORTING_INDEX && others_last == 3'b001 << SHORTING_INDEX)
          tracked[s] = 1;
        else if (quiet_run >= 2)
          tracked[s] = 1;
        else if (previous_known && previous_end == cycle) begin
          tracked[s]     = 1;
          lost_clocks[s] = 1;
        end else
          tracked[s] = previous_known && previous_end == cycle - 1;
      end else if (asked_now[s] && others_now != 0) begin
        tracked[s] = 0;
      end

      // Searches force the short switch, so only shorting requests lose their check; a
      // drive phase keeps its check, which fails if a search cuts it short.
      if (now.conn) begin
        if (s == SHORTING_INDEX) begin
          tracked[s] = 0;
          pending[s] = 0;
        end
        previous_known = 0;
      end

      // switch edges
      if (closed_now[s])
        closed_run[s] = closed_last[s] ? closed_run[s] + 1 : 1;

      // a fall this early belongs to the request before
      if (pending[s] && !closed_now[s] && closed_last[s] && cycle > close_due[s]) begin
        check(cycle == open_due[s] && closed_run[s] == expected_width[s],
              $sformatf("%s closed for %0d clocks up to cycle %0d, expected %0d up to %0d",
                        switch_names[s], closed_run[s], cycle, expected_width[s], open_due[s]));
        pending[s] = 0;
        width_checks++;
      end else if (pending[s] && cycle >= open_due[s]) begin
        check(0, $sformatf("%s did not open at cycle %0d", switch_names[s], open_due[s]));
        pending[s] = 0;
      end
    end

    quiet_run = asked_now == 0 && !now.conn ? quiet_run + 1 : 0;
  endtask

  // stimulus
  task automatic clocks(input int count);
    repeat (count) @(posedge clk);
    #(PERIOD / 5);
  endtask

  task automatic request(input logic cathodic, input logic anodic, input logic shorting);
    cath_req  = cathodic;
    anod_req  = anodic;
    short_req = shorting;
  endtask

  task automatic hold(input logic cathodic, input logic anodic, input logic shorting,
                      input int count);
    request(cathodic, anodic, shorting);
    clocks(count);
  endtask

  task automatic search(input real untrimmed);
    int waited = 0;
    int wanted;
    real residual, bound;

    mismatch = untrimmed;
    wanted = expected_trim(untrimmed);
    search_seen = 0;
    trim_start = 1'b1;
    clocks(2);
    trim_start = 1'b0;
    while (!trim_done && waited < search_clocks(code) + 10) begin
      clocks(1);
      waited++;
    end
    check(trim_done && search_seen, "search did not run");
    check(trim_code == wanted,
          $sformatf("mismatch %+.4f gave trim %0d, expected %0d", untrimmed, trim_code, wanted));
    check(trim == trim_code && trim_half && !test_conn && !test_rst, "state after the search");

    residual = source_ratio(trim, 1'b1) - 1.0;
    bound = 0.004 * (1.0 + untrimmed) + 1e-9;
    if (wanted > 0 && wanted < 31)
      check(residual < bound && residual >= -bound,
            $sformatf("mismatch %+.4f left %+.4f after trim", untrimmed, residual));
  endtask

  // at rest, all switches open or shorting held, the gated clock stops after the first clocks
  task automatic rest(input logic shorting, input int count);
    string state;

    state = "in idle";
    if (shorting)
      state = "with shorting held";
    request(0, 0, shorting);
    clocks(6);
    check(sw_short == shorting && !sw_cath && !sw_anod, "rest state not reached");
    expect_idle = 1;
    idle_gated_edges = 0;
    clocks(count);
    check(idle_gated_edges == 0,
          $sformatf("gated clock ran %0d times %s", idle_gated_edges, state));
    expect_idle = 0;
  endtask

  task automatic go_idle(input int count);
    rest(0, count);
  endtask

  // a code-31 pulse of 100 clocks a phase with a 10-clock gap, then shorting
  task automatic whole_pulse(input logic cathodic_first);
    hold(cathodic_first, !cathodic_first, 0, 100);
    hold(0, 0, 0, 10);
    hold(!cathodic_first, cathodic_first, 0, 100);
    hold(0, 0, 1, 10);
  endtask

  // phases with gaps of two or more clocks and of one clock, each of its 8 widths checked
  task automatic mixed_gaps();
    hold(1, 0, 0, 3);
    hold(0, 0, 0, 2);
    hold(0, 1, 0, 5);
    hold(0, 0, 0, 3);
    hold(0, 0, 1, 2);
    hold(0, 0, 0, 2);
    hold(1, 0, 0, 1);
    hold(0, 0, 0, 2);
    hold(0, 1, 0, 4);
    hold(0, 0, 0, 1);
    hold(1, 0, 0, 6);
    hold(0, 0, 0, 1);
    hold(0, 0, 1, 3);
    hold(0, 0, 0, 1);
    hold(0, 1, 0, 2);
  endtask

  task automatic restart(input int clocks_after_reset);
    request(0, 0, 0);
    rst_n = 1'b0;
    clocks(2);
    rst_n = 1'b1;
    clocks(clocks_after_reset);
  endtask

  // A pulse started in the hold-off or in a search is refused whole, with the width checks
  // kept on, and the pulse after its shorting phase is delivered whole.
  task automatic refused_pulse(input logic cathodic_first, input logic in_search);
    int checked_before, refused_before, driven_before;
    string order, start;

    order = "anodic-first";
    if (cathodic_first)
      order = "cathodic-first";
    start = "the hold-off";
    if (in_search)
      start = "a search";
    code = 5'd31;
    expected_code = 31;
    if (in_search) begin
      int waited = 0;

      hold(0, 0, 1, 4);
      hold(0, 0, 0, 3);
      mismatch = -0.0187;
      search_seen = 0;
      trim_start = 1'b1;
      while (!test_conn && waited < 4) begin
        clocks(1);
        waited++;
      end
      trim_start = 1'b0;
      clocks(10);
      check(test_conn, "search not running under the pulse");
    end else begin
      restart(60);
      check(!dut.ready, "pulse not started in the hold-off");
    end

    refused_before = refused_checks;
    driven_before  = drive_clocks;
    whole_pulse(cathodic_first);
    check(drive_clocks == driven_before,
          $sformatf("%s pulse started in %s delivered %0d clocks", order, start,
                    drive_clocks - driven_before));
    check(refused_checks >= refused_before + 200, "refused pulse not followed");
    if (in_search)
      check(trim_done && trim_code == expected_trim(-0.0187), "search under a refused pulse");

    checked_before = width_checks;
    driven_before  = drive_clocks;
    whole_pulse(cathodic_first);
    // each phase with the DAC on one clock before it and one after
    check(drive_clocks == driven_before + 204,
          $sformatf("pulse after the shorting phase drove %0d clocks, expected 204",
                    drive_clocks - driven_before));
    check(width_checks == checked_before + 2,
          $sformatf("%0d of 2 phase widths checked after a refused pulse",
                    width_checks - checked_before));
  endtask

  int  working_codes [5] = '{31, 10, 5, 2, 1};
  real working_mismatches [5] = '{0.0312, -0.1150, 0.1180, -0.0071, 0.0238};

  real trial_mismatches [12] = '{-0.0800, -0.0500, -0.0312, -0.0120, -0.0047, -0.0015,
                                  0.0009, 0.0023, 0.0071, 0.0170, 0.0430, 0.0800};

  initial begin
    $timeformat(-6, 1, " us", 0);

    // reset values
    #(3 * PERIOD + PERIOD / 5);
    check(therm == 0 && !feed_en && !sw_cath && !sw_anod && !sw_short, "outputs during reset");
    check(trim == 5'b10000 && trim_half && !trim_done && !test_conn && !test_rst && !comp_clk,
          "trim outputs during reset");
    check(!boost && !code_ok && !off_code, "status outputs during reset");
    rst_n = 1'b1;

    // A search asked for in the hold-off starts at its end, and a drive request held past
    // its end is refused whole.
    clocks(5);
    mismatch = 0.0123;
    search_seen = 0;
    trim_start = 1'b1;
    clocks(2);
    trim_start = 1'b0;
    clocks(3);
    check(!search_seen, "search started in the hold-off");
    code = 5'd31;
    request(1, 0, 0);
    clocks(dut.HOLDOFF_CLOCKS - 11);
    check(!search_seen && !trim_done, "search started before the hold-off ended");
    clocks(4);
    check(search_seen, "search asked for in the hold-off did not start at its end");
    request(0, 0, 0);
    clocks(search_clocks(31));
    check(trim_done && trim_code == expected_trim(0.0123), "search after the hold-off");
    check(!sw_cath && therm == 0, "drive request held over the hold-off delivered in part");
    go_idle(10);

    // search from idle, then repeated searches while shorting
    search(0.0123);
    request(0, 0, 1);
    clocks(4);
    foreach (trial_mismatches[i]) begin
      search(trial_mismatches[i]);
      clocks(3);
    end
    search(-0.0021);
    check(sw_short, "shorting not restored after the search");
    rest(1, 12);

    // cathodic first, code written in the gap
    code = 5'd31;
    expected_code = 31;
    request(1, 0, 0);
    clocks(2);
    code = 5'd17;
    clocks(6);
    check(last_gap == 1, "short to cathodic did not take exactly one all-off clock");
    request(0, 0, 0);
    clocks(3);
    code = 5'd10;
    clocks(4);
    request(0, 1, 0);
    clocks(8);
    request(0, 0, 1);
    clocks(5);
    check(last_gap == 1, "anodic to short did not take exactly one all-off clock");

    // anodic first, code written in the gap
    expected_code = 10;
    request(0, 1, 0);
    clocks(6);
    request(0, 0, 0);
    code = 5'd3;
    clocks(5);
    request(1, 0, 0);
    clocks(6);
    request(0, 0, 1);
    clocks(4);

    // back to back without a gap
    expected_code = 3;
    request(1, 0, 0);
    clocks(5);
    code = 5'd20;
    request(0, 1, 0);
    clocks(6);
    check(last_gap == 1, "cathodic to anodic did not take exactly one all-off clock");
    request(1, 0, 0);
    clocks(6);
    check(last_gap == 1, "anodic to cathodic did not take exactly one all-off clock");

    // a search request inside a phase is dropped, and trim_done falls to show it
    trim_start = 1'b1;
    clocks(3);
    trim_start = 1'b0;
    check(!test_conn && !trim_done && trim_code == expected_trim(-0.0021),
          "search started inside a phase");

    // the code stays held through idle until a shorting phase
    go_idle(8);
    code = 5'd1;
    request(0, 1, 0);
    clocks(5);
    check(sw_anod && therm == thermometer(3), "code not held through idle");
    request(0, 0, 1);
    clocks(4);
    expected_code = 1;
    request(1, 0, 0);
    clocks(4);

    // two requests at once open every switch
    request(1, 1, 0);
    clocks(6);
    check(!sw_cath && !sw_anod && !sw_short && therm == 0, "switch closed under two requests");
    request(0, 0, 1);
    clocks(4);
    search(0.0004);
    go_idle(12);

    // phase widths, with gaps of two or more clocks, of one clock and of none
    begin
      int checked_before;

      checked_before = width_checks;
      code = 5'd25;
      expected_code = 25;
      mixed_gaps();
      hold(0, 0, 1, 4);
      hold(1, 0, 0, 5);
      hold(0, 1, 0, 5);
      hold(1, 0, 0, 4);
      hold(0, 0, 1, 3);
      hold(0, 1, 0, 3);
      hold(0, 0, 0, 2);
      hold(1, 0, 0, 1);
      hold(0, 0, 1, 2);
      hold(1, 0, 0, 2);
      hold(0, 0, 1, 4);
      check(width_checks == checked_before + 16,
            $sformatf("%0d of 16 phase widths checked", width_checks - checked_before));
    end
    go_idle(6);

    // a search asked for in the gap of a pulse, or after it with no shorting phase, is refused
    begin
      int checked_before;

      checked_before = width_checks;
      search_seen = 0;
      code = 5'd31;
      expected_code = 31;
      hold(0, 0, 1, 4);
      hold(0, 0, 0, 3);
      hold(1, 0, 0, 8);
      request(0, 0, 0);
      clocks(4);
      trim_start = 1'b1;
      clocks(2);
      trim_start = 1'b0;
      clocks(4);
      check(!trim_done && trim_code == expected_trim(0.0004), "search refused in the gap");
      hold(0, 1, 0, 30);
      hold(0, 0, 0, 4);
      trim_start = 1'b1;
      clocks(2);
      trim_start = 1'b0;
      clocks(4);
      check(!search_seen, "search started in a pulse's gap or before its shorting phase");
      check(!trim_done && trim_code == expected_trim(0.0004), "search refused after a pulse");
      check(width_checks == checked_before + 3,
            $sformatf("%0d of 3 phase widths checked around the refused searches",
                      width_checks - checked_before));
    end

    // a cathodic request rising three clocks before a search ends is refused whole, and so
    // is the next one, which comes with no shorting phase between; after shorting the pulse
    // is delivered whole
    begin
      int checked_before, refused_before, waited;

      hold(0, 0, 1, 4);
      hold(0, 0, 0, 3);
      checked_before = width_checks;
      refused_before = refused_checks;
      search_seen = 0;
      mismatch = 0.0031;
      trim_start = 1'b1;
      waited = 0;
      while (!test_conn && waited < 4) begin
        clocks(1);
        waited++;
      end
      trim_start = 1'b0;
      clocks(search_clocks(31) - 3);
      check(test_conn, "search ended early");
      request(1, 0, 0);
      clocks(10);
      check(!test_conn && !sw_cath && therm == 0, "request raised in a search delivered in part");
      check(trim_code == expected_trim(0.0031), "search under a refused request");
      hold(0, 0, 0, 3);
      hold(1, 0, 0, 6);
      hold(0, 0, 0, 3);
      check(!sw_cath && therm == 0, "drive request after a refused one delivered");
      hold(0, 0, 1, 4);
      expected_code = 31;
      hold(1, 0, 0, 6);
      hold(0, 0, 0, 3);
      hold(0, 1, 0, 6);
      hold(0, 0, 1, 4);
      check(refused_checks > refused_before + 10, "refused request not followed");
      check(width_checks == checked_before + 4,
            $sformatf("%0d of 4 phase widths checked after the search",
                      width_checks - checked_before));
    end

    // A pulse with no gap: the anodic phase closes one clock late for the all-off clock and
    // opens on time, so it is one clock short; with a gap of one clock it is whole.
    begin
      int checked_before;

      checked_before = width_checks;
      hold(0, 0, 0, 3);
      hold(1, 0, 0, 100);
      hold(0, 1, 0, 100);
      hold(0, 0, 0, 4);
      hold(1, 0, 0, 100);
      hold(0, 0, 0, 1);
      hold(0, 1, 0, 100);
      hold(0, 0, 1, 4);
      check(width_checks == checked_before + 5,
            $sformatf("%0d of 5 phase widths checked with no gap and a one-clock gap",
                      width_checks - checked_before));
    end
    rest(1, 20);
    go_idle(6);

    // whole pulses refused in a search and in the hold-off, in both phase orders
    refused_pulse(1, 1);
    refused_pulse(0, 1);
    refused_pulse(1, 0);
    refused_pulse(0, 0);
    rest(1, 20);
    go_idle(6);

    // A shorting request ends a refusal only after its switch has closed, so one of one or two
    // clocks leaves the next drive request refused, and one of three lets it through.
    begin
      int driven_before;

      restart(60);
      hold(1, 0, 0, 10);
      hold(0, 0, 0, 3);
      driven_before = drive_clocks;
      for (int shorting = 1; shorting <= 2; shorting++) begin
        hold(0, 0, 1, shorting);
        hold(1, 0, 0, 8);
        hold(0, 0, 0, 3);
        check(drive_clocks == driven_before,
              $sformatf("drive request after a %0d-clock shorting phase delivered", shorting));
      end
      hold(0, 0, 1, 3);
      hold(1, 0, 0, 8);
      hold(0, 0, 0, 3);
      hold(0, 1, 0, 8);
      hold(0, 0, 1, 6);
      check(drive_clocks == driven_before + 20,
            $sformatf("pulse after a 3-clock shorting phase drove %0d clocks, expected 20",
                      drive_clocks - driven_before));
    end
    go_idle(6);

    // searches at the working codes, each decision integrating for 50 us times 10 uA over
    // the code's current, and out to both ends of the widened range
    hold(0, 0, 1, 4);
    foreach (working_codes[i]) begin
      code = working_codes[i];
      search(working_mismatches[i]);
      clocks(3);
    end

    // a search at code 0 is refused, and the trim and the searched code stay
    begin
      code = 5'd0;
      search_seen = 0;
      trim_start = 1'b1;
      clocks(2);
      trim_start = 1'b0;
      clocks(8);
      check(!search_seen && !trim_done && trim_code == expected_trim(working_mismatches[4]),
            "search at code 0 ran or lost the trim");
      check(!code_ok, "code_ok high at code 0");
      code = 5'd1;
      clocks(1);
      check(code_ok, "searched code lost after a search refused at code 0");
    end

    // With the lock on, a pulse at a code other than the searched one is refused whole, and
    // code_ok shows it before any request. A code written in a pulse's gap does not stop
    // its second phase.
    begin
      int driven_before, checked_before;

      any_code = 1'b0;
      code = 5'd31;
      clocks(1);
      check(!code_ok, "code_ok high at a code other than the searched one");
      driven_before = drive_clocks;
      expected_code = 31;
      whole_pulse(1);
      hold(1, 0, 0, 2);
      hold(0, 0, 0, 4);
      hold(0, 0, 1, 4);
      check(drive_clocks == driven_before, "pulse at an unsearched code delivered");

      code = 5'd1;
      expected_code = 1;
      clocks(1);
      check(code_ok, "code_ok low at the searched code");
      checked_before = width_checks;
      hold(1, 0, 0, 100);
      hold(0, 0, 0, 5);
      code = 5'd31;
      hold(0, 0, 0, 5);
      hold(0, 1, 0, 100);
      hold(0, 0, 1, 10);
      // each phase with the DAC on three clocks before it and one after
      check(drive_clocks == driven_before + 208,
            $sformatf("code-1 pulse drove %0d clocks, expected 208", drive_clocks - driven_before));
      check(width_checks == checked_before + 3,
            $sformatf("%0d of 3 phase widths checked at code 1", width_checks - checked_before));

      // with the lock off the pulse is delivered, and off_code flags it
      any_code = 1'b1;
      expected_code = 31;
      whole_pulse(0);
      check(drive_clocks == driven_before + 208 + 204,
            "pulse at an unsearched code not delivered with the lock off");
    end

    // phase widths at code 2, where both switch edges come two clocks later
    begin
      int checked_before;

      code = 5'd2;
      search(0.0047);
      any_code = 1'b0;
      expected_code = 2;
      checked_before = width_checks;
      hold(0, 0, 1, 4);
      hold(0, 0, 0, 3);
      mixed_gaps();
      hold(0, 0, 1, 6);
      check(width_checks == checked_before + 8,
            $sformatf("%0d of 8 phase widths checked at code 2", width_checks - checked_before));
      any_code = 1'b1;
    end
    go_idle(6);

    // asynchronous reset in a phase
    code = 5'd31;
    expected_code = 31;
    request(1, 0, 0);
    clocks(5);
    rst_n = 1'b0;
    #(PERIOD / 10);
    check(therm == 0 && !sw_cath && !feed_en && trim == 5'b10000 && !trim_done,
          "reset did not clear the outputs");
    request(0, 0, 0);
    clocks(2);
    rst_n = 1'b1;
    clocks(dut.HOLDOFF_CLOCKS);
    go_idle(5);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
