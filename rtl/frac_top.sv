`timescale 1ps/1ps
// frac_top: the fractional path (mash111 + residue) as one block for co-simulation inside
// ngspice (XSPICE d_cosim) and for the transistor loop's `frac` bench.
//
// Constants are parameters (set at compile time, e.g. `iverilog -Pfrac_top.FRAC=...`):
// ratio N_INT + FRAC / 2^24; the default is 24.1 (FRAC = round(0.1 * 2^24) = 1677722).
//
// Ports, in the order d_cosim (Icarus, simulation="ivlng") connects them: inputs first in
// declaration order, then outputs; a vector is connected MSB first.
//   A-device:  a<name> [fb ref rst] [p3 p2 p1 p0 d5 d4 d3 d2 d1 d0] <model>
// between adc_bridge inputs and dac_bridge outputs: the ready subcircuit `frac_cosim` (nodes
// fb ref rst p0..p3 d0..d5) and its use are written out in benches/cosim_smoke.py.
// `ref` is a SystemVerilog keyword, hence the port name ref_clk (the deck node stays `ref`).
// The residue's index convention (DIV_LAT) is described in residue.sv.
module frac_top #(
    parameter int          N_INT   = 24,
    parameter int          FRAC    = 1677722,
    parameter bit          ENABLE  = 1'b1,
    parameter bit          DITHER  = 1'b1,
    parameter int          DIV_LAT = 1
) (
    input  logic        fb,        // div clock (retimed divider output)
    input  logic        ref_clk,   // reference clock
    input  logic        rst,       // active high; asynchronous on the outputs
    output logic [3:0]  p,         // divider code, N = 16 + p, changes right after fb rises
    output logic [5:0]  d          // CDAC code, offset binary, changes on the ref falling edge
);

    localparam logic [3:0] P_RESET = 4'(N_INT - 16);
    localparam logic [5:0] D_RESET = 6'd32;

    logic signed [3:0]  y;
    logic               p_sat, dith;
    logic [23:0]        q3;
    logic signed [25:0] r_div;
    logic [5:0]         d_div;
    logic signed [1:0]  r_sgn, r_sum;
    logic               r_small;
    logic [3:0]         p_core;
    logic [5:0]         d_core;
    logic               hold_p, hold_d;

    mash111 #(.W(24)) u_mash (
        .clk(fb), .rst(rst), .enable(ENABLE), .dither_en(DITHER),
        .n_int(5'(N_INT)), .frac(24'(FRAC)),
        .y(y), .p(p_core), .p_sat(p_sat), .dith(dith), .q3(q3)
    );

    residue #(.W(24), .DIV_LAT(DIV_LAT)) u_res (
        .clk_div(fb), .clk_ref(ref_clk), .rst(rst), .enable(ENABLE), .q3(q3), .bb_trim(6'sd0),
        .r_div(r_div), .d_div(d_div), .d(d_core), .r_sgn(r_sgn), .r_small(r_small),
        .r_sum(r_sum)
    );

    // ---- outputs at their reset values from the start ------------------------------------------
    // The modulator and residue reset synchronously, so until their clocks have run in reset
    // their registers hold nothing defined. Each output shows its reset value from the moment
    // rst is high until the first edge of its own clock after rst falls. rst is asynchronous only
    // here; the modulator and residue take it synchronously.
    /* verilator lint_off SYNCASYNCNET */
    always_ff @(posedge fb or posedge rst) begin
        if (rst) hold_p <= 1'b1;
        else     hold_p <= 1'b0;
    end

    always_ff @(negedge ref_clk or posedge rst) begin
        if (rst) hold_d <= 1'b1;
        else     hold_d <= 1'b0;
    end
    /* verilator lint_on SYNCASYNCNET */

    assign p = (rst || hold_p) ? P_RESET : p_core;
    assign d = (rst || hold_d) ? D_RESET : d_core;

    // Outputs the loop does not take here (the LMS and the bench read them inside the RTL).
    logic unused;
    assign unused = ^{y, p_sat, dith, r_div, d_div, r_sgn, r_small, r_sum};

endmodule
