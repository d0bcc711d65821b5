// Model's decision times on the decision case and the pattern, clock edge to valid
`timescale 1ns/1ps
module wta8_model_tb;

  parameter real C_EFF     = 400e-15;
  parameter real I_TRICKLE = 0.0;
  parameter real V_DIF     = 0.55;
  parameter real T_REL     = 5.0;
  parameter real T_INH     = 12.0;
  parameter real T_DEAD    = 8.0;

  real iin [8];
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [7:0] win;
  logic decided;
  logic pre;
  logic [2:0] index;
  logic valid;
  logic [2:0] result_index;
  logic result_valid;
  logic none;
  logic multi;

  wta8_model #(
    .C_EFF(C_EFF), .I_TRICKLE(I_TRICKLE), .V_DIF(V_DIF), .T_REL(T_REL), .T_INH(T_INH), .T_DEAD(T_DEAD)
  ) core (
    .iin0(iin[0]), .iin1(iin[1]), .iin2(iin[2]), .iin3(iin[3]),
    .iin4(iin[4]), .iin5(iin[5]), .iin6(iin[6]), .iin7(iin[7]),
    .pre(pre), .win(win), .decided(decided)
  );

  wta8_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .decided(decided), .win(win), .pre(pre), .index(index), .valid(valid),
    .result_index(result_index), .result_valid(result_valid), .none(none), .multi(multi)
  );

  always #500 clk = !clk;

  // One window: time from the rising edge to valid
  task automatic window(input string name);
    realtime opened;
    @(posedge clk);
    opened = $realtime;
    fork
      begin
        @(posedge valid);
        $display("%s_ns = %0.3f", name, $realtime - opened);
        $display("%s_index = %0d", name, index);
      end
      begin
        @(negedge clk);
        $display("%s: no valid in the window", name);
      end
    join_any
    disable fork;
  endtask

  // Inputs change at the falling edge before each window
  initial begin
    foreach (iin[k]) iin[k] = 0.0;
    #100 rst_n = 1'b1;
    iin = '{0.0, 0.80e-6, 0.0, 0.0, 1.00e-6, 0.0, 0.0, 0.0};
    window("decision");
    @(negedge clk);
    iin = '{0.0, 1.05e-6, 1.00e-6, 1.32e-6, 1.20e-6, 1.45e-6, 0.0, 0.0};
    window("pattern");
    $finish;
  end

endmodule
