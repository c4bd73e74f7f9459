// Band search by six races of 32 divider edges against 32 reference edges.
`timescale 1ps/1ps
module band_search #(
    parameter int DIV_LAT = 2            // div edges from a p word to the fb edge it shapes
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst,             // asynchronous, active high
    input  logic        start,           // one reference cycle
    input  logic        div_hold_in,     // the divider reset as driven to the chain
    input  logic [4:0]  n_int,
    output logic        active,
    output logic        done,            // last cycle of the search
    output logic        div_hold,        // divider reset during the comparisons
    output logic        level,           // preset level: 0 vmid, 1 quarter
    output logic [4:0]  band,
    output logic        p_extra          // div domain: lengthen this division by one period
);

    // COMPARISON TIMING
    // The sequencer registers div_hold, band and level once more, so its pins follow these
    // by one cycle: the divider is released on the edge that ends cycle 3 (edge 0), ref edge 32
    // ends cycle 35 and the race's decision, registered on edge 33, is taken in cycle 37.
    localparam logic [5:0] RELEASE = 6'd2;
    localparam logic [5:0] DECIDE  = 6'd37;
    localparam logic [5:0] NEXT    = 6'd38;       // next band and level
    localparam logic [5:0] LAST    = 6'd39;

    logic [5:0] cycle;
    logic [2:0] comp;                    // comparison 0..5
    logic [4:0] code;                    // slowest band found fast so far
    logic [4:0] slow;                    // band just slow at vmid

    assign done = active && comp == 3'd5 && cycle == LAST;

    // RACE
    logic decided, fast;

    race u_race (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst(rst), .hold(div_hold_in),
        .decided(decided), .fast(fast)
    );

    always_ff @(posedge clk_ref or posedge rst) begin
        if (rst) begin
            active   <= 1'b0;
            cycle    <= '0;
            comp     <= '0;
            code     <= '0;
            slow     <= '0;
            div_hold <= 1'b1;
            level    <= 1'b0;
            band     <= 5'd16;
        end else if (start) begin
            active   <= 1'b1;
            cycle    <= '0;
            comp     <= '0;
            code     <= '0;
            div_hold <= 1'b1;
            level    <= 1'b0;
            band     <= 5'd16;
        end else if (active) begin
            cycle <= (cycle == LAST) ? 6'd0 : cycle + 6'd1;

            if (cycle == RELEASE)
                div_hold <= 1'b0;

            if (cycle == DECIDE)
                div_hold <= 1'b1;

            // fb edge 32 against ref edge 32
            if (decided) begin
                if (comp == 3'd5)
                    band <= (fast || slow == 5'd0) ? slow : slow - 5'd1;
                else if (fast)
                    code <= band;
            end

            if (cycle == LAST)
                comp <= comp + 3'd1;

            // next trial band
            if (cycle == NEXT) begin
                case (comp)
                    3'd0: band <= code | 5'b01000;
                    3'd1: band <= code | 5'b00100;
                    3'd2: band <= code | 5'b00010;
                    3'd3: band <= code | 5'b00001;
                    3'd4: begin
                        slow  <= (code == 5'd31) ? 5'd31 : code + 5'd1;
                        band  <= (code == 5'd31) ? 5'd31 : code + 5'd1;
                        level <= 1'b1;
                    end
                    default: level <= 1'b0;
                endcase
            end

            if (cycle == LAST && comp == 3'd5)
                active <= 1'b0;
        end
    end

    // FIRST DIVISIONS
    // The chain's first division after release is 16 periods whatever its word; the next
    // n_int - 16 divisions are each one period longer, so fb edge k lands where it would have
    // with a first division of n_int. Word j sets division j + DIV_LAT (division 1 is the fixed one).
    logic [4:0] words;                   // p words issued since release, saturating

    always_ff @(posedge clk_div or posedge div_hold_in) begin
        if (div_hold_in)
            words <= '0;
        else if (words != 5'd31)
            words <= words + 5'd1;
    end

    logic [5:0] division;

    assign division = {1'b0, words} + 6'(DIV_LAT);
    assign p_extra  = (division >= 6'd2) && ({1'b0, n_int} >= division + 6'd15);

endmodule
