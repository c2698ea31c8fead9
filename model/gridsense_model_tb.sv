// gridsense_model_tb: runs gridsense_model for a DC or sine input and writes its 0/1 stream.
//
// Block figures in the units the benches print them (plusargs, all required):
//   +a1_db=  +a2_db=        ota1 and ota2 DC gain with their in-circuit loads (ota1_dc, ota2_dc)
//   +x1_lim_v=  +x2_lim_v=  ota1 and ota2 output range, V differential (each OTA's DC transfer: where
//                           the incremental gain has fallen to 40 dB)
//   +sr_v_per_us=           first integrator slew rate, V/us differential
//   +tau_ns=                first integrator linear time constant (integ1_step)
//   +t_tr_ns=               transfer phase length (p2 high)
//   +vn_uvrms=              input-referred in-band noise, uVrms (noise bench, .noise estimate)
//   +vos_mv=                comparator input offset, mV at the comparator's input
//   +summer_atten=  +w1=  +w2=   the summer's measured gain (u, x1, x2 together, over the ideal 1)
//                           and its weights of x1 and x2 over u (summer_gain); the offset is referred
//                           to y through the summer's gain from u, summer_atten / (1 + w1 + w2)
// Optional: +k1= (0.25) +k2= (0.4) +osr= (128) +vref_v= (0.5, V differential) +seed= (1)
// Input: +dc=FS, or +amp=FS +bin=K (u = amp sin(2 pi K n / N), coherent over the record);
//   +n=N record clocks (65536), +lead=L clocks before the record (1024), +out=FILE (stream.txt).
// Terms switched off, for studies: +no_leak +no_settle +no_clip +no_noise +no_offset.
// Writes FILE: the N decisions of the record, one 0/1 a line. Prints `name = value` lines: the
// model's own parameters in reference units, the ones density of the record, and the largest |x1|
// and |x2| over the record in reference units and volts differential, and how many clocks clipped.
// A missing or unusable plusarg stops the run with $fatal (exit non-zero).
module gridsense_model_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  real         u = 0.0;
  real         k1, k2, w1, w2, a1, a2, x1_lim, x2_lim, sr1, tau1, t_tr, sigma_n, vos;
  logic [63:0] seed;
  logic        v;
  real         x1, x2;
  /* verilator lint_off UNUSEDSIGNAL */
  real         y;  // the summer output: not used here, kept for waveform studies
  /* verilator lint_on UNUSEDSIGNAL */

  gridsense_model dut (
    .clk(clk), .rst_n(rst_n), .u(u), .k1(k1), .k2(k2), .w1(w1), .w2(w2), .a1(a1), .a2(a2),
    .x1_lim(x1_lim), .x2_lim(x2_lim), .sr1(sr1), .tau1(tau1), .t_tr(t_tr), .sigma_n(sigma_n),
    .vos(vos), .seed(seed), .v(v), .x1(x1), .x2(x2), .y(y)
  );

  function automatic real need(input string name);
    real r;
    if (!$value$plusargs({name, "=%f"}, r)) $fatal(1, "gridsense_model_tb: +%s= is missing", name);
    return r;
  endfunction

  function automatic real maybe(input string name, input real dflt);
    real r;
    if (!$value$plusargs({name, "=%f"}, r)) return dflt;
    return r;
  endfunction

  task automatic tick();
    #1 clk = 1'b1;
    #1 clk = 1'b0;
  endtask

  initial begin
    real    a1_db, a2_db, x1v, x2v, srv, taun, ttrn, vnu, vosm, atten, osr, vref, gain_u;
    real    dc, amp, x1p, x2p, ones, pi2;
    int     bin, n, lead, fd, clip1, clip2;
    longint sd;
    string  out;
    logic   is_sine;

    a1_db = need("a1_db");           a2_db = need("a2_db");
    x1v   = need("x1_lim_v");        x2v   = need("x2_lim_v");
    srv   = need("sr_v_per_us");     taun  = need("tau_ns");
    ttrn  = need("t_tr_ns");         vnu   = need("vn_uvrms");
    vosm  = need("vos_mv");          atten = need("summer_atten");
    w1    = need("w1");              w2    = need("w2");
    k1    = maybe("k1", 0.25);       k2    = maybe("k2", 0.4);
    osr   = maybe("osr", 128.0);     vref  = maybe("vref_v", 0.5);
    if (!$value$plusargs("seed=%d", sd)) sd = 1;
    if (!$value$plusargs("n=%d", n)) n = 65536;
    if (!$value$plusargs("lead=%d", lead)) lead = 1024;
    if (!$value$plusargs("out=%s", out)) out = "stream.txt";
    is_sine = $test$plusargs("amp=");
    if (is_sine) begin
      amp = need("amp");
      if (!$value$plusargs("bin=%d", bin)) $fatal(1, "gridsense_model_tb: +amp= needs +bin=");
      if (bin < 1 || bin >= n / 2) $fatal(1, "gridsense_model_tb: +bin=%0d is outside 1 .. N/2-1", bin);
    end else begin
      if (!$test$plusargs("dc=")) $fatal(1, "gridsense_model_tb: give +dc=FS or +amp=FS +bin=K");
      dc = need("dc");
    end
    if (n < 1 || lead < 0) $fatal(1, "gridsense_model_tb: +n= must be >= 1 and +lead= >= 0");
    if (x1v <= 0.0 || x2v <= 0.0 || srv <= 0.0 || taun < 0.0 || ttrn <= 0.0 || vnu < 0.0 ||
        atten <= 0.0 || w1 <= 0.0 || w2 <= 0.0 || k1 <= 0.0 || k2 <= 0.0 || osr <= 0.0 || vref <= 0.0)
      $fatal(1, "gridsense_model_tb: a limit, rate, time, gain or weight is out of range");

    // the block figures in reference units
    a1      = $pow(10.0, a1_db / 20.0);
    a2      = $pow(10.0, a2_db / 20.0);
    x1_lim  = x1v / vref;
    x2_lim  = x2v / vref;
    sr1     = srv * 1.0e6 / vref;
    tau1    = taun * 1.0e-9;
    t_tr    = ttrn * 1.0e-9;
    sigma_n = vnu * 1.0e-6 * $sqrt(osr) / vref;
    gain_u  = atten / (1.0 + w1 + w2);
    vos     = vosm * 1.0e-3 / (gain_u * vref);
    seed    = sd;
    if ($test$plusargs("no_leak"))   begin a1 = 1.0e30; a2 = 1.0e30; end
    if ($test$plusargs("no_settle")) tau1 = 0.0;
    if ($test$plusargs("no_clip"))   begin x1_lim = 1.0e30; x2_lim = 1.0e30; end
    if ($test$plusargs("no_noise"))  sigma_n = 0.0;
    if ($test$plusargs("no_offset")) vos = 0.0;

    $display("model_a1 = %.6g", a1);
    $display("model_a2 = %.6g", a2);
    $display("model_leak1 = %.6g", 1.0 - (1.0 + 1.0 / a1) / (1.0 + (1.0 + k1) / a1));
    $display("model_leak2 = %.6g", 1.0 - (1.0 + 1.0 / a2) / (1.0 + (1.0 + k2) / a2));
    $display("model_x1_lim = %.6g", x1_lim);
    $display("model_x2_lim = %.6g", x2_lim);
    $display("model_sr1_per_us = %.6g", sr1 * 1.0e-6);
    $display("model_tau1_ns = %.6g", tau1 * 1.0e9);
    $display("model_t_tr_ns = %.6g", t_tr * 1.0e9);
    $display("model_sigma_n = %.6g", sigma_n);
    $display("model_vos_y = %.6g", vos);

    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "gridsense_model_tb: cannot write %s", out);
    pi2 = 6.283185307179586;
    rst_n = 1'b0;
    tick();
    rst_n = 1'b1;
    x1p = 0.0; x2p = 0.0; ones = 0.0; clip1 = 0; clip2 = 0;
    for (int i = 0; i < lead + n; i++) begin
      u = is_sine ? amp * $sin(pi2 * bin * (i % n) / n) : dc;
      tick();
      if (i >= lead) begin
        $fdisplay(fd, "%0d", v);
        if (v) ones += 1.0;
        if ((x1 < 0.0 ? -x1 : x1) > x1p) x1p = (x1 < 0.0 ? -x1 : x1);
        if ((x2 < 0.0 ? -x2 : x2) > x2p) x2p = (x2 < 0.0 ? -x2 : x2);
        if (x1 >= x1_lim || x1 <= -x1_lim) clip1++;
        if (x2 >= x2_lim || x2 <= -x2_lim) clip2++;
      end
    end
    $fclose(fd);
    $display("clocks = %0d", n);
    $display("ones_density = %.6f", ones / n);
    $display("x1_peak = %.6f", x1p);
    $display("x1_peak_v = %.6f", x1p * vref);
    $display("x2_peak = %.6f", x2p);
    $display("x2_peak_v = %.6f", x2p * vref);
    $display("x1_clipped_clocks = %0d", clip1);
    $display("x2_clipped_clocks = %0d", clip2);
    $finish;
  end
endmodule
