// sinc3: third-order cascaded integrator-comb decimator, decimate by 32, for the single-bit
// stream of the gridsense modulator (architecture section 3, "Logic").
//
// Ports
//   clk    the modulator's clock, 2.048 MHz; din is sampled on its rising edge, where the
//          modulator's dout is steady (architecture section 2)
//   rst_n  active-low reset. Asserted, it clears every register at once (asynchronous, with
//          or without a running clock). Its release passes a two-stage synchroniser inside the
//          block, so rst_n may come from any source (a power-on reset, a pin).
//   din    the modulator's decision, 1 = +full scale, 0 = -full scale
//   word   signed two's-complement result, 64 kS/s, held between updates
//   valid  high for one clk in 32, in the clock after each new word
//
// Arithmetic
//   H(z) = ((1 - z^-32) / (1 - z^-1))^3: three integrators at the clock rate, then three combs
//   (differential delay 1 at the decimated rate) at one clock in 32. The integrators, the combs'
//   delays and word are 16 bits wide, and the arithmetic wraps around: the true sum S of the 0/1
//   stream weighted by the 94-tap impulse response lies in 0 .. 32^3 = 32768, which 16 unsigned
//   bits hold, so the wrapped result is exact. word = 2 S - 32768, with S = 32768 (all ones)
//   saturated to +32767; word's lowest bit is therefore 0 except at +32767.
//
// Timing and latency
//   Reset clears the synchroniser, the integrators, the combs' delays, the phase counter, word
//   (to 0) and valid (to 0). After rst_n rises, the synchroniser releases the filter at the
//   second rising edge; the filter takes its first sample, sample 0, at the third rising edge.
//   Samples taken before it count as 0. At the rising edge that takes sample n = 32 q + 31
//   (q = 0, 1, ...) the block loads
//       word = sat(2 S - 32768),  S = sum_{k=0}^{93} h[k] din[n - 3 - k],
//   h the impulse response of H(z), and valid is high in the clock that follows that edge.
//   The newest sample in a word is 3 clocks older than the edge that loads it: one for each
//   integrator register after the first. The filter's group delay adds 46.5 samples.
module sinc3 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    output logic [15:0] word,
    output logic        valid
);
    // reset synchroniser: asynchronous assertion, release on clk
    logic rst_s1, rst_s2;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_s1 <= 1'b0;
            rst_s2 <= 1'b0;
        end else begin
            rst_s1 <= 1'b1;
            rst_s2 <= rst_s1;
        end
    end

    logic [15:0] int1, int2, int3;     // integrators, clock rate
    logic [15:0] dly1, dly2, dly3;     // comb delays, decimated rate
    logic [4:0]  phase;                // 0 .. 31; a word is loaded at 31
    logic [15:0] comb1, comb2, comb3;  // the combs, combinational, used at phase 31

    assign comb1 = int3  - dly1;
    assign comb2 = comb1 - dly2;
    assign comb3 = comb2 - dly3;

    always_ff @(posedge clk or negedge rst_s2) begin
        if (!rst_s2) begin
            int1  <= '0;
            int2  <= '0;
            int3  <= '0;
            dly1  <= '0;
            dly2  <= '0;
            dly3  <= '0;
            phase <= '0;
            word  <= '0;
            valid <= 1'b0;
        end else begin
            int1  <= int1 + {15'd0, din};
            int2  <= int2 + int1;
            int3  <= int3 + int2;
            phase <= phase + 5'd1;
            valid <= 1'b0;
            if (phase == 5'd31) begin
                dly1  <= int3;
                dly2  <= comb1;
                dly3  <= comb2;
                // S = comb3 lies in 0 .. 32768; S[15] is set only at 32768
                word  <= comb3[15] ? 16'h7fff : {~comb3[14], comb3[13:0], 1'b0};
                valid <= 1'b1;
            end
        end
    end
endmodule
