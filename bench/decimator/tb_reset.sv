// Decimator reset test

`timescale 1ns / 100ps

module tb_decimator_reset;

  localparam int Words = 12;

  logic        clk = 1'b0;
  logic        rst = 1'bx;
  logic        q = 1'bx;
  logic [18:0] data;
  logic        valid;
  logic [19:0] unknown = '0;
  logic [31:0] lfsr = 32'h5eed0001;
  int          samples = 0;
  int          unknown_outputs;

  sinc3_decimate64 dut (
    .clk   (clk),
    .rst   (rst),
    .q     (q),
    .data  (data),
    .valid (valid)
  );

  always #7.8125 clk = ~clk;

  // Mark every output bit that is X or Z at a falling edge after reset
  always @(negedge clk) begin
    if (rst === 1'b0) begin
      for (int i = 0; i < 19; i++)
        if (data[i] !== 1'b0 && data[i] !== 1'b1) unknown[i] = 1'b1;
      if (valid !== 1'b0 && valid !== 1'b1) unknown[19] = 1'b1;
      samples++;
    end
  end

  initial begin
    // Start with rst and q unknown, as at power-up
    $display("starting with unknown state");
    repeat (3) @(posedge clk);

    // Hold reset for four clocks, q still unknown
    $display("resetting");
    rst <= 1'b1;
    repeat (4) @(posedge clk);

    // Release reset with q known, because the modulator's own reset clears q
    rst <= 1'b0;
    q <= 1'b0;

    // Feed pseudo-random bits after reset
    $display("running %0d words", Words);
    repeat (Words * 64) begin
      @(posedge clk);
      lfsr <= {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      q <= lfsr[31];
    end

    unknown_outputs = 0;
    for (int i = 0; i < 20; i++) unknown_outputs += unknown[i];
    $display("reset_samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
