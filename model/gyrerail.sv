// Gyrerail real-number model

// Step the equations in order within each clock edge, so the states are assigned in turn. The file keeps
// the name of the design that it models.
/* verilator lint_off BLKSEQ */
/* verilator lint_off DECLFILENAME */

typedef real gyrerail_gm_table_t [0:120];
typedef real gyrerail_gm2_table_t [0:60];
typedef real gyrerail_reset_table_t [0:12];
typedef real gyrerail_sections_t [0:7];
typedef real gyrerail_settle_t [0:4];

// a linear transfer over a table's span: current = slope * input
function automatic gyrerail_gm_table_t gyrerail_gm_line(real slope, real span);
  gyrerail_gm_table_t line;
  for (int k = 0; k <= 120; k++) line[k] = slope * span * (real'(k) / 60.0 - 1.0);
  return line;
endfunction

function automatic gyrerail_gm2_table_t gyrerail_gm2_line(real slope, real span);
  gyrerail_gm2_table_t line;
  for (int k = 0; k <= 60; k++) line[k] = slope * span * (real'(k) / 30.0 - 1.0);
  return line;
endfunction

// The defaults are an ideal loop with no noise, so the model runs with no parameter file.
module gyrerail_model #(
  // clock period, s
  parameter real T_CLK = 15.625e-9,
  // transconductor: current into o1 at inputs spaced evenly from -GM_SPAN to +GM_SPAN, A
  parameter real GM_SPAN = 0.3,
  parameter gyrerail_gm_table_t GM_TABLE = gyrerail_gm_line(-220.0e-6 / 0.6, 0.3),
  // first integrator, per side, F and S
  parameter real C1 = 27.0e-12,
  parameter real G1 = 0.0,
  // second integrator: current into o2 at o1 differences spaced evenly from -GM2_SPAN to +GM2_SPAN, A
  parameter real GM2_SPAN = 0.3,
  parameter gyrerail_gm2_table_t GM2_TABLE = gyrerail_gm2_line(-122.0e-6, 0.3),
  // its output conductance, the o2 node's own capacitance, Rz and C2, per side
  parameter real G2 = 0.0,
  parameter real CO2 = 0.0,
  parameter real RZ = 1.75 * 15.625e-9 / 16.4e-12,
  parameter real C2 = 16.4e-12,
  // DAC: charge of a one after a zero and of a zero after a one, C; relative excess charge of a pulse
  // that repeats the previous one; window opening after the falling clock edge and its width, s
  parameter real Q_ONE = 220.0e-6 * 15.625e-9 / 2.0,
  parameter real Q_ZERO = 220.0e-6 * 15.625e-9 / 2.0,
  parameter real ONE_AFTER_ONE = 0.0,
  parameter real TD = 0.0,
  parameter real WINDOW = 15.625e-9 / 2.0,
  // quantizer chain (latch, decision inverter and flip-flop): the latch clock after the window closes, s;
  // the trip points at o2 for a one after a zero and for a zero after a one, read at q, V; and the time
  // from the falling clock edge until q settles after a change of bit, at rising overdrives past the trip
  // point, s
  parameter real DELTA = 0.0,
  parameter real TRIP_ONE = 0.0,
  parameter real TRIP_ZERO = 0.0,
  parameter gyrerail_settle_t SETTLE_OVERDRIVE = '{10.0e-9, 1.0e-6, 10.0e-6, 100.0e-6, 1.0e-3},
  parameter gyrerail_settle_t SETTLE_ONE = '{default: 0.0},
  parameter gyrerail_settle_t SETTLE_ZERO = '{default: 0.0},
  // reset states of v1, v2 and vc at inputs spaced evenly from -RESET_SPAN to +RESET_SPAN, V
  parameter real RESET_SPAN = 0.3,
  parameter gyrerail_reset_table_t RESET_V1 = '{default: 0.0},
  parameter gyrerail_reset_table_t RESET_V2 = '{default: 0.0},
  parameter gyrerail_reset_table_t RESET_VC = '{default: 0.0},
  // noise: on or off, the seed, the sections' corners, Hz; at the input the white density and each
  // section's density below its corner, V^2/Hz; on the DAC charge the same, relative, 1/Hz
  parameter bit NOISE = 1'b1,
  parameter int NOISE_SEED = 1,
  parameter gyrerail_sections_t NOISE_CORNERS = '{1.0, 10.0, 100.0, 1.0e3, 1.0e4, 1.0e5, 1.0e6, 1.0e7},
  parameter real NOISE_IN_WHITE = 0.0,
  parameter gyrerail_sections_t NOISE_IN_SECTIONS = '{default: 0.0},
  parameter real NOISE_DAC_WHITE = 0.0,
  parameter gyrerail_sections_t NOISE_DAC_SECTIONS = '{default: 0.0}
) (
  input  logic clk,
  input  logic rst,
  input  real  vin,
  output logic q
);
  // time steps
  localparam int STEPS = 64;
  localparam real H = T_CLK / STEPS;
  localparam real HALF = T_CLK / 2.0;
  localparam real EPS = 1.0e-15;

  // The previous window closes T_CLOSE after the rising edge, and the latch decides DELTA later.
  localparam real T_CLOSE = TD + WINDOW - HALF;
  localparam real T_DECIDE = T_CLOSE + DELTA;

  // The o2 node's pole is integrated when Rz CO2 is more than a sixteenth of a step, with inner steps of
  // at most half of it. Below that o2 follows at once.
  localparam bit O2_POLE = RZ * CO2 > H / 16.0;
  localparam int INNER = O2_POLE ? int'($ceil(2.0 * H / (RZ * CO2))) : 1;

  // loop states
  real v1;
  real v2;
  real vc;
  real now;
  real n_in;
  real i_in;
  real dac_gain;
  logic decision;
  real overdrive;
  logic last_bit;
  logic last_valid;
  real last_i;

  // the DAC pulse in flight: absolute times, the time q settles, and the currents before and after it
  real pulse_start;
  real pulse_end;
  real pulse_settle;
  real pulse_old_i;
  real pulse_i;

  // noise generators: 0 at the input, 1 on the DAC charge
  longint unsigned rng_state [0:1];
  real sections [0:1][0:7];
  logic started [0:1];

  // ---- tables
  // Between points a table is read on a straight line. Beyond its span the current holds its end value,
  // as a transconductor saturates.

  function automatic real gm_of(input real v);
    real pos;
    int k;
    pos = (v + GM_SPAN) / (2.0 * GM_SPAN) * 120.0;
    if (pos <= 0.0) return GM_TABLE[0];
    if (pos >= 120.0) return GM_TABLE[120];
    k = int'($floor(pos));
    if (k < 0) k = 0;
    if (k > 119) k = 119;
    return GM_TABLE[k] + (pos - real'(k)) * (GM_TABLE[k + 1] - GM_TABLE[k]);
  endfunction

  function automatic real gm2_of(input real v);
    real pos;
    int k;
    pos = (v + GM2_SPAN) / (2.0 * GM2_SPAN) * 60.0;
    if (pos <= 0.0) return GM2_TABLE[0];
    if (pos >= 60.0) return GM2_TABLE[60];
    k = int'($floor(pos));
    if (k < 0) k = 0;
    if (k > 59) k = 59;
    return GM2_TABLE[k] + (pos - real'(k)) * (GM2_TABLE[k + 1] - GM2_TABLE[k]);
  endfunction

  function automatic real reset_of(input real v, input int which);
    real pos;
    real a;
    real b;
    int k;
    pos = (v + RESET_SPAN) / (2.0 * RESET_SPAN) * 12.0;
    if (pos < 0.0) pos = 0.0;
    if (pos > 12.0) pos = 12.0;
    k = int'($floor(pos));
    if (k < 0) k = 0;
    if (k > 11) k = 11;
    if (which == 1) begin
      a = RESET_V1[k];
      b = RESET_V1[k + 1];
    end else if (which == 2) begin
      a = RESET_V2[k];
      b = RESET_V2[k + 1];
    end else begin
      a = RESET_VC[k];
      b = RESET_VC[k + 1];
    end
    return a + (pos - real'(k)) * (b - a);
  endfunction

  // ---- noise

  // xorshift64* from a splitmix64 seed, then Box-Muller
  function automatic longint unsigned splitmix(input longint unsigned x);
    longint unsigned z;
    z = x + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  function automatic real uniform(input bit stream);
    longint unsigned s;
    s = rng_state[stream];
    s = s ^ (s >> 12);
    s = s ^ (s << 25);
    s = s ^ (s >> 27);
    rng_state[stream] = s;
    // 53 bits, never zero
    return (real'((s * 64'h2545F4914F6CDD1D) >> 11) + 1.0) / 9007199254740993.0;
  endfunction

  function automatic real gauss(input bit stream);
    real u1;
    real u2;
    u1 = uniform(stream);
    u2 = uniform(stream);
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  // One value a clock period. A section of density A below its corner f has variance A f pi/2, and steps
  // as a first-order process with pole exp(-2 pi f T). White noise of density S up to half the clock rate
  // has variance S/(2T).
  function automatic real noise_sample(input bit stream, input real white, input gyrerail_sections_t densities);
    real total;
    real rho;
    real sigma;
    total = $sqrt(white / (2.0 * T_CLK)) * gauss(stream);
    for (int k = 0; k < 8; k++) begin
      rho = $exp(-6.283185307179586 * NOISE_CORNERS[k] * T_CLK);
      sigma = $sqrt(densities[k] * NOISE_CORNERS[k] * 1.5707963267948966);
      if (!started[stream]) sections[stream][k] = sigma * gauss(stream);
      else sections[stream][k] = rho * sections[stream][k] + sigma * $sqrt(1.0 - rho * rho) * gauss(stream);
      total = total + sections[stream][k];
    end
    started[stream] = 1'b1;
    return total;
  endfunction

  // ---- loop

  // decision on v2, as q will hold it
  // The chain's trip point depends on the bit that q holds. Each trip point already counts the decisions
  // that resolve too late for the flip-flop's master, because it is read at q.
  function automatic void latch(input real v);
    real trip;
    trip = last_bit ? TRIP_ZERO : TRIP_ONE;
    decision = v > trip;
    overdrive = decision ? v - trip : trip - v;
  endfunction

  // settling of q after the falling edge when the bit changes, linear in ln(overdrive) between the
  // curve's points and held beyond its ends
  function automatic real settle_time(input logic bit_now, input real over);
    real x;
    real x0;
    real x1;
    real t0;
    real t1;
    if (over <= SETTLE_OVERDRIVE[0]) return bit_now ? SETTLE_ONE[0] : SETTLE_ZERO[0];
    if (over >= SETTLE_OVERDRIVE[4]) return bit_now ? SETTLE_ONE[4] : SETTLE_ZERO[4];
    x = $ln(over);
    for (int k = 0; k < 4; k++) begin
      if (over <= SETTLE_OVERDRIVE[k + 1]) begin
        x0 = $ln(SETTLE_OVERDRIVE[k]);
        x1 = $ln(SETTLE_OVERDRIVE[k + 1]);
        t0 = bit_now ? SETTLE_ONE[k] : SETTLE_ZERO[k];
        t1 = bit_now ? SETTLE_ONE[k + 1] : SETTLE_ZERO[k + 1];
        return t0 + (x - x0) / (x1 - x0) * (t1 - t0);
      end
    end
    return bit_now ? SETTLE_ONE[4] : SETTLE_ZERO[4];
  endfunction

  // Each state is a differential voltage and each current a differential current, with C and G those of
  // one side, so that for the differences
  //   C1 dv1/dt  = igm(vin + n_in) + idac(t) - G1 v1        first integrator, o1
  //   CO2 dv2/dt = i2(v1) - G2 v2 - (v2 - vc)/RZ            second integrator's output node, o2
  //   C2 dvc/dt  = (v2 - vc)/RZ                             C2 behind Rz
  // Without the o2 pole, v2 follows vc and v1 at once and has no slope.
  function automatic void slopes(input real a1, input real a2, input real ac, input real i_dac,
                                 output real d1, output real d2, output real dc);
    real i2;
    i2 = gm2_of(a1);
    d1 = (i_in + i_dac - G1 * a1) / C1;
    if (O2_POLE) begin
      d2 = (i2 - G2 * a2 - (a2 - ac) / RZ) / CO2;
      dc = (a2 - ac) / (RZ * C2);
    end else begin
      d2 = 0.0;
      dc = (i2 - G2 * ac) / ((1.0 + RZ * G2) * C2);
    end
  endfunction

  function automatic void follow_o2();
    if (!O2_POLE) v2 = (vc + RZ * gm2_of(v1)) / (1.0 + RZ * G2);
  endfunction

  // fourth-order Runge-Kutta over dt at a steady DAC current
  function automatic void advance(input real dt, input real i_dac);
    real h;
    real k1 [0:2];
    real k2 [0:2];
    real k3 [0:2];
    real k4 [0:2];
    h = dt / INNER;
    for (int n = 0; n < INNER; n++) begin
      slopes(v1, v2, vc, i_dac, k1[0], k1[1], k1[2]);
      slopes(v1 + h / 2.0 * k1[0], v2 + h / 2.0 * k1[1], vc + h / 2.0 * k1[2], i_dac, k2[0], k2[1], k2[2]);
      slopes(v1 + h / 2.0 * k2[0], v2 + h / 2.0 * k2[1], vc + h / 2.0 * k2[2], i_dac, k3[0], k3[1], k3[2]);
      slopes(v1 + h * k3[0], v2 + h * k3[1], vc + h * k3[2], i_dac, k4[0], k4[1], k4[2]);
      v1 = v1 + h / 6.0 * (k1[0] + 2.0 * k2[0] + 2.0 * k3[0] + k4[0]);
      v2 = v2 + h / 6.0 * (k1[1] + 2.0 * k2[1] + 2.0 * k3[1] + k4[1]);
      vc = vc + h / 6.0 * (k1[2] + 2.0 * k2[2] + 2.0 * k3[2] + k4[2]);
      follow_o2();
    end
  endfunction

  // Half a period from the current edge, in steps of T/64 split at the DAC pulse's edges, at the settling
  // of q inside the window and at the latch's decision when it falls in this half. Inside the window the
  // DAC carries the old bit's current until q settles.
  function automatic void run_half(input logic deciding);
    real t;
    real t_next;
    real t_decide;
    real i_dac;
    logic pending;
    t = now;
    t_decide = now + (T_DECIDE > 0.0 ? T_DECIDE : 0.0);
    pending = deciding;
    while (t < now + HALF - EPS) begin
      if (pending && t >= t_decide - EPS) begin
        latch(v2);
        pending = 1'b0;
      end
      t_next = now + H * ($floor((t - now) / H + 1.0e-6) + 1.0);
      if (t_next > now + HALF) t_next = now + HALF;
      if (pulse_start > t + EPS && pulse_start < t_next) t_next = pulse_start;
      if (pulse_end > t + EPS && pulse_end < t_next) t_next = pulse_end;
      if (pulse_settle > pulse_start && pulse_settle < pulse_end && pulse_settle > t + EPS &&
          pulse_settle < t_next) t_next = pulse_settle;
      if (pending && t_decide > t + EPS && t_decide < t_next) t_next = t_decide;
      i_dac = 0.0;
      if (t >= pulse_start - EPS && t_next <= pulse_end + EPS)
        i_dac = t_next <= pulse_settle + EPS ? pulse_old_i : pulse_i;
      advance(t_next - t, i_dac);
      t = t_next;
    end
    // a latch clock at or after the falling edge comes too late for the flip-flop
    if (pending) begin
      decision = 1'b0;
      overdrive = 0.0;
    end
  endfunction

  // The flip-flop is cleared, so q holds a zero when reset ends.
  function automatic void hold_reset();
    v1 = reset_of(vin, 1);
    v2 = reset_of(vin, 2);
    vc = reset_of(vin, 3);
    last_bit = 1'b0;
    last_i = -Q_ZERO / WINDOW;
    pulse_i = 0.0;
    pulse_old_i = 0.0;
    pulse_start = -1.0;
    pulse_end = -1.0;
    pulse_settle = -1.0;
  endfunction

  initial begin
    v1 = 0.0;
    v2 = 0.0;
    vc = 0.0;
    now = 0.0;
    n_in = 0.0;
    i_in = 0.0;
    decision = 1'b0;
    overdrive = 0.0;
    last_bit = 1'b0;
    last_valid = 1'b0;
    last_i = -Q_ZERO / WINDOW;
    pulse_start = -1.0;
    pulse_end = -1.0;
    pulse_settle = -1.0;
    pulse_old_i = 0.0;
    pulse_i = 0.0;
    q = 1'b0;
    started[0] = 1'b0;
    started[1] = 1'b0;
    rng_state[0] = splitmix(64'(NOISE_SEED) * 2 + 1);
    rng_state[1] = splitmix(64'(NOISE_SEED) * 2 + 2);
  end

  always @(posedge clk or negedge clk) begin
    if (clk) begin
      // rising edge: this period's input noise, then the high half with the latch's decision
      n_in = NOISE ? noise_sample(1'b0, NOISE_IN_WHITE, NOISE_IN_SECTIONS) : 0.0;
      i_in = gm_of(vin + n_in);
      if (rst) begin
        hold_reset();
        latch(v2);
        if (T_DECIDE >= HALF) decision = 1'b0;
      end else begin
        run_half(1'b1);
      end
    end else begin
      // falling edge: the flip-flop passes the decision to q, and the DAC window of that bit opens TD later
      // A change of bit that settles inside the window leaves the old bit's current flowing until then.
      i_in = gm_of(vin + n_in);
      if (rst) begin
        q <= 1'b0;
        last_valid = 1'b0;
        hold_reset();
      end else begin
        q <= decision;
        pulse_start = now + TD;
        pulse_end = now + TD + WINDOW;
        pulse_i = (decision ? Q_ONE : -Q_ZERO) / WINDOW;
        if (last_valid && decision == last_bit) pulse_i = pulse_i * (1.0 + ONE_AFTER_ONE);
        pulse_old_i = decision == last_bit ? pulse_i : last_i;
        pulse_settle = decision == last_bit ? now : now + settle_time(decision, overdrive);
        last_i = pulse_i;
        if (NOISE) begin
          dac_gain = 1.0 + noise_sample(1'b1, NOISE_DAC_WHITE, NOISE_DAC_SECTIONS);
          pulse_i = pulse_i * dac_gain;
          pulse_old_i = pulse_old_i * dac_gain;
        end
        last_bit = decision;
        last_valid = 1'b1;
        run_half(1'b0);
      end
    end
    now = now + HALF;
  end
endmodule

/* verilator lint_on DECLFILENAME */
/* verilator lint_on BLKSEQ */
