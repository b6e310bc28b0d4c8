// Sinc3 decimate-by-64 filter

module sinc3_decimate64 (
  input  logic        clk,
  input  logic        rst,
  input  logic        q,
  output logic [18:0] data,
  output logic        valid
);

  logic        sample;
  logic [5:0]  phase;
  logic [2:0]  comb_enable;
  logic [18:0] integrator1, integrator2, integrator3;
  logic [18:0] comb1, comb2;
  logic [18:0] delay1, delay2, delay3;

  always_ff @(posedge clk) begin
    if (rst) begin
      sample      <= 1'b0;
      phase       <= '0;
      comb_enable <= '0;
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
      comb1       <= '0;
      comb2       <= '0;
      delay1      <= '0;
      delay2      <= '0;
      delay3      <= '0;
      data        <= '0;
      valid       <= 1'b0;
    end else begin
      // Retime q on the rising edge, because the modulator changes it after the falling edge.
      sample <= q;

      // Integrate at the modulator clock, wrapping modulo 2^19
      integrator1 <= integrator1 + {18'd0, sample};
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;

      // Count the decimation phase
      phase       <= phase + 6'd1;
      comb_enable <= {comb_enable[1:0], phase == 6'd63};

      // Each comb runs one clock after the one before it, so that no path holds more than one subtraction.
      if (comb_enable[0]) begin
        comb1  <= integrator3 - delay1;
        delay1 <= integrator3;
      end
      if (comb_enable[1]) begin
        comb2  <= comb1 - delay2;
        delay2 <= comb1;
      end
      if (comb_enable[2]) begin
        data   <= comb2 - delay3;
        delay3 <= comb2;
      end
      valid <= comb_enable[2];
    end
  end

endmodule
