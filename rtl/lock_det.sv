// Lock detector on the accumulated difference of divider and reference edges since release.
`timescale 1ps/1ps
module lock_det (
    input  logic       clk_ref,
    input  logic       clk_div,
    input  logic       rst,              // asynchronous, active high
    input  logic       div_hold,         // clears the divider count
    input  logic       en,               // loop released; low clears the detector
    output logic       locked,
    output logic [7:0] accum             // A = fb edges - ref edges (mod 256)
);

    localparam logic [6:0] HOLD_CYCLES = 7'd96;   // three windows of 32

    // DIVIDER EDGE COUNT
    // Gray coded so that a sample taken near a div edge is off by one edge at most.
    logic [7:0] fb_bin, fb_gray;

    always_ff @(posedge clk_div or posedge div_hold) begin
        if (div_hold) begin
            fb_bin  <= '0;
            fb_gray <= '0;
        end else begin
            fb_bin  <= fb_bin + 8'd1;
            fb_gray <= (fb_bin + 8'd1) ^ ((fb_bin + 8'd1) >> 1);
        end
    end

    // CROSSING ON THE REFERENCE FALLING EDGE
    logic [7:0] gray_ref;

    always_ff @(negedge clk_ref or posedge rst) begin
        if (rst)
            gray_ref <= '0;
        else
            gray_ref <= fb_gray;
    end

    logic [7:0] fb_ref;

    always_comb begin
        for (int i = 0; i < 8; i++)
            fb_ref[i] = ^(gray_ref >> i);
    end

    // ACCUMULATED DIFFERENCE
    logic [7:0] ref_count, a_now, a_lock, drift;
    logic [6:0] still;                   // cycles A has not moved

    assign a_now = fb_ref - ref_count;
    assign drift = a_now - a_lock;

    always_ff @(posedge clk_ref or posedge rst) begin
        if (rst) begin
            ref_count <= '0;
            accum     <= '0;
            a_lock    <= '0;
            still     <= '0;
            locked    <= 1'b0;
        end else if (!en) begin
            ref_count <= '0;
            accum     <= '0;
            a_lock    <= '0;
            still     <= '0;
            locked    <= 1'b0;
        end else begin
            ref_count <= ref_count + 8'd1;
            accum     <= a_now;
            if (locked) begin
                // loss when A has moved two edges from its value at lock
                if ($signed(drift) >= 8'sd2 || $signed(drift) <= -8'sd2) begin
                    locked <= 1'b0;
                    still  <= '0;
                end
            end else if (a_now != accum) begin
                still <= '0;
            end else if (still == HOLD_CYCLES - 7'd1) begin
                locked <= 1'b1;
                a_lock <= a_now;
            end else begin
                still <= still + 7'd1;
            end
        end
    end

endmodule
