// The model's crossings with the trickle, one window: channel 3 carries LONE and the others nothing, so
// with a trickle they cross too, at t_rel + C_eff V_dif / I_t, unless the window ends first. C_eff 400 fF,
// V_dif 0.5 V, t_rel 5 ns, t_inh 10 ns and t_dead 8 ns; times from pre falling. After the window it waits
// 10 us more and counts any win bit or decided raised while pre is high.
`timescale 1ns/1ps
module trickle_tb;

  parameter real I_TRICKLE = 0.0;     // A
  parameter real LONE      = 0.0;     // A, channel 3's input
  parameter real WINDOW    = 1000.0;  // ns, pre low

  real none = 0.0;
  real lone = LONE;
  logic pre = 1'b1;
  logic [7:0] win;
  logic decided;
  realtime fell;
  realtime decided_ns = -1.0;

  wta8_model #(
    .C_EFF(400e-15), .I_TRICKLE(I_TRICKLE), .V_DIF(0.5), .T_REL(5.0), .T_INH(10.0), .T_DEAD(8.0)
  ) core (
    .iin0(none), .iin1(none), .iin2(none), .iin3(lone), .iin4(none), .iin5(none), .iin6(none), .iin7(none),
    .pre(pre), .win(win), .decided(decided)
  );

  int late = 0;

  always @(posedge decided) decided_ns = $realtime - fell;

  // a win bit or decided raised once pre is high again
  always @(win or decided)
    if (pre && (win != 8'd0 || decided)) late++;

  initial begin
    #10;
    pre = 1'b0;
    fell = $realtime;
    #(WINDOW - 0.01);
    $display("wins = %0d", win);
    $display("decided_ns = %0.3f", decided_ns);
    pre = 1'b1;
    #1;
    $display("cleared = %0d", win == 8'd0 && decided == 1'b0);
    // past every crossing of the tests
    #10000;
    $display("late = %0d", late);
    $finish;
  end

endmodule
