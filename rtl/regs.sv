// Control and status registers of the loop, written and read on the reference clock.
`timescale 1ps/1ps
module regs (
    input  logic        clk,             // reference clock
    input  logic        rst,             // asynchronous, active high
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [23:0] wdata,
    output logic [23:0] rdata,           // registered, one cycle after addr

    output logic [4:0]  n_int,
    output logic [23:0] frac,
    output logic        ssc_en,
    output logic [23:0] ssc_top,
    output logic [23:0] ssc_bottom,
    output logic [15:0] ssc_step,
    output logic [3:0]  mu,
    output logic [9:0]  g_preset,
    output logic        band_ovr_en,
    output logic [4:0]  band_ovr,

    input  logic [23:0] status
);

    // ADDRESS MAP
    localparam logic [3:0] A_N_INT      = 4'h0;
    localparam logic [3:0] A_FRAC       = 4'h1;
    localparam logic [3:0] A_SSC_EN     = 4'h2;
    localparam logic [3:0] A_SSC_TOP    = 4'h3;
    localparam logic [3:0] A_SSC_BOTTOM = 4'h4;
    localparam logic [3:0] A_SSC_STEP   = 4'h5;
    localparam logic [3:0] A_MU         = 4'h6;
    localparam logic [3:0] A_G_PRESET   = 4'h7;
    localparam logic [3:0] A_BAND_OVR   = 4'h8;
    localparam logic [3:0] A_STATUS     = 4'h9;

    // WRITE
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            n_int       <= 5'd24;
            frac        <= 24'd0;
            ssc_en      <= 1'b0;
            ssc_top     <= 24'd16696685;      // 23.9952 with n_int 23
            ssc_bottom  <= 24'd14884732;      // 23.8872
            ssc_step    <= 16'd913;           // 31.5 kHz, one step a reference period
            mu          <= 4'd8;
            g_preset    <= 10'd256;           // gain word 16, x1
            band_ovr_en <= 1'b0;
            band_ovr    <= 5'd0;
        end else if (we) begin
            case (addr)
                A_N_INT:      n_int      <= wdata[4:0];
                A_FRAC:       frac       <= wdata;
                A_SSC_EN:     ssc_en     <= wdata[0];
                A_SSC_TOP:    ssc_top    <= wdata;
                A_SSC_BOTTOM: ssc_bottom <= wdata;
                A_SSC_STEP:   ssc_step   <= wdata[15:0];
                A_MU:         mu         <= wdata[3:0];
                A_G_PRESET:   g_preset   <= wdata[9:0];
                A_BAND_OVR:   {band_ovr_en, band_ovr} <= wdata[5:0];
                default: ;
            endcase
        end
    end

    // READ
    always_ff @(posedge clk or posedge rst) begin
        if (rst) begin
            rdata <= '0;
        end else begin
            case (addr)
                A_N_INT:      rdata <= {19'd0, n_int};
                A_FRAC:       rdata <= frac;
                A_SSC_EN:     rdata <= {23'd0, ssc_en};
                A_SSC_TOP:    rdata <= ssc_top;
                A_SSC_BOTTOM: rdata <= ssc_bottom;
                A_SSC_STEP:   rdata <= {8'd0, ssc_step};
                A_MU:         rdata <= {20'd0, mu};
                A_G_PRESET:   rdata <= {14'd0, g_preset};
                A_BAND_OVR:   rdata <= {18'd0, band_ovr_en, band_ovr};
                A_STATUS:     rdata <= status;
                default:      rdata <= '0;
            endcase
        end
    end

endmodule
