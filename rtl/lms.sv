// Sign-sign LMS of the canceller gain, gated by the residue, with the sampler offset loop.
`timescale 1ps/1ps
module lms (
    input  logic              clk,       // reference clock
    input  logic              rst,       // asynchronous, active high
    input  logic              load,      // G follows the preset until the first lock
    input  logic              run,       // locked, fraction or spread on
    input  logic [9:0]        g_preset,
    input  logic [3:0]        mu,
    input  logic              early,     // trimmed sampler decision, taken on the ref falling edge
    input  logic              r_small,   // residue flags of the fb edge of this cycle
    input  logic signed [1:0] r_sgn,
    output logic [9:0]        g,
    output logic [5:0]        gain,      // CDAC gain word
    output logic signed [4:0] bb_trim,
    output logic              cal_fail
);

    localparam logic [9:0]  G_MAX     = 10'd1023;
    localparam logic [11:0] RAIL_LAST = 12'd4095;     // 4096 updates on a rail
    localparam logic signed [9:0] S_LIMIT = 10'sd32;

    assign gain = g[9:4];

    // FLAG ALIGNMENT
    // The flags of fb edge n arrive one falling edge before its decision, so they are delayed
    // by one cycle and the sign of edge n-1 by two.
    logic              small_n;
    logic signed [1:0] sgn_n, sgn_prev;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            small_n  <= 1'b0;
            sgn_n    <= 2'sd0;
            sgn_prev <= 2'sd0;
        end else begin
            small_n  <= r_small;
            sgn_n    <= r_sgn;
            sgn_prev <= sgn_n;
        end
    end

    // GAIN UPDATE
    logic              update;
    logic signed [1:0] corr;             // e[n] sgn(r[n-1])
    logic signed [11:0] g_step, g_sum;
    logic [9:0]        g_next;
    logic [11:0]       rail_count;

    assign update = run && small_n;
    assign corr   = early ? sgn_prev : -sgn_prev;
    assign g_step = (corr == 2'sd1) ? $signed({8'd0, mu}) :
                    (corr == -2'sd1) ? -$signed({8'd0, mu}) : 12'sd0;
    assign g_sum  = $signed({2'b00, g}) + g_step;
    assign g_next = (g_sum < 12'sd0) ? 10'd0 :
                    (g_sum > $signed({2'b00, G_MAX})) ? G_MAX : g_sum[9:0];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            g          <= 10'd256;
            rail_count <= '0;
            cal_fail   <= 1'b0;
        end else if (load) begin
            g          <= g_preset;
            rail_count <= '0;
        end else if (update) begin
            g <= g_next;
            if (g_next == 10'd0 || g_next == G_MAX) begin
                if (rail_count == RAIL_LAST)
                    cal_fail <= 1'b1;
                else
                    rail_count <= rail_count + 12'd1;
            end else begin
                rail_count <= '0;
            end
        end
    end

    // SAMPLER OFFSET LOOP
    logic [7:0]        window;
    logic signed [9:0] score, score_next;

    assign score_next = score + (early ? 10'sd1 : -10'sd1);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            window  <= '0;
            score   <= '0;
            bb_trim <= '0;
        end else if (!run) begin
            window <= '0;
            score  <= '0;
        end else begin
            window <= window + 8'd1;
            if (window == 8'd255) begin
                score <= '0;
                if (score_next > S_LIMIT && bb_trim != -5'sd16)
                    bb_trim <= bb_trim - 5'sd1;
                else if (score_next < -S_LIMIT && bb_trim != 5'sd15)
                    bb_trim <= bb_trim + 5'sd1;
            end else begin
                score <= score_next;
            end
        end
    end

endmodule
