// Zero trim of the cancellation DAC, found in integer mode before the LMS (design review R22).
//
// First the DAC is held off (den low) for CENTER decisions while the sampler offset loop puts
// the sampler's threshold at the loop's balance without the DAC, so the pump's and the
// sampler's own offsets are in the threshold. The offset loop then holds, and the DAC pulses
// at code 32 in one cycle of every four while a successive approximation sets the 7 trim bits
// from the top: each trial trim runs SETTLE decisions for the loop to settle, then COUNT
// decisions are counted. A zero charge Q > 0 at code 32 raises node A, and the ring, whose
// frequency falls as vtune rises, settles with fb late against the DAC-off balance; so fewer
// than half the counted decisions early keeps the trial's bit (a higher trim sinks more).
// The sampler reads a lead longer than the fb pulse (about 330 ps) as late, which is why the
// DAC pulses one cycle in four: a 32 LSB zero then moves fb by about a quarter of 0.86 ns.
// A result at a rail is tried once more there; if the charge still points past the rail, the
// zero lies beyond the trim's range and zero_fail is raised. model/logic.py ZeroCal is the same
// rule.
`timescale 1ps/1ps
module zcal (
    input  logic       clk,          // reference clock
    input  logic       rst,          // asynchronous, active high
    input  logic       run,          // locked in integer mode with a fraction asked for
    input  logic       early,        // trimmed sampler decision, taken on the ref falling edge
    output logic       centering,    // DAC off while the sampler offset loop runs
    output logic       den,          // DAC enable, changed on the ref falling edge
    output logic [6:0] ztrim,        // zero trim, changed on the ref falling edge; 64 = none
    output logic       done,
    output logic       zero_fail
);

    localparam logic [7:0] CENTER_LAST = 8'd191;   // 192 decisions with the DAC off
    localparam logic [5:0] SETTLE      = 6'd32;    // decisions a trial waits
    localparam logic [5:0] TRIAL_LAST  = 6'd63;    // then 32 are counted
    localparam logic [6:0] ZERO        = 7'd64;
    localparam logic [6:0] RAIL        = 7'd127;

    logic [7:0] center_count;
    logic [5:0] trial_count;
    logic [5:0] early_count;
    logic [5:0] early_total;
    logic [2:0] bit_n;
    logic [6:0] base, z;
    logic [1:0] pulse;
    logic       trials, checking, den_next;
    logic       positive, negative, trial_end;

    assign centering   = run && !done && !trials;
    assign early_total = early_count + {5'd0, early};
    assign positive    = early_total < 6'd16;       // fb late: Q > 0 at this trim
    assign negative    = early_total > 6'd16;
    assign trial_end   = trials && trial_count == TRIAL_LAST;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            center_count <= '0;
            trial_count  <= '0;
            early_count  <= '0;
            bit_n        <= 3'd6;
            base         <= '0;
            z            <= ZERO;
            pulse        <= '0;
            trials       <= 1'b0;
            checking     <= 1'b0;
            done         <= 1'b0;
            zero_fail    <= 1'b0;
            den_next     <= 1'b1;
        end else if (done) begin
            den_next <= 1'b1;
        end else if (!run) begin
            // out of lock: start afresh from the DAC-off centring at the next lock
            center_count <= '0;
            trial_count  <= '0;
            early_count  <= '0;
            bit_n        <= 3'd6;
            base         <= '0;
            z            <= ZERO;
            pulse        <= '0;
            trials       <= 1'b0;
            checking     <= 1'b0;
            den_next     <= 1'b1;
        end else if (!trials) begin
            den_next     <= 1'b0;
            center_count <= center_count + 8'd1;
            if (center_count == CENTER_LAST) begin
                trials      <= 1'b1;
                trial_count <= '0;
                early_count <= '0;
                z           <= ZERO;          // the first trial: bit 6 alone
                pulse       <= 2'd1;
                den_next    <= 1'b1;
            end
        end else begin
            pulse       <= pulse + 2'd1;
            den_next    <= (pulse == 2'd0);
            trial_count <= trial_count + 6'd1;
            if (trial_count >= SETTLE)
                early_count <= early_total;
            if (trial_end) begin
                trial_count <= '0;
                early_count <= '0;
                if (checking) begin
                    zero_fail <= (z == RAIL) ? positive : negative;
                    done      <= 1'b1;
                    den_next  <= 1'b1;
                end else if (bit_n != 3'd0) begin
                    if (positive)
                        base <= z;
                    bit_n <= bit_n - 3'd1;
                    z     <= (positive ? z : base) | (7'd1 << (bit_n - 3'd1));
                end else begin
                    z <= positive ? z : base;
                    if ((positive ? z : base) == 7'd0 || (positive ? z : base) == RAIL)
                        checking <= 1'b1;
                    else begin
                        done     <= 1'b1;
                        den_next <= 1'b1;
                    end
                end
            end
        end
    end

    // The DAC's inputs change half a reference period after the decisions, clear of its pulse.
    always_ff @(negedge clk or posedge rst) begin
        if (rst) begin
            den   <= 1'b1;
            ztrim <= ZERO;
        end else begin
            den   <= den_next;
            ztrim <= z;
        end
    end

endmodule
