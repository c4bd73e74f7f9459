// Race of one band-search comparison, decided by counting fb edges against reference edges.
`timescale 1ps/1ps
module race (
    input  logic clk_ref,
    input  logic clk_div,                // fb
    input  logic rst,                    // asynchronous, active high
    input  logic hold,                   // the divider reset as driven to the chain
    output logic decided,                // high for the cycle after reference edge 33
    output logic fast                    // fb edge 32 came before reference edge 32
);

    localparam logic [7:0] EDGES = 8'd32;

    // hold comes from a reference-domain register: it clears the fb count asynchronously, since
    // no div edge comes while it is high, and the reference count synchronously.
    /* verilator lint_off SYNCASYNCNET */

    // FB COUNT AND TOGGLE
    // Gray coded so that a sample taken near a div edge is off by one edge at most. Bit 0 of the
    // binary count is fb divided by two, the toggle that decides a tie.
    logic [7:0] fb_bin, fb_gray;

    always_ff @(posedge clk_div or posedge hold) begin
        if (hold) begin
            fb_bin  <= '0;
            fb_gray <= '0;
        end else begin
            fb_bin  <= fb_bin + 8'd1;
            fb_gray <= (fb_bin + 8'd1) ^ ((fb_bin + 8'd1) >> 1);
        end
    end

    // REFERENCE EDGES SINCE RELEASE
    // hold falls just after reference edge 0, so edge k leaves ref_count at k.
    logic [7:0] ref_count;
    logic       toggle_at_edge;          // toggle sampled on reference edge 32

    always_ff @(posedge clk_ref or posedge rst) begin
        if (rst) begin
            ref_count      <= '0;
            toggle_at_edge <= 1'b0;
        end else if (hold) begin
            ref_count      <= '0;
        end else begin
            if (ref_count != 8'hff)
                ref_count <= ref_count + 8'd1;
            if (ref_count == EDGES - 8'd1)
                toggle_at_edge <= fb_bin[0];
        end
    end

    /* verilator lint_on SYNCASYNCNET */

    // COUNT HALF A PERIOD AFTER THE EDGE
    // Taken on the falling edge, where no fb edge of a locked loop falls.
    logic [7:0] gray_fall, count_fall;

    always_ff @(negedge clk_ref or posedge rst) begin
        if (rst)
            gray_fall <= '0;
        else
            gray_fall <= fb_gray;
    end

    always_comb begin
        for (int i = 0; i < 8; i++)
            count_fall[i] = ^(gray_fall >> i);
    end

    // DECISION
    // More than 32 fb edges half a period after reference edge 32 is fast, fewer is slow. On a
    // tie fb edge 33 has not come, so the toggle's parity at edge 32 tells whether fb edge 32 had.
    always_ff @(posedge clk_ref or posedge rst) begin
        if (rst) begin
            decided <= 1'b0;
            fast    <= 1'b0;
        end else begin
            decided <= !hold && ref_count == EDGES;
            if (!hold && ref_count == EDGES)
                fast <= (count_fall > EDGES) || (count_fall == EDGES && !toggle_at_edge);
        end
    end

endmodule
