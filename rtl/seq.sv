// Start-up sequencer that brings the loop from reset to lock, and back after a loss.
`timescale 1ps/1ps
module seq (
    input  logic       clk,              // reference clock
    input  logic       rst,              // asynchronous, active high
    input  logic       band_ovr_en,      // skip the search and use band_ovr
    input  logic [4:0] band_ovr,
    input  logic       search_done,
    input  logic       search_hold,      // band search's divider reset and level
    input  logic       search_level,
    input  logic [4:0] search_band,
    input  logic       locked,
    output logic [1:0] state,
    output logic       search_start,
    output logic       bias_en,
    output logic       preset,
    output logic       preset_sel,
    output logic       pump_en,
    output logic       div_hold,
    output logic [4:0] band,
    output logic       loop_on,          // released: lock detector enabled
    output logic       run,              // locked: calibration and spread may run
    output logic       sel               // retimer edge, 1 = falling ring edge
);

    localparam logic [1:0] S_BIAS    = 2'd0;
    localparam logic [1:0] S_SEARCH  = 2'd1;
    localparam logic [1:0] S_ACQUIRE = 2'd2;
    localparam logic [1:0] S_LOCKED  = 2'd3;

    localparam logic [4:0] BIAS_LAST = 5'd24;     // 25 cycles of bias start-up

    logic [4:0] bias_count;
    logic [4:0] band_held;

    // The retimer has no capture output yet, so the falling edge (the one with margin at every
    // corner run) is fixed.
    assign sel = 1'b1;

    // STATE
    // Power-up and a loss of lock both restart from the search, or from the override band.
    logic restart;

    assign restart = (state == S_BIAS) ? (bias_count == BIAS_LAST) : (state == S_LOCKED && !locked);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            state        <= S_BIAS;
            bias_count   <= '0;
            search_start <= 1'b0;
            band_held    <= 5'd16;
        end else begin
            search_start <= 1'b0;
            case (state)
                S_BIAS:
                    bias_count <= bias_count + 5'd1;
                S_SEARCH:
                    if (search_done) begin
                        state     <= S_ACQUIRE;
                        band_held <= search_band;
                    end
                S_ACQUIRE:
                    if (locked)
                        state <= S_LOCKED;
                default: ;
            endcase

            if (restart) begin
                if (band_ovr_en) begin
                    state     <= S_ACQUIRE;
                    band_held <= band_ovr;
                end else begin
                    state        <= S_SEARCH;
                    search_start <= 1'b1;
                end
            end
        end
    end

    // ANALOG CONTROLS
    // Registered, one cycle behind the state and the band search, so the pins never glitch.
    logic searching;

    assign searching = (state == S_SEARCH);
    assign run       = (state == S_LOCKED);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            bias_en    <= 1'b1;
            preset     <= 1'b1;
            preset_sel <= 1'b0;
            pump_en    <= 1'b0;
            div_hold   <= 1'b1;
            band       <= 5'd16;
            loop_on    <= 1'b0;
        end else begin
            bias_en    <= 1'b1;
            preset     <= (state == S_BIAS) || searching;
            preset_sel <= searching && search_level;
            pump_en    <= (state == S_ACQUIRE) || run;
            div_hold   <= (state == S_BIAS) || (searching && (search_start || search_hold));
            band       <= searching ? search_band : band_held;
            loop_on    <= (state == S_ACQUIRE) || run;
        end
    end

endmodule
