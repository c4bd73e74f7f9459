`timescale 1ps/1ps
// residue: accumulated quantization error of the MASH, requantised to the 6-bit CDAC code and
// crossed to the reference domain.
//
// Residue (in VCO periods, fixed point with W fractional bits, signed W+2 bits):
//   r[k] = sum_{j<=k} (N[j] - N_mean[j]) = sum_{j<=k} (y[j] - (frac[j] + dith[j]) / 2^W)
//        = -(A3[k] - 2 A3[k-1] + A3[k-2]) / 2^W                        (exact, |r| < 2)
// from the MASH identity y = x - (1 - z^-1)^3 A3 / 2^W with all state zero at index -1.
// r > 0: the fb edge closing that division comes r VCO periods late against the ideal
// fractional edge; the pump sinks r*Icp*Tvco extra and the CDAC must SOURCE (d > 32).
// N_mean includes the dither bit: the dither (2^-W period, white) stays uncancelled.
//
// Requantiser, first-order error feedback, LSB = 5/64 VCO period (full scale +-2.5 periods):
//   v[k] = r[k] + e[k-1];  c[k] = round_half_up(v[k] / LSB) in -32..+31;  e[k] = v[k] - c[k] LSB
//   d[k] = 32 + c[k]  (offset binary, 32 = zero charge)
// so d - 32 = (r - (1 - z^-1) e) / LSB: the 6-bit rounding error is first-order high-passed.
// The offset loop's trim adds a standing charge: v[k] = r[k] + e[k-1] - bb_trim / 256 period,
// so each trim step moves the locked phase by about 1/256 VCO period (1.3 ps at 3.0 GHz) and
// the feedback carries its fraction of an LSB. A positive trim sinks, and fb comes earlier.
// With |r| < 2, |e| <= LSB/2 and |trim| <= 1/8 period, d stays in 4..60 and never clamps
// (clamped anyway).
// Division by 5: d = floor(w / (5 * 2^(W-6))) with w = v + 32.5 LSB >= 0 is computed as
// hi = floor(w / 2^(W-6)) (0..319), d = floor(hi * 205 / 1024), equal to floor(hi / 5) for
// every hi in 0..319 (checked exhaustively in model/mash.py).
//
// Index convention (parameter DIV_LAT, the number of div edges from a p update to the fb
// edge that closes the division p sets; fixed by a transistor bench):
//   after div edge m, mash111.p holds y[m-1]; the divider uses it for the division that ends
//   DIV_LAT edges later, at fb edge n = m + DIV_LAT, which is then r[m-1] periods late.
//   d_div after div edge m holds code(r[m-1]) (registered with p); it passes DIV_LAT-1 more
//   div registers and is taken into the reference domain on the ref FALLING edge that precedes
//   the ref rising edge n, i.e. inside the reference cycle whose PFD pulse belongs to fb edge
//   n the CDAC sees  d = code(r[n - 1 - DIV_LAT]) = the code of fb edge n.
//   This needs the div edges near the ref rising edges (locked loop: within +-2.5 VCO periods
//   plus the retimer), far from the ref falling edge that samples them.
// r_sgn and r_small (|r| < 1/64 period) of the same edge n travel with d for the LMS.
module residue #(
    parameter int W       = 24,   // fractional bits of r (= MASH accumulator width)
    parameter int DIV_LAT = 1     // div edges from p update to the fb edge it shapes, >= 1
) (
    input  logic                 clk_div,   // div clock
    input  logic                 clk_ref,   // reference clock; d is taken on its falling edge
    input  logic                 rst,       // synchronous, active high (both domains)
    input  logic                 enable,    // 0 = integer mode: r = 0, d = 32
    input  logic [W-1:0]         q3,        // mash111.q3: A3[m] after div edge m
    input  logic signed [5:0]    bb_trim,   // ref domain: the offset loop's trim, from lms
    output logic signed [W+1:0]  r_div,     // r[m-1] after div edge m (debug, bench)
    output logic [5:0]           d_div,     // code(r[m-1]) after div edge m
    output logic [5:0]           d,         // ref domain: code of the fb edge of this cycle
    output logic signed [1:0]    r_sgn,     // ref domain: sign of r of the same edge
    output logic                 r_small,   // ref domain: |r| < 1/64 period, same edge
    output logic signed [1:0]    r_sum      // ref domain: sgn R of the same edge, 0 below 1/8 period
);

    localparam int                  EW       = W - 3;                    // e: +-LSB/2 fits
    localparam logic signed [W+2:0] LSB      = (W+3)'(5) <<< (W - 6);    // 5/64 period
    localparam logic [W+2:0]        HALF_OFS = (W+3)'(325) << (W - 7);   // 32.5 LSB
    localparam logic signed [W+1:0] SMALL    = (W+2)'(1) <<< (W - 6);    // 1/64 period
    localparam logic signed [W:0]   EIGHTH   = (W+1)'(1) <<< (W - 3);    // 1/8 period

    // ---- residue from the third accumulator's second difference -------------------------------
    logic [W-1:0]         h1, h2;     // A3[m-1], A3[m-2]
    logic signed [W+1:0]  r_now;      // r[m-1] computed from q3 = A3[m-1] (before edge m)
    logic signed [EW-1:0] e;          // e[m-2]

    assign r_now = $signed({1'b0, h1, 1'b0}) - $signed({2'b00, q3}) - $signed({2'b00, h2});

    // ---- summed residue R[m-1] = r[0] + ... + r[m-1] = A3[m-2] - A3[m-1] -----------------------
    logic signed [W:0]    sum_now;
    logic signed [1:0]    x_now;      // sgn R, 0 where |R| < 1/8 period

    assign sum_now = $signed({1'b0, h1}) - $signed({1'b0, q3});
    assign x_now   = (sum_now >= EIGHTH) ? 2'sd1 : ((sum_now <= -EIGHTH) ? -2'sd1 : 2'sd0);

    // ---- offset loop's trim into the div domain ------------------------------------------------
    // bb_trim changes on ref rising edges, which the div edges sit beside in lock, so it is
    // copied on the ref falling edge and that copy is registered on the next div edge, about
    // 4 ns later; the requantiser then reads a div-domain register.
    logic signed [5:0]    trim_hold, trim_div;
    logic signed [W+2:0]  trim_ofs;   // bb_trim / 256 period

    always_ff @(negedge clk_ref) begin
        if (rst) trim_hold <= '0;
        else     trim_hold <= bb_trim;
    end

    always_ff @(posedge clk_div) begin
        if (rst) trim_div <= '0;
        else     trim_div <= trim_hold;
    end

    assign trim_ofs = (W+3)'(trim_div) <<< (W - 8);

    // ---- requantiser ---------------------------------------------------------------------------
    logic signed [W+2:0]  v;          // r + e - trim
    logic [W+2:0]         w;          // v + 32.5 LSB, >= 0
    logic [8:0]           hi;         // floor(w / 2^(W-6)), 0..319
    logic [17:0]          prod;       // hi * 205
    logic [6:0]           code_raw;   // floor(hi / 5)
    logic [5:0]           code;
    logic signed [W+2:0]  cdelta;     // (code - 32) * LSB
    logic signed [EW-1:0] e_next;     // v - (code - 32) * LSB, in [-LSB/2, LSB/2)

    assign v        = (W+3)'(r_now) + (W+3)'(e) - trim_ofs;
    assign w        = $unsigned(v) + HALF_OFS;
    assign hi       = 9'(w >> (W - 6));
    assign prod     = 18'(hi) * 18'd205;
    assign code_raw = 7'(prod >> 10);
    assign code     = (code_raw > 7'd63) ? 6'd63 : code_raw[5:0];
    assign cdelta   = ((W+3)'(code) - (W+3)'(32)) * LSB;
    assign e_next   = EW'(v - cdelta);

    // ---- div-domain registers ------------------------------------------------------------------
    logic [5:0]           d_pipe [DIV_LAT];
    logic signed [1:0]    s_pipe [DIV_LAT];
    logic                 m_pipe [DIV_LAT];
    logic signed [1:0]    x_pipe [DIV_LAT];
    logic signed [1:0]    sgn_now;
    logic                 small_now;

    assign sgn_now   = (r_now > 0) ? 2'sd1 : ((r_now < 0) ? -2'sd1 : 2'sd0);
    assign small_now = (r_now < SMALL) && (r_now > -SMALL);

    always_ff @(posedge clk_div) begin
        if (rst || !enable) begin
            h1    <= '0;
            h2    <= '0;
            e     <= '0;
            r_div <= '0;
            d_div <= 6'd32;
            for (int i = 0; i < DIV_LAT; i++) begin
                d_pipe[i] <= 6'd32;
                s_pipe[i] <= 2'sd0;
                m_pipe[i] <= 1'b1;
                x_pipe[i] <= 2'sd0;
            end
        end else begin
            h1    <= q3;
            h2    <= h1;
            e     <= e_next;
            r_div <= r_now;
            d_div <= code;
            d_pipe[0] <= code;
            s_pipe[0] <= sgn_now;
            m_pipe[0] <= small_now;
            x_pipe[0] <= x_now;
            for (int i = 1; i < DIV_LAT; i++) begin
                d_pipe[i] <= d_pipe[i-1];
                s_pipe[i] <= s_pipe[i-1];
                m_pipe[i] <= m_pipe[i-1];
                x_pipe[i] <= x_pipe[i-1];
            end
        end
    end

    // ---- crossing to the reference domain on the ref falling edge -----------------------------
    always_ff @(negedge clk_ref) begin
        if (rst) begin
            d       <= 6'd32;
            r_sgn   <= 2'sd0;
            r_small <= 1'b1;
            r_sum   <= 2'sd0;
        end else begin
            d       <= d_pipe[DIV_LAT-1];
            r_sgn   <= s_pipe[DIV_LAT-1];
            r_small <= m_pipe[DIV_LAT-1];
            r_sum   <= x_pipe[DIV_LAT-1];
        end
    end

endmodule
