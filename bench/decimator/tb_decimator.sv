// Decimator self-checking testbench

module tb_decimator;

  timeunit 1ns;
  timeprecision 100fs;

  localparam real HalfPeriod = 7.8125;
  localparam int Taps = 190;
  localparam int Decimation = 64;
  localparam int FullScale = 262144;

  // The word that valid marks at a rising edge ends with the bit taken seven edges before it,
  // one for the input register, three for the integrators and three for the staggered combs.
  localparam int Latency = 7;

  // Input sources
  typedef enum logic [1:0] {FromModel, ForceOnes, ForceZeros, ForceRandom} source_t;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  real         vin = 0.0;
  logic        model_q;
  logic        q = 1'b0;
  logic [18:0] data;
  logic        valid;
  source_t     source = FromModel;
  logic [31:0] lfsr = 32'h1d872b41;

  int          weight [Taps];
  int          history [Taps + Latency];
  int          words_checked = 0;
  int          failures = 0;
  int          full_scale_words = 0;
  int          zero_words = 0;
  int          since_valid = 0;
  longint      clocks = 0;
  bit          started = 1'b0;

  gyrerail_model modulator (
    .clk (clk),
    .rst (rst),
    .vin (vin),
    .q   (model_q)
  );

  sinc3_decimate64 dut (
    .clk   (clk),
    .rst   (rst),
    .q     (q),
    .data  (data),
    .valid (valid)
  );

  always #(HalfPeriod) clk = ~clk;

  // Drive q after the falling edge, as the modulator does
  always @(negedge clk) begin
    lfsr <= {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
    case (source)
      FromModel:  q <= model_q;
      ForceOnes:  q <= 1'b1;
      ForceZeros: q <= 1'b0;
      default:    q <= lfsr[31];
    endcase
  end

  // Compute the weights of three cascaded moving sums of 64
  initial begin
    int box [Decimation];
    int pair [2 * Decimation - 1];
    int total;

    foreach (box[i]) box[i] = 1;
    foreach (pair[i]) pair[i] = 0;
    foreach (weight[i]) weight[i] = 0;
    for (int i = 0; i < Decimation; i++)
      for (int j = 0; j < Decimation; j++)
        pair[i + j] += box[i] * box[j];
    for (int i = 0; i < 2 * Decimation - 1; i++)
      for (int j = 0; j < Decimation; j++)
        weight[i + j] += pair[i] * box[j];

    total = 0;
    foreach (weight[i]) total += weight[i];
    if (total != FullScale) begin
      $display("error: the reference weights sum to %0d, not %0d", total, FullScale);
      $fatal(1);
    end
  end

  // Check every word against the reference
  always @(posedge clk) begin
    int expected;

    if (rst) begin
      foreach (history[i]) history[i] = 0;
      since_valid = 0;
      started = 1'b0;
    end else begin
      for (int i = Taps + Latency - 1; i > 0; i--) history[i] = history[i - 1];
      history[0] = int'(q);
      since_valid++;

      if (valid) begin
        expected = 0;
        for (int j = 0; j < Taps; j++) expected += weight[j] * history[Latency + j];

        if (int'(data) != expected) begin
          failures++;
          if (failures <= 10)
            $display("mismatch at clock %0d: data %0d, reference %0d", clocks, data, expected);
        end
        if (started && since_valid != Decimation) begin
          failures++;
          $display("valid at clock %0d came %0d clocks after the last one", clocks, since_valid);
        end
        if (expected == FullScale && int'(data) == FullScale) full_scale_words++;
        if (expected == 0 && data == 0 && source == ForceZeros) zero_words++;

        words_checked++;
        since_valid = 0;
        started = 1'b1;
      end else if (started && since_valid > Decimation) begin
        failures++;
        $display("no valid at clock %0d, %0d clocks after the last one", clocks, since_valid);
        since_valid = 0;
      end
    end
    clocks++;
  end

  task automatic run_clocks(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic reset_for(int count);
    @(posedge clk);
    rst <= 1'b1;
    run_clocks(count);
    rst <= 1'b0;
  endtask

  task automatic hold_dc(real level, int words);
    $display("model at %0.3f V for %0d words", level, words);
    source = FromModel;
    vin = level;
    run_clocks(words * Decimation);
  endtask

  task automatic force_bits(source_t kind, int count);
    $display("%s for %0d clocks", kind.name(), count);
    source = kind;
    run_clocks(count);
  endtask

  // Stimulus
  initial begin
    real amplitude;
    int  tone_clocks;

    $display("resetting");
    reset_for(16);

    hold_dc(0.0, 40);
    hold_dc(0.15, 40);
    hold_dc(-0.15, 40);
    hold_dc(0.28, 40);
    hold_dc(-0.28, 40);
    hold_dc(0.05, 40);

    // Tone at -6 dBFS and 31.25 kHz, eight periods
    amplitude = 0.15;
    tone_clocks = 8 * 2048;
    $display("model with a %0.3f V tone for %0d clocks", amplitude, tone_clocks);
    source = FromModel;
    for (int n = 0; n < tone_clocks; n++) begin
      vin = amplitude * $sin(2.0 * 3.14159265358979 * n / 2048.0);
      @(posedge clk);
    end
    vin = 0.0;

    // Overload in place of the model's bits
    force_bits(ForceOnes, 20 * Decimation);
    force_bits(ForceZeros, 20 * Decimation);
    force_bits(ForceOnes, 5000);
    force_bits(ForceZeros, 3333);
    force_bits(FromModel, 10 * Decimation);
    force_bits(ForceRandom, 50 * Decimation);
    force_bits(ForceOnes, 777);
    force_bits(ForceRandom, 20 * Decimation);

    // Reset in mid-run, then start again from the model
    $display("resetting in mid-run");
    reset_for(5);
    hold_dc(-0.1, 20);
    force_bits(ForceOnes, 20 * Decimation);

    if (full_scale_words == 0) begin
      failures++;
      $display("no word read full scale during the overload");
    end
    if (zero_words == 0) begin
      failures++;
      $display("no word read zero during the overload");
    end

    $display("clocks = %0d", clocks);
    $display("full_scale_words = %0d", full_scale_words);
    $display("zero_words = %0d", zero_words);
    $display("words_checked = %0d", words_checked);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
