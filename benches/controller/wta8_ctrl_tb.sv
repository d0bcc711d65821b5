// Self-checking testbench of wta8_ctrl around the timed model of the core
`timescale 1ns/1ps
module wta8_ctrl_tb;

  localparam real HALF_PERIOD = 500.0;
  localparam real C_EFF       = 400e-15;
  localparam real V_DIF       = 0.55;
  localparam real T_REL       = 5.0;
  localparam real T_INH       = 12.0;
  localparam real T_DEAD      = 8.0;
  localparam real TOP         = 1.0e-6;
  localparam real LOWER       = 0.8e-6;
  localparam real SETTLE      = 0.001;
  localparam real LAST_TIME   = 100000.0;

  real edge_offsets [4] = '{-3.0, -1.0, 1.0, 3.0};

  // pre reaches the core through two kit inverters, and we give it 0.5 ns here as well. With no delay the
  // model would clear win and decided in the same time step as the falling-edge copy samples them.
  localparam real PRE_DELAY = 0.5;

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  real        iin0, iin1, iin2, iin3, iin4, iin5, iin6, iin7;
  logic       pre;
  logic       pre_core;
  logic [7:0] win;
  logic       decided;
  logic [2:0] index;
  logic       valid;
  logic [2:0] result_index;
  logic       result_valid;
  logic       none;
  logic       multi;

  assign #(PRE_DELAY) pre_core = pre;

  wta8_ctrl controller (
    .clk, .rst_n, .decided, .win, .pre, .index, .valid, .result_index, .result_valid, .none, .multi
  );

  wta8_model #(.C_EFF(C_EFF), .V_DIF(V_DIF), .T_REL(T_REL), .T_INH(T_INH), .T_DEAD(T_DEAD)) core (
    .iin0, .iin1, .iin2, .iin3, .iin4, .iin5, .iin6, .iin7, .pre(pre_core), .win, .decided
  );

  always #(HALF_PERIOD) clk = !clk;

  // Failure log
  int    failures  = 0;
  string case_name = "start";

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
  endtask

  // Inputs
  task automatic drive(input int channel, input real amps);
    case (channel)
      0: iin0 = amps;
      1: iin1 = amps;
      2: iin2 = amps;
      3: iin3 = amps;
      4: iin4 = amps;
      5: iin5 = amps;
      6: iin6 = amps;
      7: iin7 = amps;
    endcase
  endtask

  task automatic drive_all(input real amps);
    for (int k = 0; k < 8; k++) drive(k, amps);
  endtask

  // Crossing of a lone channel after the rising clock edge, and the current for a given crossing
  function automatic real crossing_for(input real amps);
    return PRE_DELAY + T_REL + 1.0e9 * C_EFF * V_DIF / amps;
  endfunction

  function automatic real amps_for(input real crossing_ns);
    return 1.0e9 * C_EFF * V_DIF / (crossing_ns - PRE_DELAY - T_REL);
  endfunction

  // Unknown outputs
  // The check is armed one step after the reset's falling edge, so the reset's own clearing can settle.
  // Every entry into an unknown state counts once.
  logic        checking = 1'b0;
  logic        unknown_before = 1'b0;
  wire  [10:0] outputs = {pre, index, valid, result_index, result_valid, none, multi};

  always @(outputs or checking)
    if (checking) begin
      if ($isunknown(outputs) && !unknown_before)
        fail($sformatf("unknown output: pre %b index %b valid %b result_index %b result_valid %b none %b multi %b",
                       pre, index, valid, result_index, result_valid, none, multi));
      unknown_before = $isunknown(outputs);
    end

  // Edges of pre and of the frame results
  realtime last_rise = -1.0;
  realtime last_fall = -1.0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge clk) last_fall = $realtime;

  always @(negedge pre)
    if (checking) begin
      if (!rst_n)
        fail("pre fell in reset");
      else if ($realtime != last_rise)
        fail("pre fell away from a rising clock edge");
    end

  always @(posedge pre)
    if (checking) begin
      #(SETTLE);
      if (valid !== 1'b0) fail("valid still high in precharge");
    end

  // The frame results are compared once settled, so a zero-width glitch is not counted.
  logic [5:0] frame_held;
  wire  [5:0] frame_now = {result_index, result_valid, none, multi};

  always @(negedge clk or rst_n) begin
    #(SETTLE);
    frame_held = frame_now;
  end

  always @(frame_now) begin : frame_watch
    realtime changed;
    changed = $realtime;
    #(SETTLE);
    if (checking && rst_n && changed != last_fall && frame_now !== frame_held)
      fail($sformatf("frame results changed away from a falling clock edge, to %b from %b", frame_now, frame_held));
  end

  // Window monitor
  // Index and valid are checked one step after they change, once both have settled.
  logic       in_window = 1'b0;
  logic [7:0] allowed   = '0;
  logic       valid_seen;

  always @(valid or index) begin
    #(SETTLE);
    if (in_window && valid === 1'b1) begin
      valid_seen = 1'b1;
      if (decided !== 1'b1)
        fail("valid without decided");
      if ($isunknown(index) || !allowed[index])
        fail($sformatf("valid with index %0d, allowed %b", index, allowed));
    end
  end

  // One frame
  // Called with clk low; the inputs are already set.
  typedef enum {WINNER, TIE, NOTHING, NEAR_EDGE} outcome_t;

  task automatic frame(input string name, input outcome_t outcome, input logic [7:0] winners);
    int channel;
    channel    = 0;
    for (int k = 0; k < 8; k++) if (winners[k]) channel = k;
    case_name  = name;
    allowed    = (outcome == NOTHING) ? 8'd0 : winners;
    valid_seen = 1'b0;

    @(posedge clk);
    in_window = 1'b1;
    #1;
    if (pre !== 1'b0) fail("pre still high after the rising clock edge");

    @(negedge clk);
    #(SETTLE);
    in_window = 1'b0;
    if (outcome == WINNER && !valid_seen) fail("no valid in the window");

    #1;
    case (outcome)
      WINNER:
        if (!(result_valid === 1'b1 && result_index === 3'(channel) && none === 1'b0 && multi === 1'b0))
          fail(results($sformatf("result_valid, index %0d", channel)));
      TIE:
        if (!(none === 1'b0 && ((result_valid === 1'b1 && !$isunknown(result_index) && winners[result_index]
                                 && multi === 1'b0) || (result_valid === 1'b0 && multi === 1'b1))))
          fail(results($sformatf("an index among %b, or multi", winners)));
      NOTHING:
        if (!(none === 1'b1 && result_valid === 1'b0 && multi === 1'b0))
          fail(results("none"));
      NEAR_EDGE:
        if (!((result_valid === 1'b1 && result_index === 3'(channel) && none === 1'b0 && multi === 1'b0)
              || (result_valid === 1'b0 && none === 1'b1 && multi === 1'b0)))
          fail(results($sformatf("index %0d or none", channel)));
    endcase
  endtask

  function automatic string results(input string wanted);
    return $sformatf("result_valid %b result_index %0d none %b multi %b, expected %s",
                     result_valid, result_index, none, multi, wanted);
  endfunction

  task automatic expect_reset_state();
    if (pre !== 1'b1)   fail("pre low in reset");
    if (valid !== 1'b0) fail($sformatf("valid %b in reset", valid));
    if (!(none === 1'b1 && result_valid === 1'b0 && multi === 1'b0)) fail(results("none in reset"));
  endtask

  // Reset in mid-window, released with clk high or low
  task automatic mid_window_reset(input string name, input int channel, input real assert_ns, input real release_ns);
    case_name  = name;
    allowed    = 8'(1 << channel);
    valid_seen = 1'b0;
    @(posedge clk);
    in_window = 1'b1;
    #(assert_ns);
    if (assert_ns > crossing_for(TOP) + T_INH && !valid_seen) fail("no valid before the reset");
    rst_n = 1'b0;
    in_window = 1'b0;
    #(SETTLE);
    expect_reset_state();

    #(release_ns - assert_ns - SETTLE);
    rst_n = 1'b1;
    #(SETTLE);
    if (pre !== 1'b1) fail("pre low after release");
    if (!(none === 1'b1 && result_valid === 1'b0 && multi === 1'b0)) fail(results("none"));

    if (release_ns < HALF_PERIOD) begin
      @(negedge clk);
      #1;
      if (pre !== 1'b1) fail("pre low after release, before the next rising edge");
      if (!(none === 1'b1 && result_valid === 1'b0 && multi === 1'b0)) fail(results("none"));
    end
  endtask

  // Sequence
  initial begin
    drive_all(0.0);

    // Power-on reset, then an all-zero first window and a normal one
    case_name = "reset_power_on";
    #5;
    rst_n = 1'b0;
    #(SETTLE);
    checking = 1'b1;
    expect_reset_state();
    @(posedge clk);
    #1;
    expect_reset_state();
    @(negedge clk);
    #200;
    rst_n = 1'b1;
    frame("reset_first_window", NOTHING, 8'd0);

    drive_all(LOWER);
    drive(5, TOP);
    frame("reset_second_window", WINNER, 8'b0010_0000);

    // Reset after the decision, released with clk high, and before it, released with clk low
    drive_all(LOWER);
    drive(2, TOP);
    mid_window_reset("reset_mid_window", 2, 300.0, 400.0);
    drive_all(LOWER);
    drive(7, TOP);
    frame("reset_mid_window_next", WINNER, 8'b1000_0000);

    drive_all(LOWER);
    drive(1, TOP);
    mid_window_reset("reset_before_decision", 1, 100.0, 700.0);
    drive_all(LOWER);
    drive(4, TOP);
    frame("reset_before_decision_next", WINNER, 8'b0001_0000);

    // Every channel in turn
    for (int k = 0; k < 8; k++) begin
      drive_all(LOWER);
      drive(k, TOP);
      frame($sformatf("winner_%0d", k), WINNER, 8'(1 << k));
    end

    // Ties
    drive_all(LOWER);
    drive(2, TOP);
    drive(5, TOP);
    frame("tie_two", TIE, 8'b0010_0100);

    drive_all(LOWER);
    drive(1, TOP);
    drive(6, 0.98 * TOP);
    frame("tie_within_dead_time", TIE, 8'b0100_0010);

    drive_all(TOP);
    frame("tie_all", TIE, 8'hff);

    // Nothing to decide
    drive_all(0.0);
    frame("all_zero", NOTHING, 8'd0);

    // Crossing, then decided, a few ns either side of the falling clock edge
    foreach (edge_offsets[n]) begin
      real offset;
      offset = edge_offsets[n];
      drive_all(0.8 * amps_for(HALF_PERIOD + offset));
      drive(3, amps_for(HALF_PERIOD + offset));
      frame($sformatf("crossing_%0.0f_ns", offset), NEAR_EDGE, 8'b0000_1000);
      drive_all(0.8 * amps_for(HALF_PERIOD + offset - T_INH));
      drive(6, amps_for(HALF_PERIOD + offset - T_INH));
      frame($sformatf("decided_%0.0f_ns", offset), NEAR_EDGE, 8'b0100_0000);
    end

    // Summary
    case_name = "end";
    $display("failures = %0d", failures);
    $display("controller bench done");
    $fflush();
    $finish(0);
  end

  initial begin
    #(LAST_TIME);
    $fatal(1, "controller bench ran past %0.0f ns in case %s", LAST_TIME, case_name);
  end

endmodule
