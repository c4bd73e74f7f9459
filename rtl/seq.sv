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
    input  logic       cap,              // retimer capture: the edge with margin, 1 = falling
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
    output logic       sel,              // retimer edge, 1 = falling ring edge
    output logic       sel_fail,         // cap never settled: the falling edge is kept
    output logic       acq_fail          // no lock after the last search of the time-out
);

    localparam logic [1:0] S_BIAS    = 2'd0;
    localparam logic [1:0] S_SEARCH  = 2'd1;
    localparam logic [1:0] S_ACQUIRE = 2'd2;
    localparam logic [1:0] S_LOCKED  = 2'd3;

    localparam logic [4:0] BIAS_LAST = 5'd24;     // 25 cycles of bias start-up

    localparam logic [3:0] EDGE_FIRST = 4'd4;     // after the divider's release and cap's synchroniser
    localparam logic [3:0] EDGE_LAST  = 4'd11;    // 8 agreeing reads of cap choose the edge
    localparam logic [1:0] EDGE_TRIES = 2'd3;     // 4 windows before sel_fail

    // 1024 cycles of acquisition, several times what the model's cold starts take from the
    // release to the declared lock, so a slow corner or a band at the edge of its range is not cut.
    localparam logic [9:0] ACQ_LAST  = 10'd1023;  // last cycle of acquisition before a new search
    localparam logic [1:0] ACQ_TRIES = 2'd3;      // new searches before acq_fail

    logic [4:0] bias_count;
    logic [4:0] band_held;

    // RETIMER EDGE
    // After the bias has started, the divider runs at the reset band and vmid while cap is read.
    // cap moves with the divider's modout, asynchronous to the reference, so it is synchronised
    // first. A window whose reads disagree is started again; after the last one the falling edge
    // is kept and sel_fail is raised. The check runs once after reset, and a new search keeps sel.
    logic [1:0] cap_sync;
    logic       checking, edge_done;
    logic [3:0] edge_count;
    logic [1:0] edge_tries;
    logic       edge_first;

    always_ff @(posedge clk or posedge rst) begin
        if (rst)
            cap_sync <= 2'b11;
        else
            cap_sync <= {cap_sync[0], cap};
    end

    assign checking = (state == S_BIAS) && (bias_count == BIAS_LAST) && !edge_done;

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            sel        <= 1'b1;
            sel_fail   <= 1'b0;
            edge_done  <= 1'b0;
            edge_count <= '0;
            edge_tries <= '0;
            edge_first <= 1'b0;
        end else if (checking) begin
            edge_count <= edge_count + 4'd1;
            if (edge_count == EDGE_FIRST)
                edge_first <= cap_sync[1];
            if (edge_count > EDGE_FIRST && cap_sync[1] != edge_first) begin
                edge_count <= EDGE_FIRST;
                edge_tries <= edge_tries + 2'd1;
                if (edge_tries == EDGE_TRIES) begin
                    sel_fail  <= 1'b1;
                    edge_done <= 1'b1;
                end
            end else if (edge_count == EDGE_LAST) begin
                sel       <= edge_first;
                edge_done <= 1'b1;
            end
        end
    end

    // ACQUISITION TIME-OUT
    // A band that cannot reach the target never locks, so acquisition that lasts ACQ_LAST + 1
    // cycles starts a new search, also when the band came from the override. After ACQ_TRIES
    // of them acq_fail is raised and the loop stays on the last band. A lock clears the count
    // of tries, so the time-out serves again after a later loss, and acq_fail is kept until reset.
    logic [9:0] acq_count;
    logic [1:0] acq_tries;
    logic       acq_timeout;

    assign acq_timeout = (state == S_ACQUIRE) && !locked && (acq_count == ACQ_LAST);

    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            acq_count <= '0;
            acq_tries <= '0;
            acq_fail  <= 1'b0;
        end else begin
            acq_count <= (state == S_ACQUIRE && !acq_timeout) ? acq_count + 10'd1 : 10'd0;
            if (state == S_LOCKED)
                acq_tries <= '0;
            else if (acq_timeout) begin
                if (acq_tries == ACQ_TRIES)
                    acq_fail <= 1'b1;
                else
                    acq_tries <= acq_tries + 2'd1;
            end
        end
    end

    // STATE
    // Power-up and a loss of lock both restart from the search, or from the override band.
    // A time-out always searches.
    logic restart, retry;

    assign retry   = acq_timeout && (acq_tries != ACQ_TRIES);
    assign restart = (state == S_BIAS) ? (bias_count == BIAS_LAST && edge_done)
                                       : (state == S_LOCKED && !locked);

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
                    if (bias_count != BIAS_LAST)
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

            if (retry) begin
                state        <= S_SEARCH;
                search_start <= 1'b1;
            end else if (restart) begin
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
            div_hold   <= ((state == S_BIAS) && !checking) || (searching && (search_start || search_hold));
            band       <= searching ? search_band : band_held;
            loop_on    <= (state == S_ACQUIRE) || run;
        end
    end

endmodule
