// sinc3_tb: self-checking bench of rtl/sinc3.sv (Verilator --binary, fixed seeds).
//
// The reference is independent of the RTL's structure: the bench builds the 94-tap impulse
// response h of ((1 - z^-32) / (1 - z^-1))^3 by convolving three 32-sample boxcars, keeps its own
// record of the samples it drove, and at every word computes the direct sum
//     S = sum_{k=0}^{93} h[k] d[n - 3 - k],   word = S == 32768 ? 32767 : 2 S - 32768,
// with the latency and decimation phase that rtl/sinc3.sv's header states (sample n = 32 q + 31
// loads the word; samples before the filter's release count as 0). Every clock it checks valid,
// and that word holds between updates; at every word it checks the value bit-exactly.
//
// Cases (all stimuli from fixed seeds; din changes on clk's falling edge, as the modulator's dout):
//   power-up  the block runs from its power-up state (Verilator's random initial values, seeded
//             by +verilator+seed) with random din, then rst_n falls and rises
//   dc        for every density k/32, k = 0 .. 32 (both ends): the first-order delta-sigma stream
//             of k/32 from three initial states, a random 32-periodic pattern of k ones, and (k =
//             0, 32) the constants; settled words against the DC word 65536 k/32 - 32768
//             (unsaturated: at k = 32 the block's +32767 is 1 LSB below it, and every 32-periodic
//             stream of k/32 gives the DC word exactly, so dc_gain_error_lsb is 1 from that
//             saturation alone in `signoff sim signoff/gridsense.toml sinc3_tb --corner tt`)
//   dc_sd     first-order delta-sigma streams of DC values off the 1/32 grid (bit-exact only: such
//             a stream has no exact DC word)
//   null      0/1 patterns of period 2, 4, 8, 16 and 32 (tones at multiples of 64 kHz): square
//             waves at every duty and phase and random patterns; settled words against the DC
//             mean of the pattern
//   random    Bernoulli streams of density 0.5, 0.05 and 0.95, and a second-order delta-sigma
//             stream of a 1 kHz sine (bit-exact)
//   reset     rst_n asserted in mid-run in the low and the high half of the clock, as a short
//             pulse between two edges, and at every decimation phase class; outputs must read
//             word = 0, valid = 0 at once and the filter must restart from a zero history
// A settled word is one whose 94 taps all lie in the current case.
//
// Prints, as 'name = number': checks, failures (every failed check, counted, never capped),
// dc_gain_error_lsb, null_residue_lsb, and the counts of settled words behind the last two.
`timescale 1ns / 1ps
module automatic sinc3_tb;
    localparam int NTAP = 94;
    localparam int LAT = 3;             // newest sample in a word: 3 samples before the loading edge
    localparam real HALF = 244.141;     // 2.048 MHz (488.28 ns), rounded to the ps

    logic clk;
    initial clk = 1'b0;
    logic rst_n = 1'b1;
    logic din = 1'b0;
    logic [15:0] word;
    logic valid;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .din(din), .word(word), .valid(valid));

    always #(HALF) clk = ~clk;

    // ---- reference -------------------------------------------------------------------------
    int h [NTAP];
    bit hist [128];                     // sample n at hist[n % 128]; cleared by reset
    int sync_cnt;                       // posedges seen by the synchroniser since release
    int n;                              // index of the last sample taken (-1: none yet)
    logic [15:0] exp_word;
    bit in_reset;

    longint checks = 0;
    longint failures = 0;
    int shown = 0;
    int dc_err = 0, null_err = 0;
    int dc_count = 0, null_count = 0;

    // the current case: its kind and the first sample it drove
    string case_name = "power-up";
    int case_kind = 0;                  // 0 none, 1 dc, 2 null
    int case_start = 0;
    int case_dc = 0;                    // expected DC word (unsaturated) of a dc or null case

    function automatic void build_h();
        int b2 [63];
        int sum = 0;
        foreach (b2[i]) b2[i] = 0;
        foreach (h[i]) h[i] = 0;
        for (int i = 0; i < 32; i++)
            for (int j = 0; j < 32; j++) b2[i + j] += 1;
        for (int i = 0; i < 63; i++)
            for (int j = 0; j < 32; j++) h[i + j] += b2[i];
        foreach (h[i]) sum += h[i];
        if (sum != 32768 || h[0] != 1 || h[46] != h[47]) begin
            $display("reference: impulse response wrong (sum %0d)", sum);
            failures++;
        end
    endfunction

    function automatic void model_reset();
        foreach (hist[i]) hist[i] = 1'b0;
        sync_cnt = 0;
        n = -1;
        exp_word = 16'd0;
        in_reset = 1'b1;
    endfunction

    function automatic int ref_sum(int m);
        int s = 0;
        for (int k = 0; k < NTAP; k++) begin
            int j = m - LAT - k;
            if (j >= 0 && hist[j % 128]) s += h[k];
        end
        return s;
    endfunction

    function automatic logic [15:0] to_word(int s);
        return (s == 32768) ? 16'sh7fff : 16'(2 * s - 32768);
    endfunction

    function automatic void fail(string what);
        failures++;
        if (shown < 20) begin
            shown++;
            $display("FAIL at %0t, case %s, sample %0d: %s", $time, case_name, n, what);
        end
    endfunction

    function automatic void check_reset_outputs(string when);
        checks += 2;
        if (word !== 16'd0) fail($sformatf("%s: word %0d, expected 0 in reset", when, $signed(word)));
        if (valid !== 1'b0) fail($sformatf("%s: valid %b, expected 0 in reset", when, valid));
    endfunction

    // after the falling edge that follows the rising edge that took sample n
    function automatic void check_outputs();
        bit ev;
        ev = (n >= 0) && (n % 32 == 31);
        if (ev) exp_word = to_word(ref_sum(n));
        checks += 2;
        if (valid !== ev) fail($sformatf("valid %b, expected %b", valid, ev));
        if (word !== exp_word)
            fail($sformatf("word %0d, expected %0d%s", $signed(word), $signed(exp_word),
                           ev ? "" : " (held)"));
        if (ev && n - LAT - (NTAP - 1) >= case_start) begin
            int e = int'($signed(word)) - case_dc;
            if (e < 0) e = -e;
            if (case_kind == 1) begin
                dc_count++;
                if (e > dc_err) dc_err = e;
            end else if (case_kind == 2) begin
                null_count++;
                if (e > null_err) null_err = e;
            end
        end
    endfunction

    // one clock: drive d now (just after a falling edge), take the rising edge, check at the
    // falling edge. assert_high: rst_n falls 100 ps after the rising edge.
    task automatic clock_once(bit d, bit assert_high = 1'b0);
        din = d;
        @(posedge clk);
        if (rst_n) begin
            if (sync_cnt < 2) sync_cnt++;
            else begin
                n++;
                hist[n % 128] = d;
                in_reset = 1'b0;
            end
        end
        if (assert_high) begin
            #0.1;
            rst_n = 1'b0;
            #0.1;
            check_reset_outputs("rst_n fell in the high half");
        end
        @(negedge clk);
        if (assert_high) model_reset();
        if (in_reset) check_reset_outputs("in reset or before the first sample");
        else check_outputs();
    endtask

    // ---- stimulus generators ---------------------------------------------------------------
    int unsigned rng = 32'h1234_5678;   // xorshift32, fixed seed
    function automatic int unsigned rnd();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return rng;
    endfunction
    function automatic bit rbit();
        return (rnd() & 32'd1) != 32'd0;
    endfunction

    function automatic void start_case(string name, int kind, int dcw);
        case_name = name;
        case_kind = kind;
        case_dc = dcw;
        case_start = (n >= 0) ? n + 1 : 0;
    endfunction

    // first-order delta-sigma of a / m from state acc (0 <= acc < m)
    task automatic run_sd1(longint a, longint m, longint acc, int clocks);
        for (int i = 0; i < clocks; i++) begin
            bit b;
            acc += a;
            b = (acc >= m);
            if (b) acc -= m;
            clock_once(b);
        end
    endtask

    task automatic run_pattern(bit [31:0] pat, int p, int clocks);
        for (int i = 0; i < clocks; i++) clock_once(pat[i % p]);
    endtask

    task automatic run_bernoulli(int unsigned thresh, int clocks);
        for (int i = 0; i < clocks; i++) clock_once(rnd() < thresh);
    endtask

    // clocks per case: ten words or more, with a length that moves the decimation phase
    function automatic int case_len(int i);
        return 320 + (i * 7) % 32;
    endfunction

    // ---- the run ---------------------------------------------------------------------------
    initial begin
        int idx = 0;
        build_h();
        // power-up: registers hold Verilator's seeded random initial values; run, then reset
        model_reset();
        in_reset = 1'b0;
        n = -1000000;                   // no expectation before the first reset
        case_name = "power-up";
        for (int i = 0; i < 40; i++) begin
            din = rbit();
            @(negedge clk);
        end
        #100 rst_n = 1'b0;
        #0.1 check_reset_outputs("power-up reset");
        model_reset();
        @(negedge clk);
        check_reset_outputs("power-up reset held");
        for (int i = 0; i < 3; i++) clock_once(rbit());
        #50 rst_n = 1'b1;
        // the filter starts at the third rising edge; din before it is ignored
        for (int i = 0; i < 2; i++) clock_once(rbit());

        // dc: every density k/32
        for (int k = 0; k <= 32; k++) begin
            int dcw = 2048 * k - 32768;
            longint starts [3];
            bit [31:0] pat;
            starts[0] = 0;
            starts[1] = 31;
            starts[2] = longint'(rnd()) % 64'd32;
            for (int s = 0; s < 3; s++) begin
                start_case($sformatf("dc sd1 %0d/32 from %0d", k, starts[s]), 1, dcw);
                run_sd1(longint'(k), 32, starts[s], case_len(idx++));
            end
            // a random pattern of k ones in 32, repeated
            foreach (pat[i]) pat[i] = (i < k);
            for (int i = 31; i > 0; i--) begin
                logic [4:0] j = 5'(rnd() % (i + 1));   // i <= 31
                bit t = pat[i];
                pat[i] = pat[j];
                pat[j] = t;
            end
            start_case($sformatf("dc pattern %0d/32", k), 1, dcw);
            run_pattern(pat, 32, case_len(idx++));
            if (k == 0 || k == 32) begin
                start_case($sformatf("dc constant %0d", k / 32), 1, dcw);
                for (int i = 0; i < case_len(idx); i++) clock_once(k == 32);
                idx++;
            end
        end

        // dc_sd: off the 1/32 grid, 32-bit delta-sigma (bit-exact only)
        begin
            longint vals [8];
            vals[0] = 64'h1_0000_0000 / 3;
            vals[1] = 64'h1_0000_0000 / 10;
            vals[2] = 64'h1_0000_0000 * 999 / 1000;
            vals[3] = 64'h1_0000_0000 / 1000;
            for (int i = 4; i < 8; i++) vals[i] = longint'(rnd());
            foreach (vals[i]) begin
                start_case($sformatf("dc_sd %0d/2^32", vals[i]), 0, 0);
                run_sd1(vals[i], 64'h1_0000_0000, longint'(rnd()), 64 * 32 + i);
            end
        end

        // null: patterns of period 2 .. 32
        for (int p = 2; p <= 32; p *= 2) begin
            bit [31:0] pat;
            // square waves: every duty w/p and phase
            for (int w = 1; w < p; w++) begin
                int ph = rnd() % p;
                foreach (pat[i]) pat[i] = 1'b0;
                for (int i = 0; i < w; i++) pat[(i + ph) % p] = 1'b1;
                start_case($sformatf("null period %0d duty %0d/%0d", p, w, p), 2,
                           2048 * (w * 32 / p) - 32768);
                run_pattern(pat, p, case_len(idx++));
            end
            // random patterns of period p
            for (int r = 0; r < 8; r++) begin
                int ones = 0;
                // a constant pattern is DC, not a tone: draw again
                while (ones == 0 || ones == p) begin
                    ones = 0;
                    foreach (pat[i]) pat[i] = 1'b0;
                    for (int i = 0; i < p; i++) begin
                        pat[i] = rbit();
                        ones += int'(pat[i]);
                    end
                end
                start_case($sformatf("null period %0d random %0d", p, r), 2,
                           2048 * (ones * 32 / p) - 32768);
                run_pattern(pat, p, case_len(idx++));
            end
        end

        // random streams (bit-exact)
        start_case("random p=0.5", 0, 0);
        run_bernoulli(32'h8000_0000, 4096 * 32);
        start_case("random p=0.05", 0, 0);
        run_bernoulli(32'd214748365, 1024 * 32);
        start_case("random p=0.95", 0, 0);
        run_bernoulli(32'd4080218931, 1024 * 32);
        begin
            real i1 = 0.0, i2 = 0.0, v = 1.0, u;
            start_case("second-order delta-sigma, 1 kHz sine at -6 dBFS", 0, 0);
            for (int i = 0; i < 2048 * 32; i++) begin
                u = 0.5 * $sin(2.0 * 3.14159265358979 * 1000.0 * i / 2.048e6);
                i1 += 0.5 * (u - v);
                i2 += 0.5 * (i1 - v);
                v = (i2 >= 0.0) ? 1.0 : -1.0;
                clock_once(v > 0.0);
            end
        end

        // reset in mid-run
        for (int r = 0; r < 40; r++) begin
            int lead = 200 + (rnd() % 64);   // any decimation phase
            int held = rnd() % 4;
            start_case($sformatf("reset %0d", r), 0, 0);
            run_bernoulli(32'h8000_0000, lead);
            case (r % 3)
                0: begin                       // assert in the low half, hold, release
                    #(HALF * 0.3) rst_n = 1'b0;
                    #0.1 check_reset_outputs("rst_n fell in the low half");
                    model_reset();
                    for (int i = 0; i < held; i++) clock_once(rbit());
                    #(HALF * 0.5) rst_n = 1'b1;
                end
                1: begin                       // assert in the high half, release a clock later
                    clock_once(rbit(), 1'b1);
                    for (int i = 0; i < held; i++) clock_once(rbit());
                    #(HALF * 0.7) rst_n = 1'b1;
                end
                default: begin                 // a short pulse between two edges
                    #(HALF * 0.2) rst_n = 1'b0;
                    #0.1 check_reset_outputs("short reset pulse");
                    model_reset();
                    #(HALF * 0.1) rst_n = 1'b1;
                end
            endcase
            start_case($sformatf("after reset %0d", r), 0, 0);
            run_bernoulli(rnd(), 10 * 32 + (rnd() % 32));
        end

        if (dc_count == 0) begin
            $display("no settled dc word was compared");
            failures++;
        end
        if (null_count == 0) begin
            $display("no settled null word was compared");
            failures++;
        end
        $display("dc_words = %0d", dc_count);
        $display("null_words = %0d", null_count);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("dc_gain_error_lsb = %0d", dc_err);
        $display("null_residue_lsb = %0d", null_err);
        $finish;
    end
endmodule
