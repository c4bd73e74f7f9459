// Sign-sign LMS of the canceller gain on the summed residue, with the phase offset loop.
`timescale 1ps/1ps
module lms (
    input  logic              clk,       // reference clock
    input  logic              rst,       // asynchronous, active high
    input  logic              load,      // G follows the preset until the first lock
    input  logic              run,       // locked, fraction or spread on
    input  logic [9:0]        g_preset,
    input  logic [3:0]        mu,        // step in eighths of a gain word (8: one word)
    input  logic              early,     // sampler decision, taken on the ref falling edge
    input  logic              r_small,   // residue flags of the fb edge of this cycle
    input  logic signed [1:0] r_sum,     // sgn R, 0 below 1/8 period
    output logic [9:0]        g,
    output logic [5:0]        gain,      // CDAC gain word
    output logic signed [5:0] bb_trim,   // to the residue's requantiser: 1/256 period a step
    output logic              cal_fail
);

    localparam logic [11:0] RAIL_LAST = 12'd1023;     // 1024 updates on a rail (about 160 us of gated cycles at 24.1)
    localparam logic [2:0]  SHIFT_MAX = 3'd5;

    // FLAG ALIGNMENT
    // The flags of fb edge n arrive one falling edge before its decision, so they are delayed
    // by one cycle and the summed residue of edge n-2 by three.
    logic              small_n;
    logic signed [1:0] sum_n, sum_1, sum_2;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            small_n <= 1'b0;
            sum_n   <= 2'sd0;
            sum_1   <= 2'sd0;
            sum_2   <= 2'sd0;
        end else begin
            small_n <= r_small;
            sum_n   <= r_sum;
            sum_1   <= sum_n;
            sum_2   <= sum_1;
        end
    end

    // GAIN UPDATE
    logic [11:0]        acc;             // G = acc[11:2]
    logic [2:0]         shift;
    logic               update, up, down;
    logic [6:0]         step;
    logic signed [13:0] acc_sum;
    logic [11:0]        acc_next;
    logic [11:0]        rail_count;
    logic               gain_update, trim_settled;
    logic [9:0]         hold_count;

    // The gain holds until the trim has settled, 1024 running cycles at most: while the trim
    // ramps, early is one-sided and the gain would walk toward a rail.
    assign g           = acc[11:2];
    assign gain        = acc[11:6];
    assign update      = run && small_n;
    assign gain_update = update && (trim_settled || hold_count == 10'd1023);
    assign up          = gain_update && (sum_2 != 2'sd0) && (early != sum_2[1]);
    assign down        = gain_update && (sum_2 != 2'sd0) && (early == sum_2[1]);
    assign step     = {mu, 3'd0} >> shift;
    assign acc_sum  = $signed({2'b00, acc}) + (up ? $signed({7'd0, step}) : 14'sd0)
                                            - (down ? $signed({7'd0, step}) : 14'sd0);
    assign acc_next = (acc_sum < 14'sd0) ? 12'd0 :
                      (acc_sum > 14'sd4095) ? 12'd4095 : acc_sum[11:0];

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            acc        <= {10'd256, 2'b00};
            rail_count <= '0;
            cal_fail   <= 1'b0;
        end else if (load) begin
            acc        <= {g_preset, 2'b00};
            rail_count <= '0;
        end else if (gain_update) begin
            acc <= acc_next;
            if (acc_next[11:6] == 6'd0 || acc_next[11:6] == 6'd63) begin
                if (rail_count == RAIL_LAST)
                    cal_fail <= 1'b1;
                else
                    rail_count <= rail_count + 12'd1;
            end else begin
                rail_count <= '0;
            end
        end
    end

    // STEP GEAR
    // Two reversals of the 32-cycle block sum halve the step, two blocks of one sign double it.
    logic [4:0]        block_count;
    logic signed [6:0] block_sum, block_next;
    logic              block_end, last_valid, last_negative, reversed, same_seen;

    assign block_next = block_sum + (up ? 7'sd1 : 7'sd0) - (down ? 7'sd1 : 7'sd0);
    assign block_end  = gain_update && (block_count == 5'd31) && (block_next != 7'sd0);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            block_count   <= '0;
            block_sum     <= '0;
            last_valid    <= 1'b0;
            last_negative <= 1'b0;
            reversed      <= 1'b0;
            same_seen     <= 1'b0;
            shift         <= '0;
        end else if (load) begin
            block_count <= '0;
            block_sum   <= '0;
            shift       <= '0;
        end else if (gain_update) begin
            block_count <= block_count + 5'd1;
            block_sum   <= (block_count == 5'd31) ? 7'sd0 : block_next;
            if (block_end) begin
                last_valid    <= 1'b1;
                last_negative <= block_next[6];
                if (last_valid && block_next[6] != last_negative) begin
                    same_seen <= 1'b0;
                    reversed  <= !reversed;
                    if (reversed && shift != SHIFT_MAX)
                        shift <= shift + 3'd1;
                end else if (same_seen && shift != 3'd0) begin
                    same_seen <= 1'b0;
                    shift     <= shift - 3'd1;
                end else begin
                    same_seen <= 1'b1;
                end
            end
        end
    end

    // PHASE OFFSET LOOP
    // The trim adds a standing charge to the DAC code, which moves the locked phase onto the
    // sampler's own threshold: the pump's and the DAC's zero-phase charge would otherwise hold
    // the gated decisions one-sided. Summed over gated cycles only, where fb - ref is not the
    // residue.
    logic [1:0]        window;
    logic signed [3:0] score, score_next;
    logic signed [5:0] trim_next;

    assign score_next = score + (early ? 4'sd1 : -4'sd1);

    always_comb begin
        trim_next = bb_trim;
        if (score_next > 4'sd2 && bb_trim != -6'sd32)
            trim_next = bb_trim - 6'sd1;
        else if (score_next < -4'sd2 && bb_trim != 6'sd31)
            trim_next = bb_trim + 6'sd1;
    end

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            window  <= '0;
            score   <= '0;
            bb_trim <= '0;
        end else if (!run) begin
            window <= '0;
            score  <= '0;
        end else if (update) begin
            window <= window + 2'd1;
            if (window == 2'd3) begin
                score   <= '0;
                bb_trim <= trim_next;
            end else begin
                score <= score_next;
            end
        end
    end

    // TRIM SETTLING
    // Settled once the trim has moved at most two steps over 16 offset windows.
    logic [3:0]        settle_count;
    logic signed [5:0] trim_mark;
    logic signed [6:0] trim_moved;

    assign trim_moved = $signed({trim_next[5], trim_next}) - $signed({trim_mark[5], trim_mark});

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            settle_count <= '0;
            trim_mark    <= '0;
            trim_settled <= 1'b0;
            hold_count   <= '0;
        end else if (!run) begin
            settle_count <= '0;
            trim_mark    <= bb_trim;
            trim_settled <= 1'b0;
            hold_count   <= '0;
        end else begin
            if (hold_count != 10'd1023)
                hold_count <= hold_count + 10'd1;
            if (update && window == 2'd3) begin
                settle_count <= settle_count + 4'd1;
                if (settle_count == 4'd15) begin
                    trim_mark <= trim_next;
                    if (trim_moved >= -7'sd2 && trim_moved <= 7'sd2)
                        trim_settled <= 1'b1;
                end
            end
        end
    end

endmodule
