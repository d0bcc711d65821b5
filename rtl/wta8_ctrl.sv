// Frame controller for the wta8 core.
// We precharge the core while clk is low, so the rising clock edge opens the integrate window. The core's
// decided strobe registers the eight raw win bits, and index and valid are decoded from that copy, so a win
// bit that arrives after the strobe can never mix into the index. At the falling clock edge a second copy of
// the raw bits, which precharge never clears, gives the frame results for the whole next cycle.
module wta8_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       decided,
  input  logic [7:0] win,
  output logic       pre,
  output logic [2:0] index,
  output logic       valid,
  output logic [2:0] result_index,
  output logic       result_valid,
  output logic       none,
  output logic       multi
);

  logic       run;
  logic [7:0] won;
  logic [7:0] frame_win;
  logic       frame_decided;

  // Precharge
  // run stays low from reset until the first rising clock edge, so a precharge is never cut short.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= 1'b1;

  assign pre = !(clk && run);

  // Decision
  // rst_n clears the copy too, because a reset at power-up can hold pre high from the start and never give
  // it a rising edge. Yosys's slang frontend rejects two asynchronous clears on one register, so the flow
  // reads this file with read_verilog, which merges them into one reset pin.
  always_ff @(posedge decided or posedge pre or negedge rst_n)
    if (!rst_n)   won <= '0;
    else if (pre) won <= '0;
    else          won <= win;

  assign valid = one_hot(won);
  assign index = encode(won);

  // Frame results
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      frame_win     <= '0;
      frame_decided <= 1'b0;
    end else begin
      frame_win     <= win;
      frame_decided <= decided;
    end

  assign result_valid = frame_decided && one_hot(frame_win);
  assign result_index = result_valid ? encode(frame_win) : 3'd0;
  assign none         = !frame_decided;
  assign multi        = frame_decided && !one_hot(frame_win) && (frame_win != '0);

  function automatic logic one_hot(input logic [7:0] bits);
    logic [7:0] lower;
    lower = bits - 8'd1;
    one_hot = (bits != 8'd0) && ((bits & lower) == 8'd0);
  endfunction

  function automatic logic [2:0] encode(input logic [7:0] bits);
    logic [2:0] position;
    position[2] = |bits[7:4];
    position[1] = |{bits[7:6], bits[3:2]};
    position[0] = |{bits[7], bits[5], bits[3], bits[1]};
    encode = one_hot(bits) ? position : 3'd0;
  endfunction

endmodule
