// sinc3_reset: reset test of rtl/sinc3.sv in Icarus (iverilog -g2012), four-state.
//
// Power-up: every register of the block starts unknown (X), rst_n is X, din is X or toggles among
// 0, 1 and X, and the clock runs. Then rst_n falls and is held for four clocks while din keeps
// toggling among 0, 1 and X, and rises in the low half of a clock. From then on din is a 0/1
// stream from a fixed seed, and at every clock (at each rising edge, 1 ns after it, and at each
// falling edge) the bench counts the bits of word and valid that are X or Z. After 100 words a
// second reset comes in mid-run (rst_n falls in the high half of a clock, din goes X while it is
// held) and the count goes on for 100 more words. The count also covers the clocks with rst_n held
// low after each fall, from 1 ns after the fall: rst_n clears every register at once.
//
// Prints: unknown_outputs (bits counted X or Z), samples (instants looked at), words (valid
// pulses seen, to show the block ran: 200 expected).
`timescale 1ns / 1ps
module sinc3_reset;
    localparam real HALF = 244.141;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic din = 1'bx;
    wire [15:0] word;
    wire valid;

    sinc3 dut (.clk(clk), .rst_n(rst_n), .din(din), .word(word), .valid(valid));

    always #(HALF) clk = ~clk;

    integer seed = 7;
    integer unknown = 0;
    integer samples = 0;
    integer words = 0;
    bit counting = 1'b0;

    function automatic integer xbits();
        integer c = 0;
        for (int i = 0; i < 16; i++) if (word[i] !== 1'b0 && word[i] !== 1'b1) c++;
        if (valid !== 1'b0 && valid !== 1'b1) c++;
        return c;
    endfunction

    task automatic look();
        integer c;
        c = xbits();
        samples++;
        unknown += c;
        if (c != 0 && unknown == c)
            $display("first unknown output at %0t: word %b valid %b", $time, word, valid);
    endtask

    always @(posedge clk) if (counting) begin
        look();
        if (valid === 1'b1) words++;
        #1 look();
    end
    always @(negedge clk) if (counting) look();

    // din among 0, 1 and X
    function automatic logic wild();
        case ($urandom(seed) % 3)
            0: return 1'b0;
            1: return 1'b1;
            default: return 1'bx;
        endcase
    endfunction

    initial begin
        seed = $urandom(seed);
        // power-up: X on rst_n, din X then toggling wildly
        repeat (5) @(negedge clk);
        repeat (5) begin @(negedge clk); din = wild(); end
        #50 rst_n = 1'b0;
        #1 counting = 1'b1;
        look();
        repeat (4) begin @(negedge clk); din = wild(); end
        #100 rst_n = 1'b1;
        repeat (100 * 32 + 8) begin @(negedge clk); din = $urandom(seed) % 2; end
        // second reset, in mid-run, falling in the high half
        @(posedge clk);
        #(HALF / 2) rst_n = 1'b0;
        din = 1'bx;
        #1 look();
        repeat (4) begin @(negedge clk); din = wild(); end
        #100 rst_n = 1'b1;
        repeat (100 * 32 + 8) begin @(negedge clk); din = $urandom(seed) % 2; end
        @(negedge clk);
        counting = 1'b0;
        $display("samples = %0d", samples);
        $display("words = %0d", words);
        if (samples == 0 || words != 200)
            $display("error: the block did not run as expected (%0d words, 200 expected)", words);
        else
            $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
