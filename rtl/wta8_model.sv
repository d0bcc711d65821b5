// Timed real-number model of wta8_core.
// When pre falls, every channel's fg ramps down from its precharge level, carried by its input current and
// the trickle I_t into every input, so channel k crosses its trip point at t_k = t_rel + C_eff V_dif /
// (I_k + I_t). A channel with no input thus crosses too, late. The first crossing raises its win bit and,
// t_inh later, decided. A channel that crosses within t_dead of the first wins too, and one that would cross
// after pre rises again never wins. The parameters are measured on the extracted core at each corner.
`timescale 1ns/1ps
module wta8_model #(
  parameter real C_EFF     = 400e-15,  // F
  parameter real I_TRICKLE = 0.0,      // A, the trickle into every input
  parameter real V_DIF     = 0.55,     // V
  parameter real T_REL     = 5.0,      // ns, clock edge to the start of the ramp
  parameter real T_INH     = 12.0,     // ns, fg crossing to decided
  parameter real T_DEAD    = 8.0       // ns, first crossing to the last steering switch opening
) (
  input  real        iin0,
  input  real        iin1,
  input  real        iin2,
  input  real        iin3,
  input  real        iin4,
  input  real        iin5,
  input  real        iin6,
  input  real        iin7,
  input  logic       pre,
  output logic [7:0] win,
  output logic       decided
);

  localparam real NEVER = 1.0e12;

  real crossing [8];
  real first;

  initial begin
    win     = '0;
    decided = 1'b0;
  end

  // Crossing times
  // Inputs are sampled as the window opens. They must hold still until valid anyway.
  function automatic real ramp_ns(input real amps);
    real total;
    total = amps + I_TRICKLE;
    return (total > 0.0) ? T_REL + 1.0e9 * C_EFF * V_DIF / total : NEVER;
  endfunction

  always @(negedge pre) begin
    crossing[0] = ramp_ns(iin0);
    crossing[1] = ramp_ns(iin1);
    crossing[2] = ramp_ns(iin2);
    crossing[3] = ramp_ns(iin3);
    crossing[4] = ramp_ns(iin4);
    crossing[5] = ramp_ns(iin5);
    crossing[6] = ramp_ns(iin6);
    crossing[7] = ramp_ns(iin7);
    first = NEVER;
    for (int k = 0; k < 8; k++)
      if (crossing[k] < first) first = crossing[k];
  end

  // Winners
  for (genvar k = 0; k < 8; k++) begin : channel
    always @(negedge pre) begin : ramp
      #0;
      if (crossing[k] <= first + T_DEAD && crossing[k] < NEVER) begin
        #(crossing[k]) win[k] = 1'b1;
      end
    end

    always @(posedge pre) begin
      disable ramp;
      win[k] = 1'b0;
    end
  end

  // Strobe
  always @(negedge pre) begin : strobe
    #0;
    if (first < NEVER) #(first + T_INH) decided = 1'b1;
  end

  always @(posedge pre) begin
    disable strobe;
    decided = 1'b0;
  end

endmodule
