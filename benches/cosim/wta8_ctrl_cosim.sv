// d_cosim wrapper: one input vector and one output vector, most significant bit first in the deck
module wta8_ctrl_cosim (
  input  logic [10:0] in,
  output logic [10:0] out
);

  wta8_ctrl ctrl (
    .clk          (in[10]),
    .rst_n        (in[9]),
    .decided      (in[8]),
    .win          (in[7:0]),
    .pre          (out[10]),
    .index        (out[9:7]),
    .valid        (out[6]),
    .result_index (out[5:3]),
    .result_valid (out[2]),
    .none         (out[1]),
    .multi        (out[0])
  );

endmodule
