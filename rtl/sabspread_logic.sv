// Logic of the spread-spectrum clock, from reset to a calibrated, spreading loop.
`timescale 1ps/1ps
module sabspread_logic #(
    parameter int DIV_LAT = 2            // div edges from a p word to the fb edge it shapes
) (
    input  logic              clk_ref,   // reference, 125 MHz
    input  logic              clk_div,   // fb, the retimed divider output
    input  logic              rst,       // asynchronous, active high

    // REGISTER PORT
    input  logic              reg_we,
    input  logic [3:0]        reg_addr,
    input  logic [23:0]       reg_wdata,
    output logic [23:0]       reg_rdata,

    // ANALOG
    input  logic              early,     // sampler: fb led ref
    input  logic              cap,       // retimer capture: the edge with margin, 1 = falling
    output logic              bias_en,
    output logic              preset,
    output logic              preset_sel,
    output logic              pump_en,
    output logic              div_hold,  // divider chain reset
    output logic [4:0]        band,
    output logic [3:0]        p,         // divider word, N = 16 + p
    output logic [5:0]        cdac_code,
    output logic [5:0]        cdac_gain,
    output logic signed [5:0] bb_trim,
    output logic              sel,       // retimer edge

    // STATUS
    output logic              locked,
    output logic              cal_fail
);

    // REGISTERS
    logic [4:0]  n_int;
    logic [23:0] frac, ssc_top, ssc_bottom;
    logic        ssc_en, band_ovr_en;
    logic [15:0] ssc_step;
    logic [3:0]  mu;
    logic [9:0]  g_preset, g;
    logic [4:0]  band_ovr;
    logic [1:0]  state;
    logic [23:0] status;
    logic        sel_fail, acq_fail;

    assign status = {acq_fail, sel_fail, sel, bb_trim, cal_fail, locked, cdac_gain, band, state};

    regs u_regs (
        .clk(clk_ref), .rst(rst), .we(reg_we), .addr(reg_addr), .wdata(reg_wdata),
        .rdata(reg_rdata), .n_int(n_int), .frac(frac), .ssc_en(ssc_en), .ssc_top(ssc_top),
        .ssc_bottom(ssc_bottom), .ssc_step(ssc_step), .mu(mu), .g_preset(g_preset),
        .band_ovr_en(band_ovr_en), .band_ovr(band_ovr), .status(status)
    );

    // SAMPLER DECISION
    logic early_ref;

    always_ff @(negedge clk_ref or posedge rst) begin
        if (rst)
            early_ref <= 1'b0;
        else
            early_ref <= early;
    end

    // SEQUENCER AND BAND SEARCH
    logic       search_start, search_done, search_active, search_hold, search_level;
    logic [4:0] search_band;
    logic       p_extra, loop_on, run;

    seq u_seq (
        .clk(clk_ref), .rst(rst), .band_ovr_en(band_ovr_en), .band_ovr(band_ovr),
        .search_done(search_done), .search_hold(search_hold), .search_level(search_level),
        .search_band(search_band), .locked(locked), .cap(cap), .state(state),
        .search_start(search_start), .bias_en(bias_en), .preset(preset),
        .preset_sel(preset_sel), .pump_en(pump_en), .div_hold(div_hold), .band(band),
        .loop_on(loop_on), .run(run), .sel(sel), .sel_fail(sel_fail),
        .acq_fail(acq_fail)
    );

    band_search #(.DIV_LAT(DIV_LAT)) u_search (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst(rst), .start(search_start),
        .div_hold_in(div_hold), .n_int(n_int), .active(search_active),
        .done(search_done), .div_hold(search_hold), .level(search_level),
        .band(search_band), .p_extra(p_extra)
    );

    // LOCK DETECTOR
    logic [7:0] accum;

    lock_det u_lock (
        .clk_ref(clk_ref), .clk_div(clk_div), .rst(rst), .div_hold(div_hold), .en(loop_on),
        .locked(locked), .accum(accum)
    );

    // FRACTIONAL PATH
    // The modulator is cleared on the first div edge after every release: its own reset is
    // synchronous and no div edge comes while the chain is held.
    logic frac_on, fresh;

    assign frac_on = (frac != 24'd0) || ssc_en;

    always_ff @(posedge clk_div or posedge div_hold) begin
        if (div_hold)
            fresh <= 1'b1;
        else
            fresh <= 1'b0;
    end

    logic [23:0] k;

    tri_gen u_tri (
        .clk(clk_div), .rst(rst), .ssc_en(ssc_en), .run(run), .frac(frac), .top(ssc_top),
        .bottom(ssc_bottom), .step(ssc_step), .k(k)
    );

    logic signed [3:0]  y;
    logic [3:0]         p_mash;
    logic               p_sat, dith;
    logic [23:0]        q3;

    mash111 #(.W(24)) u_mash (
        .clk(clk_div), .rst(fresh), .enable(frac_on), .dither_en(1'b1), .n_int(n_int),
        .frac(k), .y(y), .p(p_mash), .p_sat(p_sat), .dith(dith), .q3(q3)
    );

    logic signed [25:0] r_div;
    logic [5:0]         d_div, d;
    logic signed [1:0]  r_sgn, r_sum;
    logic               r_small;

    residue #(.W(24), .DIV_LAT(DIV_LAT)) u_res (
        .clk_div(clk_div), .clk_ref(clk_ref), .rst(fresh), .enable(frac_on), .q3(q3),
        .bb_trim(bb_trim), .r_div(r_div), .d_div(d_div), .d(d), .r_sgn(r_sgn), .r_small(r_small), .r_sum(r_sum)
    );

    // Until the first div edge after a release the modulator's outputs are not defined; the
    // word then is n_int - 16, the value the modulator takes in its reset.
    logic [4:0] p_base, p_sum;

    assign p_base = fresh ? (n_int - 5'd16) : {1'b0, p_mash};
    assign p_sum  = p_base + {4'd0, p_extra};
    assign p      = (n_int < 5'd16) ? 4'd0 : (p_sum > 5'd15) ? 4'd15 : p_sum[3:0];

    // The code is parked at zero charge while the pump is off, which also covers the residue's
    // own synchronous reset.
    assign cdac_code = pump_en ? d : 6'd32;

    // GAIN CALIBRATION
    // G follows its preset register until the loop first locks and then keeps its value, also
    // through a new band search after a loss of lock.
    logic calibrated;

    always_ff @(posedge clk_ref or posedge rst) begin
        if (rst)
            calibrated <= 1'b0;
        else if (run)
            calibrated <= 1'b1;
    end

    lms u_lms (
        .clk(clk_ref), .rst(rst), .load(!run && !calibrated), .run(run && frac_on), .g_preset(g_preset),
        .mu(mu), .early(early_ref), .r_small(r_small), .r_sum(r_sum), .g(g), .gain(cdac_gain),
        .bb_trim(bb_trim), .cal_fail(cal_fail)
    );

    // Debug and status words the pins do not carry.
    logic unused;
    assign unused = ^{y, p_sat, dith, r_div, d_div, r_sgn, accum, g, search_active};

endmodule
