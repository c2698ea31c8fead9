// gridsense_model: real-number model of the second-order, single-bit CIFF loop, one step a clock.
//
// Units: every signal is in reference units, Vref = 0.5 V differential = full scale (FS), so
// u = +1 is +0.5 V differential at the input and v = 1 feeds back +1. The testbench top converts
// the block figures (volts, dB, ns) into these units.
//
// The loop (architecture section 1), clock n:
//   y[n]    = u[n] + w1 x1[n] + w2 x2[n]                     summer (ideal weights 8 and 10)
//   v[n]    = sign(y[n] + vos)                               comparator, offset vos referred to y
//   x1[n+1] = x1[n] + k1 (u[n] + e[n] - v[n])                first integrator, e = input noise
//   x2[n+1] = x2[n] + k2 x1[n]                               second integrator
// with k1 = Cs1/Ci1 = 1/4 and k2 = Cs2/Ci2 = 0.4, which gives STF = 1 and NTF = (1 - z^-1)^2.
//
// Non-idealities (architecture section 5):
// - Finite OTA gain A: the parasitic-insensitive SC integrator conserves the summing node's charge
//   through the transfer. With the OTA's input at -Vo/A and Cs's top plate reset to the virtual
//   ground level in the sampling phase,
//     -Cs Vin - Ci (1 + 1/A) Vo[n] = -(Cs/A + Ci (1 + 1/A)) Vo[n+1]
//   so  Vo[n+1] = p Vo[n] + g Vin[n],  p = (1 + 1/A) / (1 + (1 + k)/A),  g = k / (1 + (1 + k)/A),
//   k = Cs/Ci: a leaky integrator whose pole p sits about k/A below 1 (summing-node parasitics left
//   out). A >= 1e30 gives p = 1 and g = k exactly (no leakage).
// - Settling of the first integrator in the transfer phase (length t_tr): the step s that the
//   finite-gain equation asks for is reached by slewing at sr1 until the remaining error is
//   sr1 tau1, then exponentially with tau1 (the usual slew-then-linear model); the part not
//   reached by the end of the phase is lost. tau1 <= 0 means complete settling. The second
//   integrator settles completely (no bench measures it).
// - Output clipping: each integrator's output is held within +-x_lim, its OTA's output range (where
//   the OTA's incremental gain has fallen to 40 dB in its DC transfer).
// - Input noise: white, e[n] = sigma_n z[n], z[n] standard normal from the seeded generator below,
//   sigma_n^2 = vn^2 OSR (vn the in-band input-referred noise), added where the first integrator
//   samples its input (thermal noise of Cs1 and ota1), not on the feedforward path.
// - Comparator offset: vos, a constant at the comparator's input referred to y.
//
// Noise generator: xorshift64* (Vigna) on a 64-bit state seeded through one splitmix64 step, 53-bit
// uniforms in (0, 1), Box-Muller pairs (the cosine value, then the sine value). The integer stream
// is the same on every simulator; the normal values go through $ln, $sqrt, $cos and $sin.
//
// rst_n low (sampled on the clock) clears x1, x2, y, v and reloads the generator from seed.
module gridsense_model (
  input  logic        clk,
  input  logic        rst_n,
  input  real         u,        // input, reference units
  input  real         k1,       // Cs1/Ci1
  input  real         k2,       // Cs2/Ci2
  input  real         w1,       // summer weight of x1 over that of u
  input  real         w2,       // summer weight of x2 over that of u
  input  real         a1,       // ota1 DC gain, V/V
  input  real         a2,       // ota2 DC gain, V/V
  input  real         x1_lim,   // ota1 output swing limit, reference units
  input  real         x2_lim,   // ota2 output swing limit, reference units
  input  real         sr1,      // first integrator slew rate, reference units a second
  input  real         tau1,     // first integrator linear time constant, s (<= 0: settled)
  input  real         t_tr,     // transfer phase length, s
  input  real         sigma_n,  // input noise a clock, reference units rms
  input  real         vos,      // comparator offset referred to y, reference units
  input  logic [63:0] seed,     // noise generator seed
  output logic        v,        // decision of the last clock (1: +Vref fed back)
  output real         x1,       // first integrator output after the last clock
  output real         x2,       // second integrator output after the last clock
  output real         y         // summer output the last decision was taken on
);

  // ---- seeded normal generator ----
  logic [63:0] state;
  real         z_spare;
  logic        have_spare;

  function automatic logic [63:0] splitmix64(input logic [63:0] s);
    logic [63:0] z;
    z = s + 64'h9E3779B97F4A7C15;
    z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    return z ^ (z >> 31);
  endfunction

  // one xorshift64* step of the state
  function automatic logic [63:0] xorshift(input logic [63:0] s);
    logic [63:0] t;
    t = s ^ (s >> 12);
    t = t ^ (t << 25);
    return t ^ (t >> 27);
  endfunction

  // the uniform in (0, 1) that a state gives: the top 53 bits of its xorshift64* output
  function automatic real uniform(input logic [63:0] s);
    logic [63:0] r;
    r = (s * 64'h2545F4914F6CDD1D) >> 11;
    return (real'(r) + 0.5) / 9007199254740992.0;  // 2^53
  endfunction

  // ---- the finite-gain SC integrator: pole and input gain ----
  function automatic real leak_pole(input real a, input real k);
    return (1.0 + 1.0 / a) / (1.0 + (1.0 + k) / a);
  endfunction
  function automatic real leak_gain(input real a, input real k);
    return k / (1.0 + (1.0 + k) / a);
  endfunction

  // ---- slew then exponential settling over the transfer phase: the part of step s reached ----
  function automatic real settled(input real s);
    real as, lin, ts, e;
    if (tau1 <= 0.0) return s;
    as  = (s < 0.0) ? -s : s;
    lin = sr1 * tau1;                        // error left when slewing ends
    if (as <= lin) begin
      e = as * $exp(-t_tr / tau1);           // linear from the start
    end else begin
      ts = as / sr1 - tau1;                  // slewing time
      if (ts >= t_tr) e = as - sr1 * t_tr;   // slewing through the whole phase
      else            e = lin * $exp(-(t_tr - ts) / tau1);
    end
    return (s < 0.0) ? -(as - e) : (as - e);
  endfunction

  function automatic real clip(input real x, input real lim);
    if (x >  lim) return  lim;
    if (x < -lim) return -lim;
    return x;
  endfunction

  // ---- one clock ----
  always_ff @(posedge clk) begin
    real         yn, zn, u1, u2, rad, fb, t1, t2;
    logic        vn;
    logic [63:0] s1, s2;
    if (!rst_n) begin
      x1         <= 0.0;
      x2         <= 0.0;
      y          <= 0.0;
      v          <= 1'b0;
      state      <= splitmix64(seed);
      have_spare <= 1'b0;
      z_spare    <= 0.0;
    end else begin
      // the summer and the comparator, on the states of this clock
      yn = u + w1 * x1 + w2 * x2;
      vn = (yn + vos > 0.0);
      fb = vn ? 1.0 : -1.0;
      // the input noise of this clock
      if (have_spare) begin
        zn = z_spare;
        have_spare <= 1'b0;
      end else begin
        s1  = xorshift(state);
        s2  = xorshift(s1);
        u1  = uniform(s1);
        u2  = uniform(s2);
        rad = $sqrt(-2.0 * $ln(u1));
        zn  = rad * $cos(6.283185307179586 * u2);
        z_spare    <= rad * $sin(6.283185307179586 * u2);
        have_spare <= 1'b1;
        state      <= s2;
      end
      // the integrators: the finite-gain step, settled over the transfer phase, then clipped
      t1 = leak_pole(a1, k1) * x1 + leak_gain(a1, k1) * (u + sigma_n * zn - fb);
      t2 = leak_pole(a2, k2) * x2 + leak_gain(a2, k2) * x1;
      x1 <= clip(x1 + settled(t1 - x1), x1_lim);
      x2 <= clip(t2, x2_lim);
      y  <= yn;
      v  <= vn;
    end
  end

endmodule
