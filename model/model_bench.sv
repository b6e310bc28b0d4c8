// Noisy and noiseless model pair

module model_bench (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic q_noisy,
  output logic q_quiet,
  output real  o1_quiet
);
  gyrerail_corner #(.NOISE(1'b1)) noisy (.clk(clk), .rst(rst), .vin(vin), .q(q_noisy));
  gyrerail_corner #(.NOISE(1'b0)) quiet (.clk(clk), .rst(rst), .vin(vin), .q(q_quiet));
  assign o1_quiet = quiet.model.v1;
endmodule
