`timescale 1ps/1ps
// mash111: MASH 1-1-1 delta-sigma modulator of the fractional divider ratio.
//
// Clock: the divider output (div clock, the retimed fb). One update per division cycle.
// Mean ratio  N_mean = n_int + (frac + dither) / 2^W;  instantaneous ratio N = 16 + p.
//
// Three W-bit accumulators in a chain, all updated on the same div edge (index k):
//   A1[k] = A1[k-1] + frac[k] + dith[k]   mod 2^W, carry c1[k]
//   A2[k] = A2[k-1] + A1[k]               mod 2^W, carry c2[k]
//   A3[k] = A3[k-1] + A2[k]               mod 2^W, carry c3[k]
//   y[k]  = c1[k] + (c2[k] - c2[k-1]) + (c3[k] - 2 c3[k-1] + c3[k-2])          (-3..+4)
// which is  y = x - (1 - z^-1)^3 A3 / 2^W  with x = (frac + dith) / 2^W: the error-cancelling
// combination leaves only the third stage's error, shaped by (1 - z^-1)^3.
// Dither: a fixed-seed 23-bit Fibonacci LFSR (x^23 + x^18 + 1, maximal length) adds its bit 0
// to the first accumulator's LSB each cycle while dither_en is high.
//
// Pipeline (two register stages, both on the div edge):
//   stage A, edge k:   A1..A3, carry history, ya = y[k], dith_a = dith[k], q3 = A3[k]
//   stage B, edge k+1: y = y[k], p = n_int[k] + y[k] - 16, dith = dith[k]
// so after div edge m the outputs y, p, dith carry index m-1 while q3 carries index m: q3 leads
// p by one cycle, which lets `residue` register its CDAC code on the same edge as p (both then
// belong to index m-1). p comes straight from a flop: it changes one clock-to-q after the div
// edge, ahead of the divider cells, which sample it later in their cycle.
//
// enable = 0 (integer mode) or rst = 1: both stages clear synchronously, the LFSR returns to
// its seed, y = 0 and p = n_int - 16; the next enabled edge is index 0 of a fresh sequence.
// p is clamped to 0..15; p_sat flags a clamped cycle (the ratio then differs from n_int + y,
// and the residue no longer describes the divider: a programming error, n_int outside 19..27).
module mash111 #(
    parameter int          W         = 24,            // accumulator width (frac resolution)
    parameter logic [22:0] LFSR_SEED = 23'h5A_C3E1    // any non-zero value
) (
    input  logic               clk,        // div clock
    input  logic               rst,        // synchronous, active high
    input  logic               enable,     // 0 = integer mode
    input  logic               dither_en,  // 1 = LSB dither in the first accumulator
    input  logic [4:0]         n_int,      // integer part of the ratio
    input  logic [W-1:0]       frac,       // fractional part, unsigned, / 2^W
    output logic signed [3:0]  y,          // modulator output, -3..+4 (index m-1)
    output logic [3:0]         p,          // divider code, N = 16 + p (index m-1)
    output logic               p_sat,      // p was clamped this cycle (index m-1)
    output logic               dith,       // dither bit that entered y (index m-1)
    output logic [W-1:0]       q3          // third accumulator A3 (index m): the residue's input
);

    // ---- stage A state ------------------------------------------------------------------------
    logic [W-1:0]       a1, a2;            // first and second accumulators
    logic               c2_1;              // c2[k-1]
    logic               c3_1, c3_2;        // c3[k-1], c3[k-2]
    logic signed [3:0]  ya;                // y[k]
    logic               dith_a;            // dith[k]
    logic [4:0]         n_a;               // n_int sampled with frac
    logic [22:0]        lfsr;

    // ---- next-state logic of stage A ----------------------------------------------------------
    logic               dbit;
    logic [W:0]         t1, t2, t3;        // sums with carry out
    logic signed [3:0]  y_next;

    assign dbit   = dither_en & lfsr[0];
    assign t1     = {1'b0, a1} + {1'b0, frac} + {{W{1'b0}}, dbit};
    assign t2     = {1'b0, a2} + {1'b0, t1[W-1:0]};
    assign t3     = {1'b0, q3} + {1'b0, t2[W-1:0]};
    // c1 + c2 - c2[k-1] + c3 - 2 c3[k-1] + c3[k-2], each term zero-extended to 4 bits
    assign y_next = $signed({3'b000, t1[W]}) + $signed({3'b000, t2[W]}) - $signed({3'b000, c2_1})
                  + $signed({3'b000, t3[W]}) - $signed({2'b00, c3_1, 1'b0})
                  + $signed({3'b000, c3_2});

    always_ff @(posedge clk) begin
        n_a <= n_int;
        if (rst || !enable) begin
            a1     <= '0;
            a2     <= '0;
            q3     <= '0;
            c2_1   <= 1'b0;
            c3_1   <= 1'b0;
            c3_2   <= 1'b0;
            ya     <= '0;
            dith_a <= 1'b0;
            lfsr   <= LFSR_SEED;
        end else begin
            a1     <= t1[W-1:0];
            a2     <= t2[W-1:0];
            q3     <= t3[W-1:0];
            c2_1   <= t2[W];
            c3_1   <= t3[W];
            c3_2   <= c3_1;
            ya     <= y_next;
            dith_a <= dbit;
            if (dither_en)
                lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
        end
    end

    // ---- stage B: divider code ----------------------------------------------------------------
    logic signed [6:0] p_wide;             // n + y - 16, -19..+19

    assign p_wide = (rst || !enable) ? $signed({2'b00, n_int}) - 7'sd16
                                     : $signed({2'b00, n_a}) + 7'(ya) - 7'sd16;

    always_ff @(posedge clk) begin
        if (rst || !enable) begin
            y    <= '0;
            dith <= 1'b0;
        end else begin
            y    <= ya;
            dith <= dith_a;
        end
        if (p_wide < 7'sd0) begin
            p     <= 4'd0;
            p_sat <= 1'b1;
        end else if (p_wide > 7'sd15) begin
            p     <= 4'd15;
            p_sat <= 1'b1;
        end else begin
            p     <= p_wide[3:0];
            p_sat <= 1'b0;
        end
    end

endmodule
